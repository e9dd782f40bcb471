VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_m2c_x4
    CLASS CORE  ;
    FOREIGN mcml_m2c_x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 17.28 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.78 3.215 2.98 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.26 3.215 3.46 4.345 ;
        END
    END A_N
    PIN Z
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 11.42 3.215 11.62 4.345 ;
        END
    END Z
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 17.28 0.22 ;
                RECT 0 7.34 17.28 7.78 ;
                RECT 0.09 1.865 17.19 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 16.98 0 17.19 2.075 ;
                RECT 0.09 5.485 17.19 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 16.98 5.59 17.19 7.665 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
                RECT 4.065 0 4.225 1.18 ;
                RECT 5.825 0 5.985 1.18 ;
                RECT 7.585 0 7.745 1.18 ;
                RECT 8.115 0 8.275 0.91 ;
                RECT 9.135 0 9.295 0.91 ;
                RECT 10.155 0 10.315 0.91 ;
                RECT 10.515 6.455 10.675 7.56 ;
                RECT 11.535 6.455 11.695 7.56 ;
                RECT 12.555 6.455 12.715 7.56 ;
                RECT 10.995 0 11.155 0.76 ;
                RECT 12.015 0 12.175 0.76 ;
                RECT 13.035 0 13.195 0.76 ;
                RECT 13.395 6.41 13.555 7.56 ;
                RECT 14.415 6.41 14.575 7.56 ;
                RECT 15.435 6.41 15.595 7.56 ;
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
                RECT 0.915 3.78 1.075 4.64 ;
                RECT 1.935 3.78 2.095 4.64 ;
                RECT 2.955 3.78 3.115 4.64 ;
                RECT 3.795 2.92 3.955 3.78 ;
                RECT 4.815 2.92 4.975 3.78 ;
                RECT 5.835 2.92 5.995 3.78 ;
                RECT 6.855 2.92 7.015 3.78 ;
                RECT 7.875 2.92 8.035 3.78 ;
                RECT 3.795 3.78 3.955 4.64 ;
                RECT 4.815 3.78 4.975 4.64 ;
                RECT 5.835 3.78 5.995 4.64 ;
                RECT 6.855 3.78 7.015 4.64 ;
                RECT 7.875 3.78 8.035 4.64 ;
                RECT 8.595 2.87 8.755 3.78 ;
                RECT 9.615 2.87 9.775 3.78 ;
                RECT 10.635 2.87 10.795 3.78 ;
                RECT 8.595 3.78 8.755 4.67 ;
                RECT 9.615 3.78 9.775 4.67 ;
                RECT 10.635 3.78 10.795 4.67 ;
                RECT 11.655 3.78 11.815 4.67 ;
                RECT 12.675 3.78 12.835 4.67 ;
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
            RECT 4.945 0.58 5.105 1.685 ;
            RECT 6.705 0.58 6.865 1.685 ;
            RECT 1.425 1.475 6.865 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 0.915 6.42 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.68 ;
            RECT 1.935 6.42 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.68 ;
            RECT 2.955 6.42 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.68 ;
            RECT 3.975 6.42 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.68 ;
            RECT 4.995 6.42 5.155 7.12 ;
            RECT 1.425 5.875 4.645 6.085 ;
            RECT 0.915 6.91 5.155 7.12 ;
            RECT 5.615 5.875 6.045 6.085 ;
            RECT 5.715 6.42 5.875 7.12 ;
            RECT 6.225 5.875 6.385 6.68 ;
            RECT 6.735 6.42 6.895 7.12 ;
            RECT 7.245 5.875 7.405 6.68 ;
            RECT 7.755 6.42 7.915 7.12 ;
            RECT 8.265 5.875 8.425 6.68 ;
            RECT 8.775 6.42 8.935 7.12 ;
            RECT 9.285 5.875 9.445 6.68 ;
            RECT 9.795 6.42 9.955 7.12 ;
            RECT 6.225 5.875 9.445 6.085 ;
            RECT 5.715 6.91 9.955 7.12 ;
            RECT 0.815 2.3 1.245 2.51 ;
            RECT 1.425 2.3 1.585 3.18 ;
            RECT 2.445 2.3 2.605 3.18 ;
            RECT 1.425 2.3 2.605 2.51 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 2.445 4.38 2.605 5.26 ;
            RECT 1.425 5.05 2.605 5.26 ;
            RECT 3.695 2.3 4.125 2.51 ;
            RECT 4.305 2.3 4.465 3.18 ;
            RECT 5.325 2.3 5.485 3.18 ;
            RECT 6.345 2.3 6.505 3.18 ;
            RECT 7.365 2.3 7.525 3.18 ;
            RECT 4.305 2.3 7.525 2.51 ;
            RECT 3.695 5.05 4.125 5.26 ;
            RECT 4.305 4.38 4.465 5.26 ;
            RECT 5.325 4.38 5.485 5.26 ;
            RECT 6.345 4.38 6.505 5.26 ;
            RECT 7.365 4.38 7.525 5.26 ;
            RECT 4.305 5.05 7.525 5.26 ;
            RECT 8.015 1.475 8.445 1.685 ;
            RECT 8.625 0.65 8.785 1.685 ;
            RECT 9.645 0.65 9.805 1.685 ;
            RECT 8.625 1.475 9.805 1.685 ;
            RECT 10.415 5.875 10.845 6.085 ;
            RECT 11.025 5.875 11.185 7.055 ;
            RECT 12.045 5.875 12.205 7.055 ;
            RECT 11.025 5.875 12.205 6.085 ;
            RECT 10.895 1.475 11.325 1.685 ;
            RECT 11.505 0.5 11.665 1.685 ;
            RECT 12.525 0.5 12.685 1.685 ;
            RECT 11.505 1.475 12.685 1.685 ;
            RECT 8.495 2.3 8.925 2.51 ;
            RECT 9.105 2.3 9.265 3.13 ;
            RECT 10.125 2.3 10.285 3.13 ;
            RECT 9.105 2.3 10.285 2.51 ;
            RECT 13.295 5.875 13.725 6.085 ;
            RECT 13.905 5.875 14.065 7.01 ;
            RECT 14.925 5.875 15.085 7.01 ;
            RECT 13.905 5.875 15.085 6.085 ;
            RECT 8.495 5.05 8.925 5.26 ;
            RECT 9.105 4.41 9.265 5.26 ;
            RECT 10.125 4.41 10.285 5.26 ;
            RECT 11.145 4.41 11.305 5.26 ;
            RECT 12.165 4.41 12.325 5.26 ;
            RECT 9.105 5.05 12.325 5.26 ;
        LAYER Metal2 ;
            RECT 5.66 4.055 5.86 6.125 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 1.34 3.215 1.54 6.025 ;
            RECT 0.86 2.1 1.06 2.825 ;
            RECT 1.82 2.1 2.02 2.825 ;
            RECT 3.74 2.1 3.94 2.825 ;
            RECT 4.22 2.375 4.42 6.125 ;
            RECT 0.86 4.58 1.06 5.3 ;
            RECT 1.82 4.735 2.02 5.46 ;
            RECT 3.74 4.735 3.94 5.46 ;
            RECT 7.58 4.895 7.78 6.125 ;
            RECT 7.1 4.475 7.3 5.3 ;
            RECT 8.06 1.435 8.26 6.025 ;
            RECT 9.02 1.27 9.22 1.99 ;
            RECT 10.46 5.57 10.66 6.29 ;
            RECT 4.7 1.435 4.9 7.285 ;
            RECT 6.14 6.715 6.34 7.44 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 7.1 2.1 7.3 2.825 ;
            RECT 8.54 2.1 8.74 2.825 ;
            RECT 10.94 1.435 11.14 2.665 ;
            RECT 11.9 2.375 12.1 6.125 ;
            RECT 8.54 4.735 8.74 5.46 ;
            RECT 9.98 1.95 10.18 2.67 ;
            RECT 12.38 1.435 12.58 5.185 ;
            RECT 13.34 4.895 13.54 6.125 ;
            RECT 11.42 4.345 11.62 5.3 ;
            RECT 14.3 4.475 14.5 6.125 ;
        LAYER Metal3 ;
            RECT 3.215 4.1 5.905 4.3 ;
            RECT 1.295 3.26 3.025 3.46 ;
            RECT 0.815 5.78 1.585 5.98 ;
            RECT 0.815 2.42 4.465 2.62 ;
            RECT 0.815 4.94 7.825 5.14 ;
            RECT 8.015 1.58 9.265 1.78 ;
            RECT 7.055 4.52 8.305 4.72 ;
            RECT 8.015 5.78 10.705 5.98 ;
            RECT 4.655 7.04 6.385 7.24 ;
            RECT 7.055 2.42 12.145 2.62 ;
            RECT 9.935 2 12.625 2.2 ;
            RECT 8.495 4.94 13.585 5.14 ;
            RECT 11.375 4.52 14.545 4.72 ;
    END
END mcml_m2c_x4
END LIBRARY

