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
                RECT 2.3 2.795 2.5 3.505 ;
        END
    END A
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.62 2.795 6.82 3.505 ;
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
                RECT 0 -0.22 10.08 0.22 ;
                RECT 0.09 1.865 9.99 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 9.78 0 9.99 2.075 ;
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
                RECT 2.465 2.97 2.625 3.78 ;
                RECT 4.225 2.97 4.385 3.78 ;
                RECT 4.865 2.97 5.025 3.78 ;
                RECT 6.625 2.97 6.785 3.78 ;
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
            RECT 0.815 2.3 1.245 2.51 ;
            RECT 1.425 2.3 1.585 3.18 ;
            RECT 1.425 2.3 2.065 2.51 ;
            RECT 2.735 2.3 3.165 2.51 ;
            RECT 3.345 2.3 3.505 3.23 ;
            RECT 3.345 2.3 3.985 2.51 ;
            RECT 4.175 1.475 4.605 1.685 ;
            RECT 4.275 0.44 4.435 1.19 ;
            RECT 4.785 0.93 4.945 1.685 ;
            RECT 5.295 0.44 5.455 1.19 ;
            RECT 5.805 0.93 5.965 1.685 ;
            RECT 6.315 0.44 6.475 1.19 ;
            RECT 4.785 1.475 5.965 1.685 ;
            RECT 4.275 0.44 6.475 0.65 ;
            RECT 5.135 2.3 5.565 2.51 ;
            RECT 5.745 2.3 5.905 3.23 ;
            RECT 5.745 2.3 6.385 2.51 ;
            RECT 7.055 1.475 7.485 1.685 ;
            RECT 7.155 0.44 7.315 1.19 ;
            RECT 7.665 0.93 7.825 1.685 ;
            RECT 8.175 0.44 8.335 1.19 ;
            RECT 8.685 0.93 8.845 1.685 ;
            RECT 9.195 0.44 9.355 1.19 ;
            RECT 7.665 1.475 8.845 1.685 ;
            RECT 7.155 0.44 9.355 0.65 ;
        LAYER Metal2 ;
            RECT 0.86 2.1 1.06 2.825 ;
            RECT 2.3 1.535 2.5 2.795 ;
            RECT 2.78 1.27 2.98 1.99 ;
            RECT 4.22 1.27 4.42 1.99 ;
            RECT 1.82 2.26 2.02 3.505 ;
            RECT 3.26 1.115 3.46 3.505 ;
            RECT 3.74 1.11 3.94 1.83 ;
            RECT 7.1 1.11 7.3 1.83 ;
            RECT 1.82 0.695 2.02 1.825 ;
            RECT 4.7 0.27 4.9 0.99 ;
            RECT 7.58 0.27 7.78 0.99 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 2.78 2.26 2.98 3.085 ;
            RECT 5.18 2.26 5.38 3.085 ;
            RECT 3.74 2.1 3.94 2.825 ;
            RECT 5.66 1.435 5.86 2.665 ;
            RECT 7.1 2.375 7.3 2.795 ;
            RECT 6.14 2.26 6.34 3.505 ;
            RECT 6.62 2.79 6.82 2.795 ;
            RECT 6.62 3.505 6.82 3.51 ;
            RECT 8.06 1.435 8.26 3.505 ;
        LAYER Metal3 ;
            RECT 2.255 1.58 4.465 1.78 ;
            RECT 0.815 2.42 2.545 2.62 ;
            RECT 3.215 1.16 7.345 1.36 ;
            RECT 1.775 3.26 3.505 3.46 ;
            RECT 1.775 0.74 7.825 0.94 ;
            RECT 3.695 2.42 7.345 2.62 ;
            RECT 6.095 3.26 8.305 3.46 ;
    END
END mcml_c2m_x1_r1
END LIBRARY

