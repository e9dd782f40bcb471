VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_c2m_x2
    CLASS CORE  ;
    FOREIGN mcml_c2m_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 24.48 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.66 3.215 5.86 4.345 ;
        END
    END A
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 17.66 3.215 17.86 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 18.14 3.215 18.34 4.345 ;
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
                RECT 0.915 6.7 1.075 7.56 ;
                RECT 1.935 6.7 2.095 7.56 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 24.48 4 ;
                RECT 0.915 2.92 1.075 3.78 ;
                RECT 1.935 2.92 2.095 3.78 ;
                RECT 2.955 2.92 3.115 3.78 ;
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
            RECT 1.425 5.875 1.585 6.96 ;
            RECT 1.425 5.875 2.065 6.085 ;
            RECT 0.815 2.3 1.245 2.51 ;
            RECT 1.425 2.3 1.585 3.18 ;
            RECT 2.445 2.3 2.605 3.18 ;
            RECT 1.425 2.3 2.605 2.51 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 2.735 5.875 3.165 6.085 ;
            RECT 2.835 6.445 2.995 7.12 ;
            RECT 3.345 5.875 3.505 6.705 ;
            RECT 3.855 6.445 4.015 7.12 ;
            RECT 4.365 5.875 4.525 6.705 ;
            RECT 4.875 6.445 5.035 7.12 ;
            RECT 5.385 5.875 5.545 6.705 ;
            RECT 5.895 6.445 6.055 7.12 ;
            RECT 6.405 5.875 6.565 6.705 ;
            RECT 6.915 6.445 7.075 7.12 ;
            RECT 3.345 5.875 6.565 6.085 ;
            RECT 2.835 6.91 7.075 7.12 ;
            RECT 2.735 5.05 3.165 5.26 ;
            RECT 3.345 4.38 3.505 5.26 ;
            RECT 3.345 5.05 3.985 5.26 ;
            RECT 7.535 5.875 7.965 6.085 ;
            RECT 7.635 6.445 7.795 7.12 ;
            RECT 8.145 5.875 8.305 6.705 ;
            RECT 8.655 6.445 8.815 7.12 ;
            RECT 9.165 5.875 9.325 6.705 ;
            RECT 9.675 6.445 9.835 7.12 ;
            RECT 10.185 5.875 10.345 6.705 ;
            RECT 10.695 6.445 10.855 7.12 ;
            RECT 11.205 5.875 11.365 6.705 ;
            RECT 11.715 6.445 11.875 7.12 ;
            RECT 8.145 5.875 11.365 6.085 ;
            RECT 7.635 6.91 11.875 7.12 ;
        LAYER Metal2 ;
            RECT 0.38 2.375 0.58 6.025 ;
            RECT 0.86 2.1 1.06 2.825 ;
            RECT 0.86 5.73 1.06 6.45 ;
            RECT 2.78 5.73 2.98 6.45 ;
            RECT 5.66 2.375 5.86 3.215 ;
            RECT 1.82 5.57 2.02 6.29 ;
            RECT 2.3 2.26 2.5 6.025 ;
            RECT 7.58 5.57 7.78 6.29 ;
            RECT 6.62 6.57 6.82 7.29 ;
            RECT 8.06 1.435 8.26 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 4.735 1.06 5.46 ;
            RECT 2.78 2.795 2.98 5.3 ;
            RECT 1.82 3.635 2.02 5.3 ;
            RECT 4.7 3.635 4.9 5.605 ;
            RECT 6.14 5.315 6.34 6.125 ;
            RECT 6.62 4.055 6.82 5.605 ;
            RECT 3.74 4.895 3.94 7.285 ;
            RECT 10.94 5.735 11.14 7.285 ;
            RECT 19.1 3.215 19.3 6.025 ;
        LAYER Metal3 ;
            RECT 0.335 2.42 5.905 2.62 ;
            RECT 0.335 5.78 1.105 5.98 ;
            RECT 0.815 6.2 3.025 6.4 ;
            RECT 1.775 5.78 7.825 5.98 ;
            RECT 6.575 6.62 8.305 6.82 ;
            RECT 0.815 4.94 3.025 5.14 ;
            RECT 1.775 3.68 4.945 3.88 ;
            RECT 6.575 4.1 18.385 4.3 ;
            RECT 4.655 5.36 6.865 5.56 ;
            RECT 17.615 3.26 19.345 3.46 ;
            RECT 10.895 5.78 19.345 5.98 ;
            RECT 3.695 7.04 11.185 7.24 ;
    END
END mcml_c2m_x2
END LIBRARY

