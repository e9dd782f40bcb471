VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_m2c_x1
    CLASS CORE  ;
    FOREIGN mcml_m2c_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 8.64 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.34 3.215 1.54 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.82 3.215 2.02 4.345 ;
        END
    END A_N
    PIN Z
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.14 3.215 6.34 4.345 ;
        END
    END Z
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
                RECT 2.835 0 2.995 0.91 ;
                RECT 4.755 6.455 4.915 7.56 ;
                RECT 4.275 0 4.435 0.76 ;
                RECT 6.195 6.41 6.355 7.56 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 8.64 4 ;
                RECT 0.915 2.92 1.075 3.78 ;
                RECT 0.915 3.78 1.075 4.64 ;
                RECT 2.355 2.92 2.515 3.78 ;
                RECT 3.375 2.92 3.535 3.78 ;
                RECT 2.355 3.78 2.515 4.64 ;
                RECT 3.375 3.78 3.535 4.64 ;
                RECT 4.275 2.87 4.435 3.78 ;
                RECT 4.275 3.78 4.435 4.67 ;
                RECT 5.295 3.78 5.455 4.67 ;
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
            RECT 0.915 6.42 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.68 ;
            RECT 1.935 6.42 2.095 7.12 ;
            RECT 1.425 5.875 2.065 6.085 ;
            RECT 0.915 6.91 2.095 7.12 ;
            RECT 2.735 5.875 3.165 6.085 ;
            RECT 2.835 6.42 2.995 7.12 ;
            RECT 3.345 5.875 3.505 6.68 ;
            RECT 3.855 6.42 4.015 7.12 ;
            RECT 3.345 5.875 3.985 6.085 ;
            RECT 2.835 6.91 4.015 7.12 ;
            RECT 0.815 2.3 1.245 2.51 ;
            RECT 1.425 2.3 1.585 3.18 ;
            RECT 1.425 2.3 2.065 2.51 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 2.255 2.3 2.685 2.51 ;
            RECT 2.865 2.3 3.025 3.18 ;
            RECT 2.865 2.3 3.505 2.51 ;
            RECT 2.255 5.05 2.685 5.26 ;
            RECT 2.865 4.38 3.025 5.26 ;
            RECT 2.865 5.05 3.505 5.26 ;
            RECT 2.735 1.475 3.165 1.685 ;
            RECT 3.345 0.65 3.505 1.685 ;
            RECT 3.345 1.475 3.985 1.685 ;
            RECT 4.655 5.875 5.085 6.085 ;
            RECT 5.265 5.875 5.425 7.055 ;
            RECT 5.265 5.875 5.905 6.085 ;
            RECT 4.175 1.475 4.605 1.685 ;
            RECT 4.785 0.5 4.945 1.685 ;
            RECT 4.785 1.475 5.425 1.685 ;
            RECT 4.175 2.3 4.605 2.51 ;
            RECT 4.785 2.3 4.945 3.13 ;
            RECT 4.785 2.3 5.425 2.51 ;
            RECT 6.095 5.875 6.525 6.085 ;
            RECT 6.705 5.875 6.865 7.01 ;
            RECT 6.705 5.875 7.345 6.085 ;
            RECT 4.175 5.05 4.605 5.26 ;
            RECT 4.785 4.41 4.945 5.26 ;
            RECT 4.785 5.05 5.425 5.26 ;
        LAYER Metal2 ;
            RECT 2.78 4.055 2.98 6.125 ;
            RECT 0.86 5.735 1.06 6.865 ;
            RECT 1.34 1.955 1.54 3.215 ;
            RECT 8.06 1.955 8.26 6.865 ;
            RECT 0.38 2.375 0.58 6.025 ;
            RECT 0.86 2.1 1.06 2.825 ;
            RECT 1.82 2.1 2.02 2.825 ;
            RECT 1.82 5.57 2.02 6.29 ;
            RECT 2.3 2.1 2.5 2.825 ;
            RECT 0.86 4.735 1.06 5.46 ;
            RECT 1.82 4.58 2.02 5.3 ;
            RECT 2.3 4.735 2.5 5.46 ;
            RECT 3.74 4.895 3.94 6.125 ;
            RECT 2.78 1.435 2.98 3.505 ;
            RECT 3.26 3.215 3.46 6.025 ;
            RECT 3.74 1.27 3.94 1.99 ;
            RECT 4.7 5.57 4.9 6.29 ;
            RECT 1.82 1.11 2.02 1.83 ;
            RECT 1.82 6.715 2.02 7.44 ;
            RECT 3.74 6.715 3.94 7.44 ;
            RECT 6.62 1.115 6.82 7.285 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 3.26 2.1 3.46 2.825 ;
            RECT 4.22 1.435 4.42 2.665 ;
            RECT 5.66 2.375 5.86 6.125 ;
            RECT 4.22 4.055 4.42 5.605 ;
            RECT 5.18 1.435 5.38 4.345 ;
            RECT 6.14 5.315 6.34 6.125 ;
            RECT 5.18 4.735 5.38 5.46 ;
            RECT 6.14 4.345 6.34 4.765 ;
            RECT 7.1 4.475 7.3 6.125 ;
        LAYER Metal3 ;
            RECT 1.775 4.1 3.025 4.3 ;
            RECT 1.295 2 8.305 2.2 ;
            RECT 0.815 6.62 8.305 6.82 ;
            RECT 0.335 2.42 2.545 2.62 ;
            RECT 0.335 5.78 2.065 5.98 ;
            RECT 0.815 4.94 3.985 5.14 ;
            RECT 2.735 1.58 3.985 1.78 ;
            RECT 2.735 3.26 3.505 3.46 ;
            RECT 3.215 5.78 4.945 5.98 ;
            RECT 1.775 1.16 6.865 1.36 ;
            RECT 1.775 7.04 6.865 7.24 ;
            RECT 3.215 2.42 5.905 2.62 ;
            RECT 4.175 4.1 5.425 4.3 ;
            RECT 4.175 5.36 6.385 5.56 ;
            RECT 6.095 4.52 7.345 4.72 ;
            RECT 5.135 4.94 7.345 5.14 ;
    END
END mcml_m2c_x1
END LIBRARY

