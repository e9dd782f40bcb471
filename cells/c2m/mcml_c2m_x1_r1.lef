VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_c2m_x1_r1
    CLASS CORE  ;
    FOREIGN mcml_c2m_x1_r1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 10.08 BY 3.78 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml_r1 ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.38 2.795 0.58 3.505 ;
        END
    END A
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.34 2.795 1.54 3.505 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.3 2.795 2.5 3.505 ;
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
                RECT 2.835 0 2.995 0.86 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 10.08 4 ;
                RECT 0.915 2.92 1.075 3.78 ;
                RECT 1.935 2.92 2.095 3.78 ;
                RECT 2.695 2.955 2.855 3.78 ;
                RECT 4.955 2.955 5.115 3.78 ;
                RECT 5.575 2.955 5.735 3.78 ;
                RECT 7.835 2.955 7.995 3.78 ;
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
            RECT 3.345 0.6 3.505 1.685 ;
            RECT 3.345 1.475 3.985 1.685 ;
            RECT 0.815 2.28 1.245 2.49 ;
            RECT 1.425 2.28 1.585 3.18 ;
            RECT 1.425 2.28 2.065 2.49 ;
            RECT 3.215 2.28 3.645 2.49 ;
            RECT 3.825 2.28 3.985 3.215 ;
            RECT 3.825 2.28 4.465 2.49 ;
            RECT 4.175 1.475 4.605 1.685 ;
            RECT 4.275 0.44 4.435 1.19 ;
            RECT 4.785 0.93 4.945 1.685 ;
            RECT 5.295 0.44 5.455 1.19 ;
            RECT 5.805 0.93 5.965 1.685 ;
            RECT 6.315 0.44 6.475 1.19 ;
            RECT 4.785 1.475 5.965 1.685 ;
            RECT 4.275 0.44 6.475 0.65 ;
            RECT 6.095 2.28 6.525 2.49 ;
            RECT 6.705 2.28 6.865 3.215 ;
            RECT 6.705 2.28 7.345 2.49 ;
            RECT 7.055 1.475 7.485 1.685 ;
            RECT 7.155 0.44 7.315 1.19 ;
            RECT 7.665 0.93 7.825 1.685 ;
            RECT 8.175 0.44 8.335 1.19 ;
            RECT 8.685 0.93 8.845 1.685 ;
            RECT 9.195 0.44 9.355 1.19 ;
            RECT 7.665 1.475 8.845 1.685 ;
            RECT 7.155 0.44 9.355 0.65 ;
        LAYER Metal2 ;
            RECT 0.38 1.535 0.58 2.795 ;
            RECT 0.86 2.09 1.06 2.815 ;
            RECT 2.78 1.11 2.98 1.83 ;
            RECT 4.22 1.11 4.42 1.83 ;
            RECT 1.82 2.09 2.02 2.815 ;
            RECT 3.74 1.435 3.94 2.665 ;
            RECT 7.1 1.27 7.3 1.99 ;
            RECT 1.82 1.11 2.02 1.83 ;
            RECT 6.14 0.275 6.34 1.405 ;
            RECT 7.58 0.275 7.78 1.405 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 3.26 2.24 3.46 3.085 ;
            RECT 6.14 2.24 6.34 3.085 ;
            RECT 2.3 1.955 2.5 2.795 ;
            RECT 4.22 2.24 4.42 3.505 ;
            RECT 5.18 1.435 5.38 3.505 ;
            RECT 1.34 0.695 1.54 2.795 ;
            RECT 7.1 2.24 7.3 2.96 ;
            RECT 8.06 0.695 8.26 2.665 ;
        LAYER Metal3 ;
            RECT 2.735 1.16 4.465 1.36 ;
            RECT 0.335 1.58 3.025 1.78 ;
            RECT 0.335 2.42 1.105 2.62 ;
            RECT 3.695 1.58 7.345 1.78 ;
            RECT 1.775 2.42 3.985 2.62 ;
            RECT 1.56 1.16 2.28 1.36 ;
            RECT 6.095 1.16 7.825 1.36 ;
            RECT 2.255 2 5.425 2.2 ;
            RECT 4.175 3.26 5.425 3.46 ;
            RECT 1.295 0.74 8.305 0.94 ;
            RECT 7.055 2.42 8.305 2.62 ;
        LAYER Metal4 ;
            RECT 1.775 1.16 6.385 1.36 ;
    END
END mcml_c2m_x1_r1
END LIBRARY

