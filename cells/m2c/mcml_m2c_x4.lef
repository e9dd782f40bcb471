VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_m2c_x4
    CLASS CORE  ;
    FOREIGN mcml_m2c_x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 46.08 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.78 3.215 2.98 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.26 3.215 3.46 4.345 ;
        END
    END A_N
    PIN Z
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 12.86 3.215 13.06 4.345 ;
        END
    END Z
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 46.08 0.22 ;
                RECT 0 7.34 46.08 7.78 ;
                RECT 0.09 1.865 45.99 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 45.78 0 45.99 2.075 ;
                RECT 0.09 5.485 45.99 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 45.78 5.59 45.99 7.665 ;
                RECT 0.525 0 0.685 0.86 ;
                RECT 3.285 0 3.445 0.86 ;
                RECT 6.045 0 6.205 0.86 ;
                RECT 8.805 0 8.965 0.86 ;
                RECT 11.565 0 11.725 0.86 ;
                RECT 14.325 0 14.485 0.86 ;
                RECT 17.085 0 17.245 0.86 ;
                RECT 19.845 0 20.005 0.86 ;
                RECT 22.605 0 22.765 0.86 ;
                RECT 25.365 0 25.525 0.86 ;
                RECT 28.125 0 28.285 0.86 ;
                RECT 30.885 0 31.045 0.86 ;
                RECT 33.645 0 33.805 0.86 ;
                RECT 36.405 0 36.565 0.86 ;
                RECT 39.165 0 39.325 0.86 ;
                RECT 41.925 0 42.085 0.86 ;
                RECT 44.685 0 44.845 0.86 ;
                RECT 10.515 6.65 10.675 7.56 ;
                RECT 11.535 6.65 11.695 7.56 ;
                RECT 12.555 6.65 12.715 7.56 ;
                RECT 13.395 6.455 13.555 7.56 ;
                RECT 14.415 6.455 14.575 7.56 ;
                RECT 15.435 6.455 15.595 7.56 ;
                RECT 16.275 6.8 16.435 7.56 ;
                RECT 17.295 6.8 17.455 7.56 ;
                RECT 18.315 6.8 18.475 7.56 ;
                RECT 19.155 6.41 19.315 7.56 ;
                RECT 20.175 6.41 20.335 7.56 ;
                RECT 21.195 6.41 21.355 7.56 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 46.08 4 ;
                RECT 0.915 2.92 1.075 3.78 ;
                RECT 1.935 2.92 2.095 3.78 ;
                RECT 2.955 2.92 3.115 3.78 ;
                RECT 0.915 3.78 1.075 4.64 ;
                RECT 1.935 3.78 2.095 4.64 ;
                RECT 2.955 3.78 3.115 4.64 ;
                RECT 3.795 2.92 3.955 3.78 ;
                RECT 4.815 2.92 4.975 3.78 ;
                RECT 5.835 2.92 5.995 3.78 ;
                RECT 6.855 2.92 7.015 3.78 ;
                RECT 7.875 2.92 8.035 3.78 ;
                RECT 3.795 3.78 3.955 4.64 ;
                RECT 4.815 3.78 4.975 4.64 ;
                RECT 5.835 3.78 5.995 4.64 ;
                RECT 6.855 3.78 7.015 4.64 ;
                RECT 7.875 3.78 8.035 4.64 ;
                RECT 8.595 2.87 8.755 3.78 ;
                RECT 9.615 2.87 9.775 3.78 ;
                RECT 10.635 2.87 10.795 3.78 ;
                RECT 8.595 3.78 8.755 4.67 ;
                RECT 9.615 3.78 9.775 4.67 ;
                RECT 10.635 3.78 10.795 4.67 ;
                RECT 11.655 3.78 11.815 4.67 ;
                RECT 12.675 3.78 12.835 4.67 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 46.08 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 46.08 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 1.295 1.475 1.725 1.685 ;
            RECT 1.905 0.6 2.065 1.685 ;
            RECT 4.665 0.6 4.825 1.685 ;
            RECT 7.425 0.6 7.585 1.685 ;
            RECT 10.185 0.6 10.345 1.685 ;
            RECT 12.945 0.6 13.105 1.685 ;
            RECT 15.705 0.6 15.865 1.685 ;
            RECT 18.465 0.6 18.625 1.685 ;
            RECT 21.225 0.6 21.385 1.685 ;
            RECT 23.985 0.6 24.145 1.685 ;
            RECT 26.745 0.6 26.905 1.685 ;
            RECT 29.505 0.6 29.665 1.685 ;
            RECT 32.265 0.6 32.425 1.685 ;
            RECT 35.025 0.6 35.185 1.685 ;
            RECT 37.785 0.6 37.945 1.685 ;
            RECT 40.545 0.6 40.705 1.685 ;
            RECT 43.305 0.6 43.465 1.685 ;
            RECT 1.905 1.475 43.465 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 0.915 6.42 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.68 ;
            RECT 1.935 6.42 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.68 ;
            RECT 2.955 6.42 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.68 ;
            RECT 3.975 6.42 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.68 ;
            RECT 4.995 6.42 5.155 7.12 ;
            RECT 1.425 5.875 4.645 6.085 ;
            RECT 0.915 6.91 5.155 7.12 ;
            RECT 5.615 5.875 6.045 6.085 ;
            RECT 5.715 6.42 5.875 7.12 ;
            RECT 6.225 5.875 6.385 6.68 ;
            RECT 6.735 6.42 6.895 7.12 ;
            RECT 7.245 5.875 7.405 6.68 ;
            RECT 7.755 6.42 7.915 7.12 ;
            RECT 8.265 5.875 8.425 6.68 ;
            RECT 8.775 6.42 8.935 7.12 ;
            RECT 9.285 5.875 9.445 6.68 ;
            RECT 9.795 6.42 9.955 7.12 ;
            RECT 6.225 5.875 9.445 6.085 ;
            RECT 5.715 6.91 9.955 7.12 ;
            RECT 0.815 2.3 1.245 2.51 ;
            RECT 1.425 2.3 1.585 3.18 ;
            RECT 2.445 2.3 2.605 3.18 ;
            RECT 1.425 2.3 2.605 2.51 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 2.445 4.38 2.605 5.26 ;
            RECT 1.425 5.05 2.605 5.26 ;
            RECT 3.695 2.3 4.125 2.51 ;
            RECT 4.305 2.3 4.465 3.18 ;
            RECT 5.325 2.3 5.485 3.18 ;
            RECT 6.345 2.3 6.505 3.18 ;
            RECT 7.365 2.3 7.525 3.18 ;
            RECT 4.305 2.3 7.525 2.51 ;
            RECT 3.695 5.05 4.125 5.26 ;
            RECT 4.305 4.38 4.465 5.26 ;
            RECT 5.325 4.38 5.485 5.26 ;
            RECT 6.345 4.38 6.505 5.26 ;
            RECT 7.365 4.38 7.525 5.26 ;
            RECT 4.305 5.05 7.525 5.26 ;
            RECT 10.415 5.875 10.845 6.085 ;
            RECT 11.025 5.875 11.185 6.91 ;
            RECT 12.045 5.875 12.205 6.91 ;
            RECT 11.025 5.875 12.205 6.085 ;
            RECT 13.295 5.875 13.725 6.085 ;
            RECT 13.905 5.875 14.065 7.055 ;
            RECT 14.925 5.875 15.085 7.055 ;
            RECT 13.905 5.875 15.085 6.085 ;
            RECT 16.175 5.875 16.605 6.085 ;
            RECT 16.785 5.875 16.945 7.06 ;
            RECT 17.805 5.875 17.965 7.06 ;
            RECT 16.785 5.875 17.965 6.085 ;
            RECT 8.495 2.3 8.925 2.51 ;
            RECT 9.105 2.3 9.265 3.13 ;
            RECT 10.125 2.3 10.285 3.13 ;
            RECT 9.105 2.3 10.285 2.51 ;
            RECT 19.055 5.875 19.485 6.085 ;
            RECT 19.665 5.875 19.825 7.01 ;
            RECT 20.685 5.875 20.845 7.01 ;
            RECT 19.665 5.875 20.845 6.085 ;
            RECT 8.495 5.05 8.925 5.26 ;
            RECT 9.105 4.41 9.265 5.26 ;
            RECT 10.125 4.41 10.285 5.26 ;
            RECT 11.145 4.41 11.305 5.26 ;
            RECT 12.165 4.41 12.325 5.26 ;
            RECT 9.105 5.05 12.325 5.26 ;
        LAYER Metal2 ;
            RECT 5.66 4.055 5.86 6.125 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 1.34 3.215 1.54 6.025 ;
            RECT 0.86 2.1 1.06 2.825 ;
            RECT 1.82 2.1 2.02 2.825 ;
            RECT 3.74 2.1 3.94 2.825 ;
            RECT 4.22 2.375 4.42 6.125 ;
            RECT 0.86 4.58 1.06 5.3 ;
            RECT 1.82 4.735 2.02 5.46 ;
            RECT 3.74 4.735 3.94 5.46 ;
            RECT 7.58 4.895 7.78 6.125 ;
            RECT 7.1 4.895 7.3 6.025 ;
            RECT 10.46 5.57 10.66 6.29 ;
            RECT 11.42 5.57 11.62 6.29 ;
            RECT 13.34 5.57 13.54 6.29 ;
            RECT 4.7 1.435 4.9 7.285 ;
            RECT 6.14 6.715 6.34 7.44 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 7.1 2.1 7.3 2.825 ;
            RECT 8.54 2.1 8.74 2.825 ;
            RECT 14.78 2.375 14.98 6.125 ;
            RECT 16.22 5.57 16.42 6.29 ;
            RECT 8.54 4.735 8.74 5.46 ;
            RECT 9.5 2.26 9.7 5.185 ;
            RECT 17.66 4.895 17.86 6.125 ;
            RECT 19.1 5.57 19.3 6.29 ;
            RECT 11.9 4.475 12.1 5.3 ;
            RECT 12.86 4.345 13.06 4.765 ;
            RECT 20.06 4.475 20.26 6.125 ;
        LAYER Metal3 ;
            RECT 3.215 4.1 5.905 4.3 ;
            RECT 1.295 3.26 3.025 3.46 ;
            RECT 0.815 5.78 1.585 5.98 ;
            RECT 0.815 2.42 4.465 2.62 ;
            RECT 0.815 4.94 7.825 5.14 ;
            RECT 7.055 5.78 13.585 5.98 ;
            RECT 4.655 7.04 6.385 7.24 ;
            RECT 7.055 2.42 15.025 2.62 ;
            RECT 14.735 5.78 16.465 5.98 ;
            RECT 8.495 4.94 17.905 5.14 ;
            RECT 17.615 5.78 19.345 5.98 ;
            RECT 11.855 4.52 20.305 4.72 ;
    END
END mcml_m2c_x4
END LIBRARY

