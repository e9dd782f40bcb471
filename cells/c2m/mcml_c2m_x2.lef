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
    SIZE 10.08 BY 7.56 ;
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
                RECT 4.7 3.215 4.9 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.18 3.215 5.38 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 10.08 0.22 ;
                RECT 0 7.34 10.08 7.78 ;
                RECT 0.09 1.865 9.99 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 9.78 0 9.99 2.075 ;
                RECT 0.09 5.485 9.99 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 9.78 5.59 9.99 7.665 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
                RECT 4.065 0 4.225 1.18 ;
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
                RECT 0 3.56 10.08 4 ;
                RECT 0.915 2.92 1.075 3.78 ;
                RECT 1.935 2.92 2.095 3.78 ;
                RECT 2.955 2.92 3.115 3.78 ;
                RECT 0.775 3.78 0.935 4.605 ;
                RECT 3.035 3.78 3.195 4.605 ;
                RECT 5.295 3.78 5.455 4.605 ;
                RECT 3.655 2.955 3.815 3.78 ;
                RECT 5.915 2.955 6.075 3.78 ;
                RECT 8.175 2.955 8.335 3.78 ;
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
            RECT 3.185 0.58 3.345 1.685 ;
            RECT 1.425 1.475 3.345 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 1.425 5.875 1.585 6.96 ;
            RECT 1.425 5.875 2.065 6.085 ;
            RECT 0.815 2.3 1.245 2.51 ;
            RECT 1.425 2.3 1.585 3.18 ;
            RECT 2.445 2.3 2.605 3.18 ;
            RECT 1.425 2.3 2.605 2.51 ;
            RECT 1.295 5.05 1.725 5.26 ;
            RECT 1.905 4.345 2.065 5.26 ;
            RECT 4.165 4.345 4.325 5.26 ;
            RECT 1.905 5.05 4.325 5.26 ;
            RECT 2.735 5.875 3.165 6.085 ;
            RECT 2.835 6.37 2.995 7.12 ;
            RECT 3.345 5.875 3.505 6.63 ;
            RECT 3.855 6.37 4.015 7.12 ;
            RECT 4.365 5.875 4.525 6.63 ;
            RECT 4.875 6.37 5.035 7.12 ;
            RECT 5.385 5.875 5.545 6.63 ;
            RECT 5.895 6.37 6.055 7.12 ;
            RECT 6.405 5.875 6.565 6.63 ;
            RECT 6.915 6.37 7.075 7.12 ;
            RECT 3.345 5.875 6.565 6.085 ;
            RECT 2.835 6.91 7.075 7.12 ;
            RECT 4.175 2.3 4.605 2.51 ;
            RECT 4.785 2.3 4.945 3.215 ;
            RECT 7.045 2.3 7.205 3.215 ;
            RECT 4.785 2.3 7.205 2.51 ;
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
        LAYER Metal2 ;
            RECT 0.86 2.26 1.06 6.445 ;
            RECT 1.34 2.375 1.54 3.215 ;
            RECT 2.78 5.73 2.98 6.45 ;
            RECT 1.82 1.955 2.02 6.125 ;
            RECT 4.7 1.435 4.9 2.245 ;
            RECT 2.78 0.695 2.98 1.825 ;
            RECT 3.26 0.695 3.46 7.285 ;
            RECT 5.18 0.27 5.38 0.99 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 0.38 2.795 0.58 5.185 ;
            RECT 1.34 4.735 1.54 5.46 ;
            RECT 4.22 2.26 4.42 3.085 ;
            RECT 3.74 4.89 3.94 5.61 ;
            RECT 5.18 4.345 5.38 6.125 ;
            RECT 6.14 1.435 6.34 3.505 ;
        LAYER Metal3 ;
            RECT 0.815 2.42 1.585 2.62 ;
            RECT 0.815 6.2 3.025 6.4 ;
            RECT 1.775 2 4.945 2.2 ;
            RECT 2.735 0.74 5.425 0.94 ;
            RECT 0.335 4.94 1.585 5.14 ;
            RECT 3.695 5.36 5.425 5.56 ;
            RECT 4.655 3.26 6.385 3.46 ;
    END
END mcml_c2m_x2
END LIBRARY

