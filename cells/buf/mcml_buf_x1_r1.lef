VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_buf_x1_r1
    CLASS CORE  ;
    FOREIGN mcml_buf_x1_r1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 10.08 BY 3.78 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml_r1 ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.66 2.795 5.86 3.505 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.14 2.795 6.34 3.505 ;
        END
    END A_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 7.1 2.795 7.3 3.505 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 8.06 2.795 8.26 3.505 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 10.08 0.22 ;
                RECT 0.09 1.87 9.99 2.03 ;
                RECT 0.09 0 0.25 2.03 ;
                RECT 9.83 0 9.99 2.03 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 10.08 4 ;
                RECT 0.775 2.955 0.935 3.78 ;
                RECT 3.035 2.955 3.195 3.78 ;
                RECT 3.655 2.955 3.815 3.78 ;
                RECT 5.915 2.955 6.075 3.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 10.08 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 10.08 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 0.815 1.475 1.245 1.685 ;
            RECT 1.425 0.58 1.585 1.685 ;
            RECT 1.425 1.475 2.065 1.685 ;
            RECT 2.735 1.475 3.165 1.685 ;
            RECT 2.835 0.44 2.995 1.19 ;
            RECT 3.345 0.93 3.505 1.685 ;
            RECT 3.855 0.44 4.015 1.19 ;
            RECT 4.365 0.93 4.525 1.685 ;
            RECT 4.875 0.44 5.035 1.19 ;
            RECT 3.345 1.475 4.525 1.685 ;
            RECT 2.835 0.44 5.035 0.65 ;
            RECT 1.295 2.28 1.725 2.49 ;
            RECT 1.905 2.28 2.065 3.215 ;
            RECT 1.905 2.28 2.545 2.49 ;
            RECT 5.615 1.475 6.045 1.685 ;
            RECT 5.715 0.44 5.875 1.19 ;
            RECT 6.225 0.93 6.385 1.685 ;
            RECT 6.735 0.44 6.895 1.19 ;
            RECT 7.245 0.93 7.405 1.685 ;
            RECT 7.755 0.44 7.915 1.19 ;
            RECT 6.225 1.475 7.405 1.685 ;
            RECT 5.715 0.44 7.915 0.65 ;
            RECT 4.175 2.28 4.605 2.49 ;
            RECT 4.785 2.28 4.945 3.215 ;
            RECT 4.785 2.28 5.425 2.49 ;
        LAYER Metal2 ;
            RECT 5.66 1.27 5.86 1.99 ;
            RECT 6.14 1.535 6.34 2.795 ;
            RECT 2.78 1.435 2.98 2.665 ;
            RECT 5.66 2.375 5.86 2.795 ;
            RECT 1.82 0.695 2.02 1.825 ;
            RECT 3.26 0.27 3.46 0.99 ;
            RECT 6.14 0.27 6.34 0.99 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.24 1.54 3.085 ;
            RECT 4.22 2.24 4.42 3.085 ;
            RECT 0.38 0.695 0.58 2.245 ;
            RECT 2.3 1.95 2.5 2.67 ;
            RECT 3.74 1.435 3.94 2.245 ;
            RECT 8.06 0.695 8.26 2.795 ;
            RECT 5.18 1.95 5.38 2.67 ;
            RECT 7.1 1.435 7.3 2.795 ;
        LAYER Metal3 ;
            RECT 5.615 1.58 6.385 1.78 ;
            RECT 2.735 2.42 5.905 2.62 ;
            RECT 1.775 0.74 6.385 0.94 ;
            RECT 0.12 0.74 0.84 0.94 ;
            RECT 7.8 0.74 8.52 0.94 ;
            RECT 0.335 2 3.985 2.2 ;
            RECT 5.135 2 7.345 2.2 ;
        LAYER Metal4 ;
            RECT 0.335 0.74 8.305 0.94 ;
    END
END mcml_buf_x1_r1
END LIBRARY

