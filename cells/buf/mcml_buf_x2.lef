VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_buf_x2
    CLASS CORE  ;
    FOREIGN mcml_buf_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 24.48 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.38 3.215 0.58 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.86 3.215 1.06 4.345 ;
        END
    END A_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.82 3.215 2.02 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.3 3.215 2.5 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 24.48 0.22 ;
                RECT 0 7.34 24.48 7.78 ;
                RECT 0.09 1.865 24.39 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 24.18 0 24.39 2.075 ;
                RECT 0.09 5.485 24.39 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 24.18 5.59 24.39 7.665 ;
                RECT 0.525 0 0.685 0.86 ;
                RECT 3.285 0 3.445 0.86 ;
                RECT 6.045 0 6.205 0.86 ;
                RECT 8.805 0 8.965 0.86 ;
                RECT 11.565 0 11.725 0.86 ;
                RECT 14.325 0 14.485 0.86 ;
                RECT 17.085 0 17.245 0.86 ;
                RECT 19.845 0 20.005 0.86 ;
                RECT 22.605 0 22.765 0.86 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 24.48 4 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 1.985 3.78 2.145 4.64 ;
                RECT 2.785 3.78 2.945 4.64 ;
                RECT 3.905 3.78 4.065 4.64 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 24.48 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 24.48 3.04 ;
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
            RECT 1.905 1.475 21.385 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 0.915 6.445 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.705 ;
            RECT 1.935 6.445 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.705 ;
            RECT 2.955 6.445 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.705 ;
            RECT 3.975 6.445 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.705 ;
            RECT 4.995 6.445 5.155 7.12 ;
            RECT 1.425 5.875 4.645 6.085 ;
            RECT 0.915 6.91 5.155 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 5.615 5.875 6.045 6.085 ;
            RECT 5.715 6.445 5.875 7.12 ;
            RECT 6.225 5.875 6.385 6.705 ;
            RECT 6.735 6.445 6.895 7.12 ;
            RECT 7.245 5.875 7.405 6.705 ;
            RECT 7.755 6.445 7.915 7.12 ;
            RECT 8.265 5.875 8.425 6.705 ;
            RECT 8.775 6.445 8.935 7.12 ;
            RECT 9.285 5.875 9.445 6.705 ;
            RECT 9.795 6.445 9.955 7.12 ;
            RECT 6.225 5.875 9.445 6.085 ;
            RECT 5.715 6.91 9.955 7.12 ;
            RECT 2.735 5.05 3.165 5.26 ;
            RECT 3.345 4.38 3.505 5.26 ;
            RECT 3.345 5.05 3.985 5.26 ;
        LAYER Metal2 ;
            RECT 0.86 1.955 1.06 3.215 ;
            RECT 5.66 5.735 5.86 6.865 ;
            RECT 7.58 1.955 7.78 6.865 ;
            RECT 0.38 4.345 0.58 6.445 ;
            RECT 0.86 5.73 1.06 6.45 ;
            RECT 4.7 1.435 4.9 7.285 ;
            RECT 6.14 6.715 6.34 7.44 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 4.735 1.06 5.46 ;
            RECT 2.78 2.795 2.98 5.3 ;
            RECT 1.82 4.89 2.02 5.61 ;
            RECT 2.3 4.345 2.5 6.125 ;
            RECT 3.74 3.215 3.94 5.3 ;
            RECT 6.62 4.475 6.82 6.125 ;
        LAYER Metal3 ;
            RECT 0.815 2 7.825 2.2 ;
            RECT 5.615 6.62 7.825 6.82 ;
            RECT 0.335 6.2 1.105 6.4 ;
            RECT 4.655 7.04 6.385 7.24 ;
            RECT 0.815 4.94 3.025 5.14 ;
            RECT 1.775 5.36 2.545 5.56 ;
            RECT 1.775 3.26 3.985 3.46 ;
            RECT 3.695 4.52 6.865 4.72 ;
    END
END mcml_buf_x2
END LIBRARY

