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
    SIZE 7.2 BY 7.56 ;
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
                RECT 0 -0.22 7.2 0.22 ;
                RECT 0 7.34 7.2 7.78 ;
                RECT 0.09 1.865 7.11 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 6.9 0 7.11 2.075 ;
                RECT 0.09 5.485 7.11 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 6.9 5.59 7.11 7.665 ;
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
                RECT 0 3.56 7.2 4 ;
                RECT 0.775 3.78 0.935 4.605 ;
                RECT 3.035 3.78 3.195 4.605 ;
                RECT 3.655 3.78 3.815 4.605 ;
                RECT 5.915 3.78 6.075 4.605 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 7.2 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 7.2 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 0.815 1.475 1.245 1.685 ;
            RECT 1.425 0.58 1.585 1.685 ;
            RECT 1.425 1.475 2.065 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 0.915 6.37 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.63 ;
            RECT 1.935 6.37 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.63 ;
            RECT 2.955 6.37 3.115 7.12 ;
            RECT 1.425 5.875 2.605 6.085 ;
            RECT 0.915 6.91 3.115 7.12 ;
            RECT 1.295 5.05 1.725 5.26 ;
            RECT 1.905 4.345 2.065 5.26 ;
            RECT 1.905 5.05 2.545 5.26 ;
            RECT 3.695 5.875 4.125 6.085 ;
            RECT 3.795 6.37 3.955 7.12 ;
            RECT 4.305 5.875 4.465 6.63 ;
            RECT 4.815 6.37 4.975 7.12 ;
            RECT 5.325 5.875 5.485 6.63 ;
            RECT 5.835 6.37 5.995 7.12 ;
            RECT 4.305 5.875 5.485 6.085 ;
            RECT 3.795 6.91 5.995 7.12 ;
            RECT 4.175 5.05 4.605 5.26 ;
            RECT 4.785 4.345 4.945 5.26 ;
            RECT 4.785 5.05 5.425 5.26 ;
        LAYER Metal2 ;
            RECT 0.38 1.95 0.58 2.67 ;
            RECT 0.86 2.375 1.06 3.215 ;
            RECT 3.74 5.735 3.94 6.865 ;
            RECT 6.14 1.955 6.34 6.865 ;
            RECT 0.38 4.345 0.58 6.445 ;
            RECT 0.86 5.73 1.06 6.45 ;
            RECT 1.82 1.435 2.02 2.665 ;
            RECT 2.78 2.375 2.98 7.285 ;
            RECT 4.22 6.715 4.42 7.44 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.795 1.54 5.3 ;
            RECT 4.22 2.795 4.42 5.3 ;
            RECT 5.18 3.215 5.38 6.125 ;
            RECT 1.82 4.345 2.02 6.125 ;
            RECT 2.3 4.89 2.5 5.61 ;
        LAYER Metal3 ;
            RECT 0.335 2 6.385 2.2 ;
            RECT 0.335 2.42 1.105 2.62 ;
            RECT 3.695 6.62 6.385 6.82 ;
            RECT 0.335 6.2 1.105 6.4 ;
            RECT 1.775 2.42 3.025 2.62 ;
            RECT 2.735 7.04 4.465 7.24 ;
            RECT 2.255 3.26 5.425 3.46 ;
            RECT 1.775 5.36 2.545 5.56 ;
    END
END mcml_inv_x1
END LIBRARY

