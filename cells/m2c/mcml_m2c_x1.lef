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
    SIZE 12.96 BY 7.56 ;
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
                RECT 7.58 3.215 7.78 4.345 ;
        END
    END Z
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
                RECT 4.755 6.65 4.915 7.56 ;
                RECT 6.195 6.455 6.355 7.56 ;
                RECT 7.635 6.8 7.795 7.56 ;
                RECT 9.075 6.41 9.235 7.56 ;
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
            RECT 4.655 5.875 5.085 6.085 ;
            RECT 5.265 5.875 5.425 6.91 ;
            RECT 5.265 5.875 5.905 6.085 ;
            RECT 6.095 5.875 6.525 6.085 ;
            RECT 6.705 5.875 6.865 7.055 ;
            RECT 6.705 5.875 7.345 6.085 ;
            RECT 7.535 5.875 7.965 6.085 ;
            RECT 8.145 5.875 8.305 7.06 ;
            RECT 8.145 5.875 8.785 6.085 ;
            RECT 4.175 2.3 4.605 2.51 ;
            RECT 4.785 2.3 4.945 3.13 ;
            RECT 4.785 2.3 5.425 2.51 ;
            RECT 8.975 5.875 9.405 6.085 ;
            RECT 9.585 5.875 9.745 7.01 ;
            RECT 9.585 5.875 10.225 6.085 ;
            RECT 4.175 5.05 4.605 5.26 ;
            RECT 4.785 4.41 4.945 5.26 ;
            RECT 4.785 5.05 5.425 5.26 ;
        LAYER Metal2 ;
            RECT 2.78 3.215 2.98 6.125 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 1.34 4.345 1.54 6.025 ;
            RECT 0.38 2.375 0.58 6.445 ;
            RECT 0.86 2.1 1.06 2.825 ;
            RECT 1.82 2.1 2.02 2.825 ;
            RECT 1.82 5.73 2.02 6.45 ;
            RECT 2.3 2.1 2.5 2.825 ;
            RECT 0.86 4.58 1.06 5.3 ;
            RECT 1.82 4.735 2.02 5.46 ;
            RECT 2.3 4.735 2.5 5.46 ;
            RECT 3.74 4.895 3.94 6.125 ;
            RECT 3.26 4.895 3.46 6.025 ;
            RECT 4.7 5.57 4.9 6.29 ;
            RECT 5.66 5.57 5.86 6.29 ;
            RECT 6.14 5.57 6.34 6.29 ;
            RECT 1.82 6.715 2.02 7.44 ;
            RECT 3.26 6.715 3.46 7.44 ;
            RECT 6.62 1.435 6.82 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 3.26 2.1 3.46 2.825 ;
            RECT 4.22 2.1 4.42 2.825 ;
            RECT 7.1 2.375 7.3 6.125 ;
            RECT 7.58 5.57 7.78 6.29 ;
            RECT 4.22 3.215 4.42 5.605 ;
            RECT 5.18 2.26 5.38 3.505 ;
            RECT 8.54 5.315 8.74 6.125 ;
            RECT 9.02 5.57 9.22 6.29 ;
            RECT 5.18 4.735 5.38 5.46 ;
            RECT 7.58 4.345 7.78 5.185 ;
            RECT 9.98 4.895 10.18 6.125 ;
        LAYER Metal3 ;
            RECT 1.775 3.26 3.025 3.46 ;
            RECT 0.815 5.78 1.585 5.98 ;
            RECT 0.335 2.42 2.545 2.62 ;
            RECT 0.335 6.2 2.065 6.4 ;
            RECT 0.815 4.94 3.985 5.14 ;
            RECT 3.215 5.78 6.385 5.98 ;
            RECT 1.775 7.04 6.865 7.24 ;
            RECT 3.215 2.42 7.345 2.62 ;
            RECT 7.055 5.78 7.825 5.98 ;
            RECT 4.175 3.26 5.425 3.46 ;
            RECT 4.175 5.36 8.785 5.56 ;
            RECT 8.495 5.78 9.265 5.98 ;
            RECT 5.135 4.94 10.225 5.14 ;
    END
END mcml_m2c_x1
END LIBRARY

