VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_or3_x1
    CLASS CORE  ;
    FOREIGN mcml_or3_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 20.16 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 11.42 3.215 11.62 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 11.9 3.215 12.1 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 12.86 3.215 13.06 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 13.34 3.215 13.54 4.345 ;
        END
    END B_N
    PIN C_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 14.3 3.215 14.5 4.345 ;
        END
    END C_P
    PIN C_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 14.78 3.215 14.98 4.345 ;
        END
    END C_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 15.74 3.215 15.94 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 16.22 3.215 16.42 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 20.16 0.22 ;
                RECT 0 7.34 20.16 7.78 ;
                RECT 0.09 1.865 20.07 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 19.86 0 20.07 2.075 ;
                RECT 0.09 5.485 20.07 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 19.86 5.59 20.07 7.665 ;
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
                RECT 0 3.56 20.16 4 ;
                RECT 5.615 5.875 6.045 6.085 ;
                RECT 0.775 3.78 0.935 4.59 ;
                RECT 3.035 3.78 3.195 4.59 ;
                RECT 3.655 3.78 3.815 4.59 ;
                RECT 5.915 3.78 6.075 4.59 ;
                RECT 9.455 1.475 9.885 1.685 ;
                RECT 14.255 1.475 14.685 1.685 ;
            LAYER Metal2 ;
                RECT 5.66 1.535 5.86 6.125 ;
                RECT 9.5 1.11 9.7 1.83 ;
                RECT 14.3 1.11 14.5 1.83 ;
            LAYER Metal3 ;
                RECT 9.455 1.16 14.545 1.36 ;
                RECT 5.615 1.58 9.745 1.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 20.16 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 20.16 3.04 ;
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
            RECT 8.835 1.475 9.265 1.685 ;
            RECT 2.835 0.44 2.995 1.19 ;
            RECT 3.345 0.93 3.505 1.685 ;
            RECT 3.855 0.44 4.015 1.19 ;
            RECT 4.365 0.93 4.525 1.685 ;
            RECT 4.875 0.44 5.035 1.19 ;
            RECT 5.385 0.93 5.545 1.685 ;
            RECT 5.895 0.44 6.055 1.19 ;
            RECT 6.405 0.93 6.565 1.685 ;
            RECT 6.915 0.44 7.075 1.19 ;
            RECT 7.425 0.93 7.585 1.685 ;
            RECT 7.935 0.44 8.095 1.19 ;
            RECT 8.445 0.93 8.605 1.685 ;
            RECT 8.955 0.44 9.115 1.19 ;
            RECT 3.345 1.475 5.545 1.685 ;
            RECT 6.405 1.475 8.605 1.685 ;
            RECT 2.835 0.44 9.115 0.65 ;
            RECT 5.715 6.37 5.875 7.12 ;
            RECT 6.225 5.875 6.385 6.63 ;
            RECT 6.735 6.37 6.895 7.12 ;
            RECT 7.245 5.875 7.405 6.63 ;
            RECT 7.755 6.37 7.915 7.12 ;
            RECT 8.265 5.875 8.425 6.63 ;
            RECT 8.775 6.37 8.935 7.12 ;
            RECT 6.225 5.875 8.425 6.085 ;
            RECT 5.715 6.91 8.935 7.12 ;
            RECT 9.455 5.875 9.885 6.085 ;
            RECT 9.555 6.37 9.715 7.12 ;
            RECT 10.065 5.875 10.225 6.63 ;
            RECT 10.575 6.37 10.735 7.12 ;
            RECT 11.085 5.875 11.245 6.63 ;
            RECT 11.595 6.37 11.755 7.12 ;
            RECT 12.105 5.875 12.265 6.63 ;
            RECT 12.615 6.37 12.775 7.12 ;
            RECT 13.125 5.875 13.285 6.63 ;
            RECT 13.635 6.37 13.795 7.12 ;
            RECT 10.065 5.875 13.285 6.085 ;
            RECT 9.555 6.91 13.795 7.12 ;
            RECT 1.295 5.05 1.725 5.26 ;
            RECT 1.905 4.33 2.065 5.26 ;
            RECT 1.905 5.05 2.545 5.26 ;
            RECT 14.255 5.875 14.685 6.085 ;
            RECT 14.355 6.37 14.515 7.12 ;
            RECT 14.865 5.875 15.025 6.63 ;
            RECT 15.375 6.37 15.535 7.12 ;
            RECT 15.885 5.875 16.045 6.63 ;
            RECT 16.395 6.37 16.555 7.12 ;
            RECT 16.905 5.875 17.065 6.63 ;
            RECT 17.415 6.37 17.575 7.12 ;
            RECT 17.925 5.875 18.085 6.63 ;
            RECT 18.435 6.37 18.595 7.12 ;
            RECT 14.865 5.875 18.085 6.085 ;
            RECT 14.355 6.91 18.595 7.12 ;
            RECT 4.175 5.05 4.605 5.26 ;
            RECT 4.785 4.33 4.945 5.26 ;
            RECT 4.785 5.05 5.425 5.26 ;
            RECT 9.555 0.44 9.715 1.19 ;
            RECT 10.065 0.93 10.225 1.685 ;
            RECT 10.575 0.44 10.735 1.19 ;
            RECT 11.085 0.93 11.245 1.685 ;
            RECT 11.595 0.44 11.755 1.19 ;
            RECT 12.105 0.93 12.265 1.685 ;
            RECT 12.615 0.44 12.775 1.19 ;
            RECT 13.125 0.93 13.285 1.685 ;
            RECT 13.635 0.44 13.795 1.19 ;
            RECT 10.065 1.475 13.285 1.685 ;
            RECT 9.555 0.44 13.795 0.65 ;
            RECT 14.355 0.44 14.515 1.19 ;
            RECT 14.865 0.93 15.025 1.685 ;
            RECT 15.375 0.44 15.535 1.19 ;
            RECT 15.885 0.93 16.045 1.685 ;
            RECT 16.395 0.44 16.555 1.19 ;
            RECT 16.905 0.93 17.065 1.685 ;
            RECT 17.415 0.44 17.575 1.19 ;
            RECT 17.925 0.93 18.085 1.685 ;
            RECT 18.435 0.44 18.595 1.19 ;
            RECT 14.865 1.475 18.085 1.685 ;
            RECT 14.355 0.44 18.595 0.65 ;
        LAYER Metal2 ;
            RECT 11.9 4.345 12.1 6.025 ;
            RECT 14.3 5.57 14.5 6.29 ;
            RECT 9.5 2.375 9.7 6.125 ;
            RECT 11.42 2.375 11.62 3.215 ;
            RECT 9.02 1.435 9.22 2.245 ;
            RECT 13.34 1.955 13.54 3.215 ;
            RECT 2.78 1.435 2.98 4.345 ;
            RECT 5.18 5.57 5.38 6.29 ;
            RECT 10.94 5.31 11.14 6.03 ;
            RECT 14.78 4.345 14.98 5.605 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 3.26 0.695 3.46 6.025 ;
            RECT 13.82 0.695 14.02 3.505 ;
            RECT 1.82 1.435 2.02 5.185 ;
            RECT 2.78 4.895 2.98 7.285 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.795 1.54 5.3 ;
            RECT 4.22 2.795 4.42 5.3 ;
            RECT 7.58 3.635 7.78 6.125 ;
            RECT 9.98 0.275 10.18 3.925 ;
            RECT 3.74 0.275 3.94 6.125 ;
            RECT 8.06 1.435 8.26 5.605 ;
            RECT 9.98 5.315 10.18 7.285 ;
            RECT 14.78 6.57 14.98 7.29 ;
            RECT 2.3 5.735 2.5 7.285 ;
            RECT 6.14 6.715 6.34 7.44 ;
            RECT 4.7 1.435 4.9 4.765 ;
            RECT 15.26 0.275 15.46 4.765 ;
            RECT 2.3 3.215 2.5 5.3 ;
            RECT 12.38 1.535 12.58 6.125 ;
            RECT 12.86 1.27 13.06 1.99 ;
            RECT 16.22 1.435 16.42 3.215 ;
            RECT 5.18 4.58 5.38 5.3 ;
            RECT 9.02 4.895 9.22 7.285 ;
            RECT 15.74 4.345 15.94 7.285 ;
        LAYER Metal3 ;
            RECT 11.855 5.78 14.545 5.98 ;
            RECT 9.455 2.42 11.665 2.62 ;
            RECT 8.975 2 13.585 2.2 ;
            RECT 2.735 4.1 13.105 4.3 ;
            RECT 10.895 5.36 15.025 5.56 ;
            RECT 5.135 5.78 11.185 5.98 ;
            RECT 3.215 0.74 14.065 0.94 ;
            RECT 13.775 3.26 14.545 3.46 ;
            RECT 0.815 5.78 3.505 5.98 ;
            RECT 1.775 4.94 3.025 5.14 ;
            RECT 7.535 3.68 10.225 3.88 ;
            RECT 8.015 5.36 10.225 5.56 ;
            RECT 9.935 6.62 15.025 6.82 ;
            RECT 2.255 7.04 6.385 7.24 ;
            RECT 4.655 4.52 15.505 4.72 ;
            RECT 12.335 1.58 16.465 1.78 ;
            RECT 2.255 3.26 12.625 3.46 ;
            RECT 5.135 4.94 9.265 5.14 ;
            RECT 8.975 7.04 15.985 7.24 ;
    END
END mcml_or3_x1
END LIBRARY

