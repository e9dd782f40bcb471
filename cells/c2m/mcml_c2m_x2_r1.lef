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
                RECT 12.38 2.795 12.58 3.505 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 13.34 2.795 13.54 3.505 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 17.28 0.22 ;
                RECT 0.09 1.87 17.19 2.03 ;
                RECT 0.09 0 0.25 2.03 ;
                RECT 17.03 0 17.19 2.03 ;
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
                RECT 3.655 2.955 3.815 3.78 ;
                RECT 5.915 2.955 6.075 3.78 ;
                RECT 8.175 2.955 8.335 3.78 ;
                RECT 8.935 2.955 9.095 3.78 ;
                RECT 11.195 2.955 11.355 3.78 ;
                RECT 13.455 2.955 13.615 3.78 ;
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
            RECT 0.815 2.28 1.245 2.49 ;
            RECT 1.425 2.28 1.585 3.18 ;
            RECT 2.445 2.28 2.605 3.18 ;
            RECT 1.425 2.28 2.605 2.49 ;
            RECT 4.175 2.28 4.605 2.49 ;
            RECT 4.785 2.28 4.945 3.215 ;
            RECT 7.045 2.28 7.205 3.215 ;
            RECT 4.785 2.28 7.205 2.49 ;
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
            RECT 9.455 2.28 9.885 2.49 ;
            RECT 10.065 2.28 10.225 3.215 ;
            RECT 12.325 2.28 12.485 3.215 ;
            RECT 10.065 2.28 12.485 2.49 ;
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
            RECT 0.86 2.09 1.06 2.815 ;
            RECT 3.74 1.115 3.94 2.795 ;
            RECT 4.7 1.11 4.9 1.83 ;
            RECT 6.62 1.11 6.82 1.83 ;
            RECT 2.3 1.95 2.5 2.67 ;
            RECT 5.66 1.435 5.86 2.245 ;
            RECT 11.42 1.435 11.62 2.245 ;
            RECT 2.78 0.695 2.98 1.825 ;
            RECT 7.1 0.275 7.3 1.825 ;
            RECT 11.9 0.275 12.1 1.825 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 4.22 2.24 4.42 3.085 ;
            RECT 9.5 2.24 9.7 3.085 ;
            RECT 6.62 2.24 6.82 3.505 ;
            RECT 8.06 0.695 8.26 3.505 ;
            RECT 9.5 0.695 9.7 1.825 ;
            RECT 13.34 0.695 13.54 2.795 ;
            RECT 11.9 2.09 12.1 2.815 ;
            RECT 12.38 1.435 12.58 2.795 ;
        LAYER Metal3 ;
            RECT 3.695 1.16 6.865 1.36 ;
            RECT 0.815 2.42 3.985 2.62 ;
            RECT 2.255 2 11.665 2.2 ;
            RECT 2.735 0.74 7.345 0.94 ;
            RECT 7.055 1.58 12.145 1.78 ;
            RECT 8.015 0.74 13.585 0.94 ;
            RECT 6.575 3.26 8.305 3.46 ;
            RECT 11.855 2.42 12.625 2.62 ;
    END
END mcml_c2m_x2_r1
END LIBRARY

