VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_c2m_x4
    CLASS CORE  ;
    FOREIGN mcml_c2m_x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 17.28 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.82 3.215 2.02 4.345 ;
        END
    END A
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 8.54 3.215 8.74 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.02 3.215 9.22 4.345 ;
        END
    END Z_N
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
                RECT 0.915 6.7 1.075 7.56 ;
                RECT 1.935 6.7 2.095 7.56 ;
                RECT 2.955 6.7 3.115 7.56 ;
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
                RECT 3.975 2.92 4.135 3.78 ;
                RECT 4.995 2.92 5.155 3.78 ;
                RECT 0.775 3.78 0.935 4.605 ;
                RECT 3.035 3.78 3.195 4.605 ;
                RECT 5.295 3.78 5.455 4.605 ;
                RECT 7.555 3.78 7.715 4.605 ;
                RECT 9.815 3.78 9.975 4.605 ;
                RECT 5.575 2.955 5.735 3.78 ;
                RECT 7.835 2.955 7.995 3.78 ;
                RECT 10.095 2.955 10.255 3.78 ;
                RECT 12.355 2.955 12.515 3.78 ;
                RECT 14.615 2.955 14.775 3.78 ;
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
            RECT 1.425 5.875 1.585 6.96 ;
            RECT 2.445 5.875 2.605 6.96 ;
            RECT 1.425 5.875 2.605 6.085 ;
            RECT 0.815 2.3 1.245 2.51 ;
            RECT 1.425 2.3 1.585 3.18 ;
            RECT 2.445 2.3 2.605 3.18 ;
            RECT 3.465 2.3 3.625 3.18 ;
            RECT 4.485 2.3 4.645 3.18 ;
            RECT 1.425 2.3 4.645 2.51 ;
            RECT 1.295 5.05 1.725 5.26 ;
            RECT 1.905 4.345 2.065 5.26 ;
            RECT 4.165 4.345 4.325 5.26 ;
            RECT 6.425 4.345 6.585 5.26 ;
            RECT 8.685 4.345 8.845 5.26 ;
            RECT 1.905 5.05 8.845 5.26 ;
            RECT 3.695 5.875 4.125 6.085 ;
            RECT 3.795 6.37 3.955 7.12 ;
            RECT 4.305 5.875 4.465 6.63 ;
            RECT 4.815 6.37 4.975 7.12 ;
            RECT 5.325 5.875 5.485 6.63 ;
            RECT 5.835 6.37 5.995 7.12 ;
            RECT 6.345 5.875 6.505 6.63 ;
            RECT 6.855 6.37 7.015 7.12 ;
            RECT 7.365 5.875 7.525 6.63 ;
            RECT 7.875 6.37 8.035 7.12 ;
            RECT 8.385 5.875 8.545 6.63 ;
            RECT 8.895 6.37 9.055 7.12 ;
            RECT 9.405 5.875 9.565 6.63 ;
            RECT 9.915 6.37 10.075 7.12 ;
            RECT 10.425 5.875 10.585 6.63 ;
            RECT 10.935 6.37 11.095 7.12 ;
            RECT 11.445 5.875 11.605 6.63 ;
            RECT 11.955 6.37 12.115 7.12 ;
            RECT 4.305 5.875 11.605 6.085 ;
            RECT 3.795 6.91 12.115 7.12 ;
            RECT 6.095 2.3 6.525 2.51 ;
            RECT 6.705 2.3 6.865 3.215 ;
            RECT 8.965 2.3 9.125 3.215 ;
            RECT 11.225 2.3 11.385 3.215 ;
            RECT 13.485 2.3 13.645 3.215 ;
            RECT 6.705 2.3 13.645 2.51 ;
            RECT 8.015 1.475 8.445 1.685 ;
            RECT 8.115 0.44 8.275 1.19 ;
            RECT 8.625 0.93 8.785 1.685 ;
            RECT 9.135 0.44 9.295 1.19 ;
            RECT 9.645 0.93 9.805 1.685 ;
            RECT 10.155 0.44 10.315 1.19 ;
            RECT 10.665 0.93 10.825 1.685 ;
            RECT 11.175 0.44 11.335 1.19 ;
            RECT 11.685 0.93 11.845 1.685 ;
            RECT 12.195 0.44 12.355 1.19 ;
            RECT 12.705 0.93 12.865 1.685 ;
            RECT 13.215 0.44 13.375 1.19 ;
            RECT 13.725 0.93 13.885 1.685 ;
            RECT 14.235 0.44 14.395 1.19 ;
            RECT 14.745 0.93 14.905 1.685 ;
            RECT 15.255 0.44 15.415 1.19 ;
            RECT 15.765 0.93 15.925 1.685 ;
            RECT 16.275 0.44 16.435 1.19 ;
            RECT 8.625 1.475 15.925 1.685 ;
            RECT 8.115 0.44 16.435 0.65 ;
        LAYER Metal2 ;
            RECT 0.86 2.26 1.06 6.445 ;
            RECT 3.74 5.73 3.94 6.45 ;
            RECT 2.3 1.955 2.5 6.125 ;
            RECT 4.22 1.95 4.42 2.67 ;
            RECT 8.06 1.435 8.26 2.245 ;
            RECT 6.62 0.695 6.82 7.285 ;
            RECT 8.54 0.27 8.74 0.99 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.795 1.54 5.3 ;
            RECT 6.14 2.26 6.34 3.085 ;
            RECT 7.58 4.89 7.78 5.61 ;
            RECT 9.02 4.345 9.22 6.125 ;
            RECT 8.54 1.535 8.74 3.215 ;
            RECT 9.02 1.27 9.22 1.99 ;
        LAYER Metal3 ;
            RECT 0.815 3.26 2.065 3.46 ;
            RECT 0.815 6.2 3.985 6.4 ;
            RECT 2.255 2 8.305 2.2 ;
            RECT 6.575 0.74 8.785 0.94 ;
            RECT 7.535 5.36 9.265 5.56 ;
            RECT 8.495 1.58 9.265 1.78 ;
    END
END mcml_c2m_x4
END LIBRARY

