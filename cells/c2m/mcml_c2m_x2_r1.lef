VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_c2m_x2_r1
    CLASS CORE  ;
    FOREIGN mcml_c2m_x2_r1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 17.28 BY 3.78 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml_r1 ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.74 2.795 3.94 3.505 ;
        END
    END A
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 10.94 2.795 11.14 3.505 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 11.42 2.795 11.62 3.505 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 17.28 0.22 ;
                RECT 0.09 1.865 17.19 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 16.98 0 17.19 2.075 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
                RECT 4.065 0 4.225 1.18 ;
                RECT 4.755 0 4.915 0.86 ;
                RECT 5.775 0 5.935 0.86 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 17.28 4 ;
                RECT 0.915 2.92 1.075 3.78 ;
                RECT 1.935 2.92 2.095 3.78 ;
                RECT 2.955 2.92 3.115 3.78 ;
                RECT 3.905 2.97 4.065 3.78 ;
                RECT 5.665 2.97 5.825 3.78 ;
                RECT 7.425 2.97 7.585 3.78 ;
                RECT 8.225 2.97 8.385 3.78 ;
                RECT 9.985 2.97 10.145 3.78 ;
                RECT 11.745 2.97 11.905 3.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 17.28 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 17.28 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 0.815 1.475 1.245 1.685 ;
            RECT 1.425 0.58 1.585 1.685 ;
            RECT 3.185 0.58 3.345 1.685 ;
            RECT 1.425 1.475 3.345 1.685 ;
            RECT 4.655 1.475 5.085 1.685 ;
            RECT 5.265 0.6 5.425 1.685 ;
            RECT 5.265 1.475 5.905 1.685 ;
            RECT 0.815 2.3 1.245 2.51 ;
            RECT 1.425 2.3 1.585 3.18 ;
            RECT 2.445 2.3 2.605 3.18 ;
            RECT 1.425 2.3 2.605 2.51 ;
            RECT 4.175 2.3 4.605 2.51 ;
            RECT 4.785 2.3 4.945 3.23 ;
            RECT 6.545 2.3 6.705 3.23 ;
            RECT 4.785 2.3 6.705 2.51 ;
            RECT 6.575 1.475 7.005 1.685 ;
            RECT 6.675 0.44 6.835 1.19 ;
            RECT 7.185 0.93 7.345 1.685 ;
            RECT 7.695 0.44 7.855 1.19 ;
            RECT 8.205 0.93 8.365 1.685 ;
            RECT 8.715 0.44 8.875 1.19 ;
            RECT 9.225 0.93 9.385 1.685 ;
            RECT 9.735 0.44 9.895 1.19 ;
            RECT 10.245 0.93 10.405 1.685 ;
            RECT 10.755 0.44 10.915 1.19 ;
            RECT 7.185 1.475 10.405 1.685 ;
            RECT 6.675 0.44 10.915 0.65 ;
            RECT 8.495 2.3 8.925 2.51 ;
            RECT 9.105 2.3 9.265 3.23 ;
            RECT 10.865 2.3 11.025 3.23 ;
            RECT 9.105 2.3 11.025 2.51 ;
            RECT 11.375 1.475 11.805 1.685 ;
            RECT 11.475 0.44 11.635 1.19 ;
            RECT 11.985 0.93 12.145 1.685 ;
            RECT 12.495 0.44 12.655 1.19 ;
            RECT 13.005 0.93 13.165 1.685 ;
            RECT 13.515 0.44 13.675 1.19 ;
            RECT 14.025 0.93 14.185 1.685 ;
            RECT 14.535 0.44 14.695 1.19 ;
            RECT 15.045 0.93 15.205 1.685 ;
            RECT 15.555 0.44 15.715 1.19 ;
            RECT 11.985 1.475 15.205 1.685 ;
            RECT 11.475 0.44 15.715 0.65 ;
        LAYER Metal2 ;
            RECT 0.86 2.1 1.06 2.825 ;
            RECT 3.74 1.535 3.94 2.795 ;
            RECT 4.7 1.27 4.9 1.99 ;
            RECT 6.62 1.27 6.82 1.99 ;
            RECT 2.3 1.95 2.5 2.67 ;
            RECT 5.66 1.435 5.86 2.245 ;
            RECT 11.42 1.435 11.62 2.245 ;
            RECT 2.78 0.695 2.98 1.825 ;
            RECT 7.1 0.27 7.3 0.99 ;
            RECT 11.9 0.27 12.1 0.99 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 4.22 2.26 4.42 3.085 ;
            RECT 8.54 2.26 8.74 3.085 ;
            RECT 6.14 2.26 6.34 3.505 ;
            RECT 9.02 1.435 9.22 3.505 ;
            RECT 11.42 2.79 11.62 2.795 ;
            RECT 11.42 3.505 11.62 3.51 ;
            RECT 10.46 2.1 10.66 2.825 ;
            RECT 10.94 2.375 11.14 2.795 ;
            RECT 12.38 1.435 12.58 2.665 ;
        LAYER Metal3 ;
            RECT 3.695 1.58 6.865 1.78 ;
            RECT 0.815 2.42 3.985 2.62 ;
            RECT 2.255 2 11.665 2.2 ;
            RECT 2.735 0.74 12.145 0.94 ;
            RECT 6.095 3.26 11.665 3.46 ;
            RECT 10.415 2.42 12.625 2.62 ;
    END
END mcml_c2m_x2_r1
END LIBRARY

