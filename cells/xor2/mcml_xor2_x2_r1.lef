VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_xor2_x2_r1
    CLASS CORE  ;
    FOREIGN mcml_xor2_x2_r1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 33.12 BY 3.78 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml_r1 ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.38 2.795 0.58 3.505 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.86 2.795 1.06 3.505 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 4.22 2.795 4.42 3.505 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 4.7 2.795 4.9 3.505 ;
        END
    END B_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.14 2.795 6.34 3.505 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 7.1 2.795 7.3 3.505 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 33.12 0.22 ;
                RECT 0.09 1.87 33.03 2.03 ;
                RECT 0.09 0 0.25 2.03 ;
                RECT 32.87 0 33.03 2.03 ;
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
                RECT 0 3.56 33.12 4 ;
                RECT 0.775 2.965 0.935 3.78 ;
                RECT 3.035 2.965 3.195 3.78 ;
                RECT 5.295 2.965 5.455 3.78 ;
                RECT 6.055 2.965 6.215 3.78 ;
                RECT 8.315 2.965 8.475 3.78 ;
                RECT 10.575 2.965 10.735 3.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 33.12 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 33.12 3.04 ;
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
            RECT 23.375 1.475 23.805 1.685 ;
            RECT 31.875 1.475 32.305 1.685 ;
            RECT 23.475 0.44 23.635 1.19 ;
            RECT 23.985 0.93 24.145 1.685 ;
            RECT 24.495 0.44 24.655 1.19 ;
            RECT 25.005 0.93 25.165 1.685 ;
            RECT 25.515 0.44 25.675 1.19 ;
            RECT 26.025 0.93 26.185 1.685 ;
            RECT 26.535 0.44 26.695 1.19 ;
            RECT 27.045 0.93 27.205 1.685 ;
            RECT 27.555 0.44 27.715 1.19 ;
            RECT 28.065 0.93 28.225 1.685 ;
            RECT 28.575 0.44 28.735 1.19 ;
            RECT 29.085 0.93 29.245 1.685 ;
            RECT 29.595 0.44 29.755 1.19 ;
            RECT 30.105 0.93 30.265 1.685 ;
            RECT 30.615 0.44 30.775 1.19 ;
            RECT 31.125 0.93 31.285 1.685 ;
            RECT 31.635 0.44 31.795 1.19 ;
            RECT 23.985 1.475 27.205 1.685 ;
            RECT 28.065 1.475 31.285 1.685 ;
            RECT 23.475 0.44 31.795 0.65 ;
        LAYER Metal2 ;
            RECT 0.86 2.375 1.06 2.795 ;
            RECT 3.26 1.535 3.46 2.665 ;
            RECT 18.62 1.11 18.82 1.83 ;
            RECT 32.06 1.11 32.26 1.83 ;
            RECT 0.38 1.955 0.58 2.795 ;
            RECT 13.82 1.435 14.02 2.245 ;
            RECT 23.42 1.435 23.62 2.245 ;
            RECT 4.7 2.375 4.9 2.795 ;
            RECT 13.34 1.435 13.54 2.665 ;
            RECT 4.22 0.695 4.42 2.795 ;
            RECT 4.7 0.695 4.9 1.825 ;
            RECT 2.78 1.11 2.98 1.83 ;
            RECT 7.1 0.275 7.3 1.405 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.24 1.54 3.085 ;
            RECT 6.62 2.24 6.82 3.085 ;
            RECT 11.9 1.435 12.1 3.505 ;
            RECT 23.9 0.275 24.1 3.505 ;
            RECT 8.06 1.11 8.26 1.83 ;
            RECT 14.3 0.275 14.5 2.665 ;
            RECT 19.1 0.275 19.3 2.665 ;
            RECT 7.1 1.955 7.3 2.795 ;
            RECT 7.58 1.95 7.78 2.67 ;
            RECT 12.86 1.955 13.06 3.505 ;
            RECT 19.58 1.435 19.78 3.505 ;
            RECT 24.38 1.27 24.58 1.99 ;
            RECT 3.74 1.115 3.94 2.665 ;
            RECT 6.14 0.695 6.34 2.795 ;
            RECT 14.78 0.695 14.98 1.825 ;
            RECT 28.22 0.695 28.42 1.825 ;
        LAYER Metal3 ;
            RECT 18.575 1.16 32.305 1.36 ;
            RECT 3.215 1.58 18.865 1.78 ;
            RECT 0.815 2.42 3.505 2.62 ;
            RECT 0.335 2 6.385 2.2 ;
            RECT 13.775 2 23.665 2.2 ;
            RECT 4.655 2.42 13.585 2.62 ;
            RECT 4.175 0.74 4.945 0.94 ;
            RECT 2.52 1.16 3.24 1.36 ;
            RECT 6.84 1.16 7.56 1.36 ;
            RECT 11.64 3.26 12.36 3.46 ;
            RECT 23.64 3.26 24.36 3.46 ;
            RECT 8.015 1.16 14.545 1.36 ;
            RECT 14.255 2.42 19.345 2.62 ;
            RECT 19.535 1.58 24.625 1.78 ;
            RECT 7.055 2 13.105 2.2 ;
            RECT 12.815 3.26 19.825 3.46 ;
            RECT 6.095 0.74 28.465 0.94 ;
            RECT 3.695 1.16 6.385 1.36 ;
        LAYER Metal4 ;
            RECT 6.095 2 14.065 2.2 ;
            RECT 2.735 1.16 7.345 1.36 ;
            RECT 11.855 3.26 24.145 3.46 ;
    END
END mcml_xor2_x2_r1
END LIBRARY

