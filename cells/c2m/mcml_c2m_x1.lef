VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_c2m_x1
    CLASS CORE  ;
    FOREIGN mcml_c2m_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.2 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.34 3.215 1.54 4.345 ;
        END
    END A
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.26 3.215 3.46 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.74 3.215 3.94 4.345 ;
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
                RECT 0.915 6.7 1.075 7.56 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 7.2 4 ;
                RECT 0.915 2.92 1.075 3.78 ;
                RECT 1.935 2.92 2.095 3.78 ;
                RECT 0.775 3.78 0.935 4.605 ;
                RECT 3.035 3.78 3.195 4.605 ;
                RECT 2.695 2.955 2.855 3.78 ;
                RECT 4.955 2.955 5.115 3.78 ;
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
            RECT 1.425 5.875 1.585 6.96 ;
            RECT 1.425 5.875 2.065 6.085 ;
            RECT 0.815 2.3 1.245 2.51 ;
            RECT 1.425 2.3 1.585 3.18 ;
            RECT 1.425 2.3 2.065 2.51 ;
            RECT 1.295 5.05 1.725 5.26 ;
            RECT 1.905 4.345 2.065 5.26 ;
            RECT 1.905 5.05 2.545 5.26 ;
            RECT 2.255 5.875 2.685 6.085 ;
            RECT 2.355 6.37 2.515 7.12 ;
            RECT 2.865 5.875 3.025 6.63 ;
            RECT 3.375 6.37 3.535 7.12 ;
            RECT 3.885 5.875 4.045 6.63 ;
            RECT 4.395 6.37 4.555 7.12 ;
            RECT 2.865 5.875 4.045 6.085 ;
            RECT 2.355 6.91 4.555 7.12 ;
            RECT 3.215 2.3 3.645 2.51 ;
            RECT 3.825 2.3 3.985 3.215 ;
            RECT 3.825 2.3 4.465 2.51 ;
            RECT 2.735 1.475 3.165 1.685 ;
            RECT 2.835 0.44 2.995 1.19 ;
            RECT 3.345 0.93 3.505 1.685 ;
            RECT 3.855 0.44 4.015 1.19 ;
            RECT 4.365 0.93 4.525 1.685 ;
            RECT 4.875 0.44 5.035 1.19 ;
            RECT 3.345 1.475 4.525 1.685 ;
            RECT 2.835 0.44 5.035 0.65 ;
        LAYER Metal2 ;
            RECT 0.86 2.26 1.06 6.445 ;
            RECT 1.34 2.375 1.54 3.215 ;
            RECT 2.3 5.73 2.5 6.45 ;
            RECT 1.82 2.26 2.02 6.125 ;
            RECT 2.78 1.435 2.98 4.345 ;
            RECT 1.82 0.695 2.02 1.825 ;
            RECT 3.26 0.27 3.46 0.99 ;
            RECT 4.22 6.715 4.42 7.44 ;
            RECT 4.7 0.695 4.9 7.285 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 0.38 2.795 0.58 5.185 ;
            RECT 1.34 4.735 1.54 5.46 ;
            RECT 3.26 2.1 3.46 2.825 ;
            RECT 5.18 2.37 5.38 3.09 ;
            RECT 2.3 4.475 2.5 5.3 ;
            RECT 3.74 4.345 3.94 6.125 ;
            RECT 2.3 1.535 2.5 3.505 ;
            RECT 3.74 1.27 3.94 1.99 ;
            RECT 4.22 1.535 4.42 2.665 ;
        LAYER Metal3 ;
            RECT 0.815 2.42 1.585 2.62 ;
            RECT 0.815 6.2 2.545 6.4 ;
            RECT 1.775 4.1 3.025 4.3 ;
            RECT 1.775 0.74 4.945 0.94 ;
            RECT 4.175 7.04 4.945 7.24 ;
            RECT 3.215 2.42 5.425 2.62 ;
            RECT 0.335 4.94 1.585 5.14 ;
            RECT 2.255 4.52 3.985 4.72 ;
            RECT 2.255 1.58 4.465 1.78 ;
            RECT 2.255 3.26 3.505 3.46 ;
    END
END mcml_c2m_x1
END LIBRARY

