VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_m2c_x4_r1
    CLASS CORE  ;
    FOREIGN mcml_m2c_x4_r1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 30.24 BY 3.78 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml_r1 ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 10.46 2.795 10.66 3.505 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 10.94 2.795 11.14 3.505 ;
        END
    END A_N
    PIN Z
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 22.94 2.795 23.14 3.505 ;
        END
    END Z
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 30.24 0.22 ;
                RECT 0.09 1.87 30.15 2.03 ;
                RECT 0.09 0 0.25 2.03 ;
                RECT 29.99 0 30.15 2.03 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
                RECT 4.065 0 4.225 1.18 ;
                RECT 5.825 0 5.985 1.18 ;
                RECT 7.585 0 7.745 1.18 ;
                RECT 17.715 0 17.875 0.91 ;
                RECT 18.735 0 18.895 0.91 ;
                RECT 19.755 0 19.915 0.91 ;
                RECT 20.595 0 20.755 1.105 ;
                RECT 21.615 0 21.775 1.105 ;
                RECT 22.635 0 22.795 1.105 ;
                RECT 23.475 0 23.635 0.76 ;
                RECT 24.495 0 24.655 0.76 ;
                RECT 25.515 0 25.675 0.76 ;
                RECT 26.355 0 26.515 1.15 ;
                RECT 27.375 0 27.535 1.15 ;
                RECT 28.395 0 28.555 1.15 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 30.24 4 ;
                RECT 0.915 2.92 1.075 3.78 ;
                RECT 1.935 2.92 2.095 3.78 ;
                RECT 2.955 2.92 3.115 3.78 ;
                RECT 3.795 2.92 3.955 3.78 ;
                RECT 4.815 2.92 4.975 3.78 ;
                RECT 5.835 2.92 5.995 3.78 ;
                RECT 6.675 2.92 6.835 3.78 ;
                RECT 7.695 2.92 7.855 3.78 ;
                RECT 8.715 2.92 8.875 3.78 ;
                RECT 9.735 2.92 9.895 3.78 ;
                RECT 10.755 2.92 10.915 3.78 ;
                RECT 11.475 2.92 11.635 3.78 ;
                RECT 12.495 2.92 12.655 3.78 ;
                RECT 13.515 2.92 13.675 3.78 ;
                RECT 14.535 2.92 14.695 3.78 ;
                RECT 15.555 2.92 15.715 3.78 ;
                RECT 16.275 2.87 16.435 3.78 ;
                RECT 17.295 2.87 17.455 3.78 ;
                RECT 18.315 2.87 18.475 3.78 ;
                RECT 19.155 2.89 19.315 3.78 ;
                RECT 20.175 2.89 20.335 3.78 ;
                RECT 21.195 2.89 21.355 3.78 ;
                RECT 22.215 2.89 22.375 3.78 ;
                RECT 23.235 2.89 23.395 3.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 30.24 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 30.24 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 0.815 1.475 1.245 1.685 ;
            RECT 1.425 0.58 1.585 1.685 ;
            RECT 3.185 0.58 3.345 1.685 ;
            RECT 4.945 0.58 5.105 1.685 ;
            RECT 6.705 0.58 6.865 1.685 ;
            RECT 1.425 1.475 6.865 1.685 ;
            RECT 8.015 1.475 8.445 1.685 ;
            RECT 8.115 0.44 8.275 1.14 ;
            RECT 8.625 0.88 8.785 1.685 ;
            RECT 9.135 0.44 9.295 1.14 ;
            RECT 9.645 0.88 9.805 1.685 ;
            RECT 10.155 0.44 10.315 1.14 ;
            RECT 10.665 0.88 10.825 1.685 ;
            RECT 11.175 0.44 11.335 1.14 ;
            RECT 11.685 0.88 11.845 1.685 ;
            RECT 12.195 0.44 12.355 1.14 ;
            RECT 8.625 1.475 11.845 1.685 ;
            RECT 8.115 0.44 12.355 0.65 ;
            RECT 12.815 1.475 13.245 1.685 ;
            RECT 12.915 0.44 13.075 1.14 ;
            RECT 13.425 0.88 13.585 1.685 ;
            RECT 13.935 0.44 14.095 1.14 ;
            RECT 14.445 0.88 14.605 1.685 ;
            RECT 14.955 0.44 15.115 1.14 ;
            RECT 15.465 0.88 15.625 1.685 ;
            RECT 15.975 0.44 16.135 1.14 ;
            RECT 16.485 0.88 16.645 1.685 ;
            RECT 16.995 0.44 17.155 1.14 ;
            RECT 13.425 1.475 16.645 1.685 ;
            RECT 12.915 0.44 17.155 0.65 ;
            RECT 0.815 2.28 1.245 2.49 ;
            RECT 1.425 2.28 1.585 3.18 ;
            RECT 2.445 2.28 2.605 3.18 ;
            RECT 1.425 2.28 2.605 2.49 ;
            RECT 3.695 2.28 4.125 2.49 ;
            RECT 4.305 2.28 4.465 3.18 ;
            RECT 5.325 2.28 5.485 3.18 ;
            RECT 4.305 2.28 5.485 2.49 ;
            RECT 6.575 2.28 7.005 2.49 ;
            RECT 7.185 2.28 7.345 3.18 ;
            RECT 8.205 2.28 8.365 3.18 ;
            RECT 9.225 2.28 9.385 3.18 ;
            RECT 10.245 2.28 10.405 3.18 ;
            RECT 7.185 2.28 10.405 2.49 ;
            RECT 11.375 2.28 11.805 2.49 ;
            RECT 11.985 2.28 12.145 3.18 ;
            RECT 13.005 2.28 13.165 3.18 ;
            RECT 14.025 2.28 14.185 3.18 ;
            RECT 15.045 2.28 15.205 3.18 ;
            RECT 11.985 2.28 15.205 2.49 ;
            RECT 17.615 1.475 18.045 1.685 ;
            RECT 18.225 0.65 18.385 1.685 ;
            RECT 19.245 0.65 19.405 1.685 ;
            RECT 18.225 1.475 19.405 1.685 ;
            RECT 20.495 1.475 20.925 1.685 ;
            RECT 21.105 0.505 21.265 1.685 ;
            RECT 22.125 0.505 22.285 1.685 ;
            RECT 21.105 1.475 22.285 1.685 ;
            RECT 23.375 1.475 23.805 1.685 ;
            RECT 23.985 0.5 24.145 1.685 ;
            RECT 25.005 0.5 25.165 1.685 ;
            RECT 23.985 1.475 25.165 1.685 ;
            RECT 16.175 2.28 16.605 2.49 ;
            RECT 16.785 2.28 16.945 3.13 ;
            RECT 17.805 2.28 17.965 3.13 ;
            RECT 16.785 2.28 17.965 2.49 ;
            RECT 26.255 1.475 26.685 1.685 ;
            RECT 26.865 0.55 27.025 1.685 ;
            RECT 27.885 0.55 28.045 1.685 ;
            RECT 26.865 1.475 28.045 1.685 ;
            RECT 19.055 2.28 19.485 2.49 ;
            RECT 19.665 2.28 19.825 3.15 ;
            RECT 20.685 2.28 20.845 3.15 ;
            RECT 21.705 2.28 21.865 3.15 ;
            RECT 22.725 2.28 22.885 3.15 ;
            RECT 19.665 2.28 22.885 2.49 ;
        LAYER Metal2 ;
            RECT 10.94 1.535 11.14 2.795 ;
            RECT 12.86 1.27 13.06 1.99 ;
            RECT 8.06 1.11 8.26 1.83 ;
            RECT 10.46 1.115 10.66 2.795 ;
            RECT 0.86 2.09 1.06 2.815 ;
            RECT 1.82 2.09 2.02 2.815 ;
            RECT 6.62 1.95 6.82 2.67 ;
            RECT 9.02 1.435 9.22 2.245 ;
            RECT 3.74 1.95 3.94 2.67 ;
            RECT 4.7 1.95 4.9 2.67 ;
            RECT 11.42 1.95 11.62 2.67 ;
            RECT 13.82 1.435 14.02 2.245 ;
            RECT 14.78 1.535 14.98 2.665 ;
            RECT 17.66 1.27 17.86 1.99 ;
            RECT 18.62 1.27 18.82 1.99 ;
            RECT 20.54 1.27 20.74 1.99 ;
            RECT 6.14 0.695 6.34 1.825 ;
            RECT 11.9 0.27 12.1 0.99 ;
            RECT 13.34 0.27 13.54 0.99 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 9.98 2.09 10.18 2.815 ;
            RECT 16.22 1.95 16.42 2.67 ;
            RECT 21.98 1.435 22.18 2.245 ;
            RECT 23.42 1.27 23.62 1.99 ;
            RECT 17.66 2.24 17.86 2.96 ;
            RECT 19.1 2.09 19.3 2.815 ;
            RECT 24.86 1.435 25.06 2.665 ;
            RECT 26.3 1.27 26.5 1.99 ;
            RECT 22.46 1.115 22.66 2.665 ;
            RECT 22.94 1.115 23.14 2.795 ;
            RECT 27.26 1.11 27.46 1.83 ;
        LAYER Metal3 ;
            RECT 10.895 1.58 13.105 1.78 ;
            RECT 8.015 1.16 10.705 1.36 ;
            RECT 6.575 2 9.265 2.2 ;
            RECT 0.815 2.42 6.865 2.62 ;
            RECT 3.695 2 5.905 2.2 ;
            RECT 11.375 2 14.065 2.2 ;
            RECT 14.735 1.58 20.785 1.78 ;
            RECT 6.095 0.74 13.585 0.94 ;
            RECT 21.935 1.58 23.665 1.78 ;
            RECT 16.175 2 22.225 2.2 ;
            RECT 9.935 2.42 16.465 2.62 ;
            RECT 24.815 1.58 26.545 1.78 ;
            RECT 17.615 2.42 25.105 2.62 ;
            RECT 22.415 1.16 27.505 1.36 ;
        LAYER Metal4 ;
            RECT 5.615 2 11.665 2.2 ;
    END
END mcml_m2c_x4_r1
END LIBRARY

