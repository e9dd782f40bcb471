VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_inv_x1
    CLASS CORE  ;
    FOREIGN mcml_inv_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 12.96 BY 7.56 ;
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
                RECT 0 -0.22 12.96 0.22 ;
                RECT 0 7.34 12.96 7.78 ;
                RECT 0.09 1.865 12.87 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 12.66 0 12.87 2.075 ;
                RECT 0.09 5.485 12.87 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 12.66 5.59 12.87 7.665 ;
                RECT 0.525 0 0.685 0.86 ;
                RECT 3.285 0 3.445 0.86 ;
                RECT 6.045 0 6.205 0.86 ;
                RECT 8.805 0 8.965 0.86 ;
                RECT 11.565 0 11.725 0.86 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 12.96 4 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 2.305 3.78 2.465 4.64 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 12.96 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 12.96 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 1.295 1.475 1.725 1.685 ;
            RECT 1.905 0.6 2.065 1.685 ;
            RECT 4.665 0.6 4.825 1.685 ;
            RECT 7.425 0.6 7.585 1.685 ;
            RECT 10.185 0.6 10.345 1.685 ;
            RECT 1.905 1.475 10.345 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 0.915 6.445 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.705 ;
            RECT 1.935 6.445 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.705 ;
            RECT 2.955 6.445 3.115 7.12 ;
            RECT 1.425 5.875 2.605 6.085 ;
            RECT 0.915 6.91 3.115 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 3.695 5.875 4.125 6.085 ;
            RECT 3.795 6.445 3.955 7.12 ;
            RECT 4.305 5.875 4.465 6.705 ;
            RECT 4.815 6.445 4.975 7.12 ;
            RECT 5.325 5.875 5.485 6.705 ;
            RECT 5.835 6.445 5.995 7.12 ;
            RECT 4.305 5.875 5.485 6.085 ;
            RECT 3.795 6.91 5.995 7.12 ;
            RECT 2.255 5.05 2.685 5.26 ;
            RECT 2.865 4.38 3.025 5.26 ;
            RECT 2.865 5.05 3.505 5.26 ;
        LAYER Metal2 ;
            RECT 0.86 1.955 1.06 3.215 ;
            RECT 3.74 5.735 3.94 7.285 ;
            RECT 6.14 1.955 6.34 7.285 ;
            RECT 0.38 4.345 0.58 6.025 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 2.78 1.435 2.98 7.285 ;
            RECT 4.22 6.57 4.42 7.29 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 4.58 1.06 5.3 ;
            RECT 1.34 2.795 1.54 5.185 ;
            RECT 2.3 4.735 2.5 5.46 ;
            RECT 3.26 3.215 3.46 5.3 ;
            RECT 4.7 4.475 4.9 6.125 ;
            RECT 1.82 4.345 2.02 6.125 ;
        LAYER Metal3 ;
            RECT 0.815 2 6.385 2.2 ;
            RECT 3.695 7.04 6.385 7.24 ;
            RECT 0.335 5.78 1.105 5.98 ;
            RECT 2.735 6.62 4.465 6.82 ;
            RECT 0.815 4.94 2.545 5.14 ;
            RECT 2.255 3.26 3.505 3.46 ;
            RECT 3.215 4.52 4.945 4.72 ;
    END
END mcml_inv_x1
END LIBRARY

