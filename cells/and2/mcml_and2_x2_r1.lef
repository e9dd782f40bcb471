VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_and2_x2_r1
    CLASS CORE  ;
    FOREIGN mcml_and2_x2_r1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 30.24 BY 3.78 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml_r1 ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 4.7 2.795 4.9 3.505 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.18 2.795 5.38 3.505 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 14.78 2.795 14.98 3.505 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 15.26 2.795 15.46 3.505 ;
        END
    END B_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 24.38 2.795 24.58 3.505 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 25.34 2.795 25.54 3.505 ;
        END
    END Z_N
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
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 30.24 4 ;
                RECT 0.775 2.965 0.935 3.78 ;
                RECT 3.035 2.965 3.195 3.78 ;
                RECT 5.295 2.965 5.455 3.78 ;
                RECT 6.055 2.965 6.215 3.78 ;
                RECT 8.315 2.965 8.475 3.78 ;
                RECT 10.575 2.965 10.735 3.78 ;
                RECT 23.375 1.475 23.805 1.685 ;
                RECT 23.415 3.215 23.625 3.78 ;
            LAYER Metal2 ;
                RECT 23.42 1.435 23.62 3.505 ;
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
            RECT 1.425 1.475 3.345 1.685 ;
            RECT 4.655 1.475 5.085 1.685 ;
            RECT 13.155 1.475 13.585 1.685 ;
            RECT 4.755 0.44 4.915 1.19 ;
            RECT 5.265 0.93 5.425 1.685 ;
            RECT 5.775 0.44 5.935 1.19 ;
            RECT 6.285 0.93 6.445 1.685 ;
            RECT 6.795 0.44 6.955 1.19 ;
            RECT 7.305 0.93 7.465 1.685 ;
            RECT 7.815 0.44 7.975 1.19 ;
            RECT 8.325 0.93 8.485 1.685 ;
            RECT 8.835 0.44 8.995 1.19 ;
            RECT 9.345 0.93 9.505 1.685 ;
            RECT 9.855 0.44 10.015 1.19 ;
            RECT 10.365 0.93 10.525 1.685 ;
            RECT 10.875 0.44 11.035 1.19 ;
            RECT 11.385 0.93 11.545 1.685 ;
            RECT 11.895 0.44 12.055 1.19 ;
            RECT 12.405 0.93 12.565 1.685 ;
            RECT 12.915 0.44 13.075 1.19 ;
            RECT 5.265 1.475 8.485 1.685 ;
            RECT 9.345 1.475 12.565 1.685 ;
            RECT 4.755 0.44 13.075 0.65 ;
            RECT 13.775 1.475 14.205 1.685 ;
            RECT 13.875 0.44 14.035 1.19 ;
            RECT 14.385 0.93 14.545 1.685 ;
            RECT 14.895 0.44 15.055 1.19 ;
            RECT 15.405 0.93 15.565 1.685 ;
            RECT 15.915 0.44 16.075 1.19 ;
            RECT 16.425 0.93 16.585 1.685 ;
            RECT 16.935 0.44 17.095 1.19 ;
            RECT 17.445 0.93 17.605 1.685 ;
            RECT 17.955 0.44 18.115 1.19 ;
            RECT 14.385 1.475 17.605 1.685 ;
            RECT 13.875 0.44 18.115 0.65 ;
            RECT 1.295 2.28 1.725 2.49 ;
            RECT 1.905 2.28 2.065 3.225 ;
            RECT 4.165 2.28 4.325 3.225 ;
            RECT 1.905 2.28 4.325 2.49 ;
            RECT 18.575 1.475 19.005 1.685 ;
            RECT 18.675 0.44 18.835 1.19 ;
            RECT 19.185 0.93 19.345 1.685 ;
            RECT 19.695 0.44 19.855 1.19 ;
            RECT 20.205 0.93 20.365 1.685 ;
            RECT 20.715 0.44 20.875 1.19 ;
            RECT 21.225 0.93 21.385 1.685 ;
            RECT 21.735 0.44 21.895 1.19 ;
            RECT 22.245 0.93 22.405 1.685 ;
            RECT 22.755 0.44 22.915 1.19 ;
            RECT 19.185 1.475 22.405 1.685 ;
            RECT 18.675 0.44 22.915 0.65 ;
            RECT 6.575 2.28 7.005 2.49 ;
            RECT 7.185 2.28 7.345 3.225 ;
            RECT 9.445 2.28 9.605 3.225 ;
            RECT 7.185 2.28 9.605 2.49 ;
            RECT 23.475 0.44 23.635 1.19 ;
            RECT 23.985 0.93 24.145 1.685 ;
            RECT 24.495 0.44 24.655 1.19 ;
            RECT 25.005 0.93 25.165 1.685 ;
            RECT 25.515 0.44 25.675 1.19 ;
            RECT 26.025 0.93 26.185 1.685 ;
            RECT 26.535 0.44 26.695 1.19 ;
            RECT 27.045 0.93 27.205 1.685 ;
            RECT 27.555 0.44 27.715 1.19 ;
            RECT 23.985 1.475 27.205 1.685 ;
            RECT 23.475 0.44 27.715 0.65 ;
        LAYER Metal2 ;
            RECT 5.18 1.535 5.38 2.795 ;
            RECT 18.62 1.27 18.82 1.99 ;
            RECT 4.7 2.375 4.9 2.795 ;
            RECT 13.82 1.435 14.02 2.665 ;
            RECT 13.34 1.435 13.54 2.245 ;
            RECT 15.26 1.955 15.46 2.795 ;
            RECT 3.26 1.115 3.46 2.665 ;
            RECT 4.7 1.11 4.9 1.83 ;
            RECT 14.78 2.375 14.98 2.795 ;
            RECT 2.78 1.435 2.98 2.245 ;
            RECT 5.66 0.275 5.86 2.245 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.24 1.54 3.085 ;
            RECT 6.62 2.24 6.82 3.085 ;
            RECT 8.06 1.11 8.26 1.83 ;
            RECT 14.3 0.275 14.5 1.405 ;
            RECT 19.1 0.275 19.3 1.405 ;
            RECT 11.9 1.435 12.1 2.245 ;
            RECT 23.9 0.275 24.1 2.245 ;
            RECT 3.74 0.695 3.94 2.665 ;
            RECT 17.18 0.695 17.38 1.825 ;
            RECT 25.34 0.695 25.54 2.795 ;
            RECT 8.54 2.24 8.74 3.505 ;
            RECT 21.98 1.435 22.18 3.505 ;
            RECT 24.38 1.435 24.58 2.795 ;
        LAYER Metal3 ;
            RECT 5.135 1.58 18.865 1.78 ;
            RECT 4.655 2.42 14.065 2.62 ;
            RECT 13.295 2 15.505 2.2 ;
            RECT 3.215 1.16 4.945 1.36 ;
            RECT 3 2.42 3.72 2.62 ;
            RECT 14.52 2.42 15.24 2.62 ;
            RECT 2.735 2 5.905 2.2 ;
            RECT 8.015 1.16 19.345 1.36 ;
            RECT 11.855 2 12.625 2.2 ;
            RECT 23.64 2 24.36 2.2 ;
            RECT 3.695 0.74 25.585 0.94 ;
            RECT 21.935 1.58 24.625 1.78 ;
            RECT 8.28 3.26 9 3.46 ;
            RECT 16.175 3.26 22.225 3.46 ;
        LAYER Metal4 ;
            RECT 3.215 2.42 15.025 2.62 ;
            RECT 12.335 2 24.145 2.2 ;
            RECT 8.495 3.26 16.465 3.46 ;
    END
END mcml_and2_x2_r1
END LIBRARY

