VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_and2_x1
    CLASS CORE  ;
    FOREIGN mcml_and2_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 8.64 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.74 3.215 3.94 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 4.22 3.215 4.42 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.18 3.215 5.38 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.66 3.215 5.86 4.345 ;
        END
    END B_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.62 3.215 6.82 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 7.1 3.215 7.3 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 8.64 0.22 ;
                RECT 0 7.34 8.64 7.78 ;
                RECT 0.09 1.865 8.55 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 8.34 0 8.55 2.075 ;
                RECT 0.09 5.485 8.55 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 8.34 5.59 8.55 7.665 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 8.64 4 ;
                RECT 0.775 2.965 0.935 3.78 ;
                RECT 3.035 2.965 3.195 3.78 ;
                RECT 3.655 2.965 3.815 3.78 ;
                RECT 5.915 2.965 6.075 3.78 ;
                RECT 5.615 5.875 6.045 6.085 ;
            LAYER Metal2 ;
                RECT 4.7 3.635 4.9 6.025 ;
                RECT 5.66 5.57 5.86 6.29 ;
            LAYER Metal3 ;
                RECT 4.655 5.78 5.905 5.98 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 8.64 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 8.64 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 0.815 1.475 1.245 1.685 ;
            RECT 1.425 0.58 1.585 1.685 ;
            RECT 1.425 1.475 2.065 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 4.995 5.875 5.425 6.085 ;
            RECT 0.915 6.37 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.63 ;
            RECT 1.935 6.37 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.63 ;
            RECT 2.955 6.37 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.63 ;
            RECT 3.975 6.37 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.63 ;
            RECT 4.995 6.37 5.155 7.12 ;
            RECT 1.425 5.875 2.605 6.085 ;
            RECT 3.465 5.875 4.645 6.085 ;
            RECT 0.915 6.91 5.155 7.12 ;
            RECT 2.735 1.475 3.165 1.685 ;
            RECT 2.835 0.44 2.995 1.19 ;
            RECT 3.345 0.93 3.505 1.685 ;
            RECT 3.855 0.44 4.015 1.19 ;
            RECT 4.365 0.93 4.525 1.685 ;
            RECT 4.875 0.44 5.035 1.19 ;
            RECT 3.345 1.475 4.525 1.685 ;
            RECT 2.835 0.44 5.035 0.65 ;
            RECT 1.295 2.3 1.725 2.51 ;
            RECT 1.905 2.3 2.065 3.225 ;
            RECT 1.905 2.3 2.545 2.51 ;
            RECT 5.615 1.475 6.045 1.685 ;
            RECT 5.715 0.44 5.875 1.19 ;
            RECT 6.225 0.93 6.385 1.685 ;
            RECT 6.735 0.44 6.895 1.19 ;
            RECT 7.245 0.93 7.405 1.685 ;
            RECT 7.755 0.44 7.915 1.19 ;
            RECT 6.225 1.475 7.405 1.685 ;
            RECT 5.715 0.44 7.915 0.65 ;
            RECT 4.175 2.3 4.605 2.51 ;
            RECT 4.785 2.3 4.945 3.225 ;
            RECT 4.785 2.3 5.425 2.51 ;
            RECT 5.715 6.37 5.875 7.12 ;
            RECT 6.225 5.875 6.385 6.63 ;
            RECT 6.735 6.37 6.895 7.12 ;
            RECT 7.245 5.875 7.405 6.63 ;
            RECT 7.755 6.37 7.915 7.12 ;
            RECT 6.225 5.875 7.405 6.085 ;
            RECT 5.715 6.91 7.915 7.12 ;
        LAYER Metal2 ;
            RECT 4.22 4.345 4.42 5.185 ;
            RECT 5.66 1.27 5.86 1.99 ;
            RECT 6.14 1.535 6.34 5.185 ;
            RECT 2.78 1.435 2.98 3.505 ;
            RECT 5.18 5.315 5.38 6.125 ;
            RECT 7.58 3.215 7.78 5.605 ;
            RECT 0.86 4.055 1.06 6.125 ;
            RECT 1.34 4.895 1.54 7.285 ;
            RECT 1.82 1.435 2.02 5.185 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.26 1.54 3.085 ;
            RECT 4.22 2.1 4.42 2.825 ;
            RECT 4.7 2.37 4.9 3.09 ;
            RECT 2.3 5.315 2.5 6.125 ;
            RECT 3.26 0.275 3.46 5.605 ;
            RECT 6.14 0.27 6.34 0.99 ;
            RECT 4.22 5.735 4.42 7.285 ;
            RECT 6.14 6.715 6.34 7.44 ;
            RECT 2.3 1.535 2.5 4.765 ;
            RECT 3.74 1.27 3.94 1.99 ;
            RECT 7.1 4.345 7.3 4.765 ;
            RECT 5.18 1.95 5.38 2.67 ;
            RECT 6.62 1.435 6.82 3.215 ;
            RECT 7.1 5.57 7.3 6.29 ;
            RECT 8.06 1.955 8.26 6.025 ;
        LAYER Metal3 ;
            RECT 5.615 1.58 6.385 1.78 ;
            RECT 4.175 4.94 6.385 5.14 ;
            RECT 2.735 3.26 3.985 3.46 ;
            RECT 5.615 3.26 7.825 3.46 ;
            RECT 5.135 5.36 7.825 5.56 ;
            RECT 0.815 4.1 5.425 4.3 ;
            RECT 1.295 4.94 2.065 5.14 ;
            RECT 4.175 2.42 4.945 2.62 ;
            RECT 3.215 0.74 6.385 0.94 ;
            RECT 2.255 5.36 3.505 5.56 ;
            RECT 4.175 7.04 6.385 7.24 ;
            RECT 2.255 1.58 3.985 1.78 ;
            RECT 2.255 4.52 7.345 4.72 ;
            RECT 5.135 2 8.305 2.2 ;
            RECT 7.055 5.78 8.305 5.98 ;
    END
END mcml_and2_x1
END LIBRARY

