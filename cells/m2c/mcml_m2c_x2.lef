VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_m2c_x2
    CLASS CORE  ;
    FOREIGN mcml_m2c_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 11.52 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.82 3.215 2.02 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.3 3.215 2.5 4.345 ;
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
                RECT 0 -0.22 11.52 0.22 ;
                RECT 0 7.34 11.52 7.78 ;
                RECT 0.09 1.865 11.43 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 11.22 0 11.43 2.075 ;
                RECT 0.09 5.485 11.43 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 11.22 5.59 11.43 7.665 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
                RECT 4.065 0 4.225 1.18 ;
                RECT 4.755 0 4.915 0.91 ;
                RECT 5.775 0 5.935 0.91 ;
                RECT 6.675 6.455 6.835 7.56 ;
                RECT 7.695 6.455 7.855 7.56 ;
                RECT 6.675 0 6.835 0.76 ;
                RECT 7.695 0 7.855 0.76 ;
                RECT 8.595 6.41 8.755 7.56 ;
                RECT 9.615 6.41 9.775 7.56 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 11.52 4 ;
                RECT 0.915 2.92 1.075 3.78 ;
                RECT 1.935 2.92 2.095 3.78 ;
                RECT 0.915 3.78 1.075 4.64 ;
                RECT 1.935 3.78 2.095 4.64 ;
                RECT 2.835 2.92 2.995 3.78 ;
                RECT 3.855 2.92 4.015 3.78 ;
                RECT 4.875 2.92 5.035 3.78 ;
                RECT 2.835 3.78 2.995 4.64 ;
                RECT 3.855 3.78 4.015 4.64 ;
                RECT 4.875 3.78 5.035 4.64 ;
                RECT 5.715 2.87 5.875 3.78 ;
                RECT 6.735 2.87 6.895 3.78 ;
                RECT 5.715 3.78 5.875 4.67 ;
                RECT 6.735 3.78 6.895 4.67 ;
                RECT 7.755 3.78 7.915 4.67 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 11.52 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 11.52 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 0.815 1.475 1.245 1.685 ;
            RECT 1.425 0.58 1.585 1.685 ;
            RECT 3.185 0.58 3.345 1.685 ;
            RECT 1.425 1.475 3.345 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 0.915 6.42 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.68 ;
            RECT 1.935 6.42 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.68 ;
            RECT 2.955 6.42 3.115 7.12 ;
            RECT 1.425 5.875 2.605 6.085 ;
            RECT 0.915 6.91 3.115 7.12 ;
            RECT 3.695 5.875 4.125 6.085 ;
            RECT 3.795 6.42 3.955 7.12 ;
            RECT 4.305 5.875 4.465 6.68 ;
            RECT 4.815 6.42 4.975 7.12 ;
            RECT 5.325 5.875 5.485 6.68 ;
            RECT 5.835 6.42 5.995 7.12 ;
            RECT 4.305 5.875 5.485 6.085 ;
            RECT 3.795 6.91 5.995 7.12 ;
            RECT 0.815 2.3 1.245 2.51 ;
            RECT 1.425 2.3 1.585 3.18 ;
            RECT 1.425 2.3 2.065 2.51 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 2.735 2.3 3.165 2.51 ;
            RECT 3.345 2.3 3.505 3.18 ;
            RECT 4.365 2.3 4.525 3.18 ;
            RECT 3.345 2.3 4.525 2.51 ;
            RECT 2.735 5.05 3.165 5.26 ;
            RECT 3.345 4.38 3.505 5.26 ;
            RECT 4.365 4.38 4.525 5.26 ;
            RECT 3.345 5.05 4.525 5.26 ;
            RECT 4.655 1.475 5.085 1.685 ;
            RECT 5.265 0.65 5.425 1.685 ;
            RECT 5.265 1.475 5.905 1.685 ;
            RECT 6.575 5.875 7.005 6.085 ;
            RECT 7.185 5.875 7.345 7.055 ;
            RECT 7.185 5.875 7.825 6.085 ;
            RECT 6.575 1.475 7.005 1.685 ;
            RECT 7.185 0.5 7.345 1.685 ;
            RECT 7.185 1.475 7.825 1.685 ;
            RECT 5.615 2.3 6.045 2.51 ;
            RECT 6.225 2.3 6.385 3.13 ;
            RECT 6.225 2.3 6.865 2.51 ;
            RECT 8.495 5.875 8.925 6.085 ;
            RECT 9.105 5.875 9.265 7.01 ;
            RECT 9.105 5.875 9.745 6.085 ;
            RECT 5.615 5.05 6.045 5.26 ;
            RECT 6.225 4.41 6.385 5.26 ;
            RECT 7.245 4.41 7.405 5.26 ;
            RECT 6.225 5.05 7.405 5.26 ;
        LAYER Metal2 ;
            RECT 2.3 1.955 2.5 3.215 ;
            RECT 3.74 5.73 3.94 6.45 ;
            RECT 5.66 6.155 5.86 7.285 ;
            RECT 10.46 1.955 10.66 7.285 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 1.34 4.055 1.54 6.025 ;
            RECT 0.86 2.1 1.06 2.825 ;
            RECT 1.82 2.1 2.02 2.825 ;
            RECT 2.3 5.57 2.5 6.29 ;
            RECT 2.78 2.1 2.98 2.825 ;
            RECT 3.26 2.375 3.46 6.025 ;
            RECT 0.86 4.58 1.06 5.3 ;
            RECT 1.82 4.735 2.02 5.46 ;
            RECT 2.78 4.735 2.98 5.46 ;
            RECT 4.7 4.895 4.9 6.125 ;
            RECT 4.22 4.055 4.42 6.025 ;
            RECT 4.7 1.435 4.9 4.345 ;
            RECT 5.66 1.27 5.86 1.99 ;
            RECT 6.62 5.57 6.82 6.29 ;
            RECT 0.38 1.535 0.58 7.285 ;
            RECT 1.34 6.715 1.54 7.44 ;
            RECT 1.82 1.105 2.02 1.825 ;
            RECT 4.22 6.715 4.42 7.44 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 4.22 2.1 4.42 2.825 ;
            RECT 5.66 2.26 5.86 2.98 ;
            RECT 6.14 1.115 6.34 5.185 ;
            RECT 6.62 1.11 6.82 1.83 ;
            RECT 7.58 4.895 7.78 6.125 ;
            RECT 5.66 3.215 5.86 5.3 ;
            RECT 6.62 2.26 6.82 3.505 ;
            RECT 7.58 1.435 7.78 2.665 ;
            RECT 8.54 2.375 8.74 6.125 ;
            RECT 7.1 4.055 7.3 5.3 ;
            RECT 9.5 4.055 9.7 6.125 ;
        LAYER Metal3 ;
            RECT 2.255 2 10.705 2.2 ;
            RECT 3.695 6.2 5.905 6.4 ;
            RECT 5.615 7.04 10.705 7.24 ;
            RECT 1.295 4.1 2.065 4.3 ;
            RECT 0.815 5.78 1.585 5.98 ;
            RECT 0.815 2.42 3.505 2.62 ;
            RECT 2.255 5.78 3.505 5.98 ;
            RECT 0.815 4.94 4.945 5.14 ;
            RECT 4.655 1.58 5.905 1.78 ;
            RECT 4.175 4.1 4.945 4.3 ;
            RECT 4.175 5.78 6.865 5.98 ;
            RECT 0.335 1.58 2.065 1.78 ;
            RECT 0.335 7.04 4.465 7.24 ;
            RECT 6.095 1.16 6.865 1.36 ;
            RECT 4.175 2.42 6.385 2.62 ;
            RECT 6.095 4.94 7.825 5.14 ;
            RECT 7.535 2.42 8.785 2.62 ;
            RECT 5.615 3.26 8.785 3.46 ;
            RECT 7.055 4.1 9.745 4.3 ;
    END
END mcml_m2c_x2
END LIBRARY

