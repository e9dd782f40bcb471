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
    SIZE 12.96 BY 7.56 ;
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
                RECT 3.74 3.215 3.94 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 4.22 3.215 4.42 4.345 ;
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
                RECT 0.915 6.7 1.075 7.56 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 12.96 4 ;
                RECT 0.915 2.92 1.075 3.78 ;
                RECT 1.935 2.92 2.095 3.78 ;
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
            RECT 1.425 5.875 1.585 6.96 ;
            RECT 1.425 5.875 2.065 6.085 ;
            RECT 0.815 2.3 1.245 2.51 ;
            RECT 1.425 2.3 1.585 3.18 ;
            RECT 1.425 2.3 2.065 2.51 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 2.255 5.875 2.685 6.085 ;
            RECT 2.355 6.445 2.515 7.12 ;
            RECT 2.865 5.875 3.025 6.705 ;
            RECT 3.375 6.445 3.535 7.12 ;
            RECT 3.885 5.875 4.045 6.705 ;
            RECT 4.395 6.445 4.555 7.12 ;
            RECT 2.865 5.875 4.045 6.085 ;
            RECT 2.355 6.91 4.555 7.12 ;
            RECT 2.255 5.05 2.685 5.26 ;
            RECT 2.865 4.38 3.025 5.26 ;
            RECT 2.865 5.05 3.505 5.26 ;
            RECT 5.135 5.875 5.565 6.085 ;
            RECT 5.235 6.445 5.395 7.12 ;
            RECT 5.745 5.875 5.905 6.705 ;
            RECT 6.255 6.445 6.415 7.12 ;
            RECT 6.765 5.875 6.925 6.705 ;
            RECT 7.275 6.445 7.435 7.12 ;
            RECT 5.745 5.875 6.925 6.085 ;
            RECT 5.235 6.91 7.435 7.12 ;
        LAYER Metal2 ;
            RECT 0.86 2.1 1.06 2.825 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 1.34 2.375 1.54 3.215 ;
            RECT 1.34 4.345 1.54 6.025 ;
            RECT 2.3 5.57 2.5 6.29 ;
            RECT 1.82 2.26 2.02 3.505 ;
            RECT 1.82 5.73 2.02 6.45 ;
            RECT 2.78 3.215 2.98 6.445 ;
            RECT 5.18 5.73 5.38 6.45 ;
            RECT 4.22 6.715 4.42 7.44 ;
            RECT 5.66 1.435 5.86 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 4.58 1.06 5.3 ;
            RECT 2.3 2.795 2.5 5.3 ;
            RECT 0.38 1.955 0.58 6.865 ;
            RECT 1.82 4.475 2.02 5.3 ;
            RECT 3.26 5.735 3.46 6.865 ;
            RECT 4.22 1.955 4.42 3.215 ;
            RECT 3.26 4.055 3.46 5.3 ;
            RECT 6.14 4.055 6.34 6.125 ;
        LAYER Metal3 ;
            RECT 0.815 2.42 1.585 2.62 ;
            RECT 0.815 5.78 2.545 5.98 ;
            RECT 1.775 3.26 3.025 3.46 ;
            RECT 1.775 6.2 5.425 6.4 ;
            RECT 4.175 7.04 5.905 7.24 ;
            RECT 0.815 4.94 2.545 5.14 ;
            RECT 0.335 2 4.465 2.2 ;
            RECT 0.335 4.52 2.065 4.72 ;
            RECT 0.335 6.62 3.505 6.82 ;
            RECT 3.215 4.1 6.385 4.3 ;
    END
END mcml_c2m_x1
END LIBRARY

