VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_inv_x2
    CLASS CORE  ;
    FOREIGN mcml_inv_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 11.52 BY 7.56 ;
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
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.18 3.215 5.38 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.66 3.215 5.86 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 11.52 0.22 ;
                RECT 0 7.34 11.52 7.78 ;
                RECT 0.09 1.865 11.43 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 11.22 0 11.43 2.075 ;
                RECT 0.09 5.485 11.43 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 11.22 5.59 11.43 7.665 ;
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
                RECT 0 3.56 11.52 4 ;
                RECT 0.775 3.78 0.935 4.605 ;
                RECT 3.035 3.78 3.195 4.605 ;
                RECT 5.295 3.78 5.455 4.605 ;
                RECT 6.055 3.78 6.215 4.605 ;
                RECT 8.315 3.78 8.475 4.605 ;
                RECT 10.575 3.78 10.735 4.605 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 11.52 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 11.52 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 0.815 1.475 1.245 1.685 ;
            RECT 1.425 0.58 1.585 1.685 ;
            RECT 3.185 0.58 3.345 1.685 ;
            RECT 1.425 1.475 3.345 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 0.915 6.37 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.63 ;
            RECT 1.935 6.37 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.63 ;
            RECT 2.955 6.37 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.63 ;
            RECT 3.975 6.37 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.63 ;
            RECT 4.995 6.37 5.155 7.12 ;
            RECT 1.425 5.875 4.645 6.085 ;
            RECT 0.915 6.91 5.155 7.12 ;
            RECT 1.295 5.05 1.725 5.26 ;
            RECT 1.905 4.345 2.065 5.26 ;
            RECT 4.165 4.345 4.325 5.26 ;
            RECT 1.905 5.05 4.325 5.26 ;
            RECT 5.615 5.875 6.045 6.085 ;
            RECT 5.715 6.37 5.875 7.12 ;
            RECT 6.225 5.875 6.385 6.63 ;
            RECT 6.735 6.37 6.895 7.12 ;
            RECT 7.245 5.875 7.405 6.63 ;
            RECT 7.755 6.37 7.915 7.12 ;
            RECT 8.265 5.875 8.425 6.63 ;
            RECT 8.775 6.37 8.935 7.12 ;
            RECT 9.285 5.875 9.445 6.63 ;
            RECT 9.795 6.37 9.955 7.12 ;
            RECT 6.225 5.875 9.445 6.085 ;
            RECT 5.715 6.91 9.955 7.12 ;
            RECT 6.575 5.05 7.005 5.26 ;
            RECT 7.185 4.345 7.345 5.26 ;
            RECT 9.445 4.345 9.605 5.26 ;
            RECT 7.185 5.05 9.605 5.26 ;
        LAYER Metal2 ;
            RECT 3.26 1.955 3.46 3.215 ;
            RECT 5.66 5.735 5.86 6.865 ;
            RECT 7.1 6.57 7.3 7.29 ;
            RECT 9.98 1.955 10.18 7.285 ;
            RECT 0.86 4.055 1.06 6.125 ;
            RECT 1.82 1.435 2.02 7.285 ;
            RECT 6.14 6.715 6.34 7.44 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.795 1.54 5.3 ;
            RECT 6.62 2.795 6.82 5.3 ;
            RECT 7.58 4.055 7.78 6.125 ;
            RECT 3.74 4.89 3.94 5.61 ;
            RECT 4.22 3.215 4.42 6.125 ;
        LAYER Metal3 ;
            RECT 3.215 2 10.225 2.2 ;
            RECT 5.615 6.62 7.345 6.82 ;
            RECT 7.055 7.04 10.225 7.24 ;
            RECT 0.815 4.1 3.025 4.3 ;
            RECT 1.775 7.04 6.385 7.24 ;
            RECT 5.615 4.1 7.825 4.3 ;
            RECT 4.175 3.26 5.425 3.46 ;
            RECT 3.695 5.36 4.465 5.56 ;
    END
END mcml_inv_x2
END LIBRARY

