VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_inv_x2_r1
    CLASS CORE  ;
    FOREIGN mcml_inv_x2_r1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 14.4 BY 3.78 ;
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
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 4.22 2.795 4.42 3.505 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.18 2.795 5.38 3.505 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 14.4 0.22 ;
                RECT 0.09 1.87 14.31 2.03 ;
                RECT 0.09 0 0.25 2.03 ;
                RECT 14.15 0 14.31 2.03 ;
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
                RECT 0 3.56 14.4 4 ;
                RECT 0.775 2.955 0.935 3.78 ;
                RECT 3.035 2.955 3.195 3.78 ;
                RECT 5.295 2.955 5.455 3.78 ;
                RECT 6.055 2.955 6.215 3.78 ;
                RECT 8.315 2.955 8.475 3.78 ;
                RECT 10.575 2.955 10.735 3.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 14.4 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 14.4 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 0.815 1.475 1.245 1.685 ;
            RECT 1.425 0.58 1.585 1.685 ;
            RECT 3.185 0.58 3.345 1.685 ;
            RECT 1.425 1.475 3.345 1.685 ;
            RECT 4.655 1.475 5.085 1.685 ;
            RECT 4.755 0.44 4.915 1.19 ;
            RECT 5.265 0.93 5.425 1.685 ;
            RECT 5.775 0.44 5.935 1.19 ;
            RECT 6.285 0.93 6.445 1.685 ;
            RECT 6.795 0.44 6.955 1.19 ;
            RECT 7.305 0.93 7.465 1.685 ;
            RECT 7.815 0.44 7.975 1.19 ;
            RECT 8.325 0.93 8.485 1.685 ;
            RECT 8.835 0.44 8.995 1.19 ;
            RECT 5.265 1.475 8.485 1.685 ;
            RECT 4.755 0.44 8.995 0.65 ;
            RECT 1.295 2.28 1.725 2.49 ;
            RECT 1.905 2.28 2.065 3.215 ;
            RECT 4.165 2.28 4.325 3.215 ;
            RECT 1.905 2.28 4.325 2.49 ;
            RECT 9.455 1.475 9.885 1.685 ;
            RECT 9.555 0.44 9.715 1.19 ;
            RECT 10.065 0.93 10.225 1.685 ;
            RECT 10.575 0.44 10.735 1.19 ;
            RECT 11.085 0.93 11.245 1.685 ;
            RECT 11.595 0.44 11.755 1.19 ;
            RECT 12.105 0.93 12.265 1.685 ;
            RECT 12.615 0.44 12.775 1.19 ;
            RECT 13.125 0.93 13.285 1.685 ;
            RECT 13.635 0.44 13.795 1.19 ;
            RECT 10.065 1.475 13.285 1.685 ;
            RECT 9.555 0.44 13.795 0.65 ;
            RECT 6.575 2.28 7.005 2.49 ;
            RECT 7.185 2.28 7.345 3.215 ;
            RECT 9.445 2.28 9.605 3.215 ;
            RECT 7.185 2.28 9.605 2.49 ;
        LAYER Metal2 ;
            RECT 0.86 2.375 1.06 2.795 ;
            RECT 3.26 1.95 3.46 2.67 ;
            RECT 9.5 1.435 9.7 2.245 ;
            RECT 0.38 1.535 0.58 2.795 ;
            RECT 4.7 1.27 4.9 1.99 ;
            RECT 2.78 0.695 2.98 1.825 ;
            RECT 5.18 0.27 5.38 0.99 ;
            RECT 9.98 0.27 10.18 0.99 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.24 1.54 3.085 ;
            RECT 6.62 2.24 6.82 3.085 ;
            RECT 5.18 2.375 5.38 2.795 ;
            RECT 7.58 2.09 7.78 2.815 ;
            RECT 10.46 1.435 10.66 2.665 ;
            RECT 3.74 1.115 3.94 2.665 ;
            RECT 4.22 1.115 4.42 2.795 ;
            RECT 5.66 1.11 5.86 1.83 ;
        LAYER Metal3 ;
            RECT 3.215 2 9.745 2.2 ;
            RECT 0.815 2.42 3.505 2.62 ;
            RECT 0.335 1.58 4.945 1.78 ;
            RECT 2.735 0.74 10.225 0.94 ;
            RECT 5.135 2.42 10.705 2.62 ;
            RECT 3.695 1.16 5.905 1.36 ;
    END
END mcml_inv_x2_r1
END LIBRARY

