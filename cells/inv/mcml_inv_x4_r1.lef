VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_inv_x4_r1
    CLASS CORE  ;
    FOREIGN mcml_inv_x4_r1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 27.36 BY 3.78 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml_r1 ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.38 2.795 0.58 3.505 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.86 2.795 1.06 3.505 ;
        END
    END A_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.02 2.795 9.22 3.505 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.98 2.795 10.18 3.505 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 27.36 0.22 ;
                RECT 0.09 1.87 27.27 2.03 ;
                RECT 0.09 0 0.25 2.03 ;
                RECT 27.11 0 27.27 2.03 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
                RECT 4.065 0 4.225 1.18 ;
                RECT 5.825 0 5.985 1.18 ;
                RECT 7.585 0 7.745 1.18 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 27.36 4 ;
                RECT 0.775 2.955 0.935 3.78 ;
                RECT 3.035 2.955 3.195 3.78 ;
                RECT 5.295 2.955 5.455 3.78 ;
                RECT 7.555 2.955 7.715 3.78 ;
                RECT 9.815 2.955 9.975 3.78 ;
                RECT 10.375 2.955 10.535 3.78 ;
                RECT 12.635 2.955 12.795 3.78 ;
                RECT 14.895 2.955 15.055 3.78 ;
                RECT 17.155 2.955 17.315 3.78 ;
                RECT 19.415 2.955 19.575 3.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 27.36 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 27.36 3.04 ;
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
            RECT 1.295 2.28 1.725 2.49 ;
            RECT 1.905 2.28 2.065 3.215 ;
            RECT 4.165 2.28 4.325 3.215 ;
            RECT 6.425 2.28 6.585 3.215 ;
            RECT 8.685 2.28 8.845 3.215 ;
            RECT 1.905 2.28 8.845 2.49 ;
            RECT 17.135 1.475 17.565 1.685 ;
            RECT 17.235 0.44 17.395 1.19 ;
            RECT 17.745 0.93 17.905 1.685 ;
            RECT 18.255 0.44 18.415 1.19 ;
            RECT 18.765 0.93 18.925 1.685 ;
            RECT 19.275 0.44 19.435 1.19 ;
            RECT 19.785 0.93 19.945 1.685 ;
            RECT 20.295 0.44 20.455 1.19 ;
            RECT 20.805 0.93 20.965 1.685 ;
            RECT 21.315 0.44 21.475 1.19 ;
            RECT 21.825 0.93 21.985 1.685 ;
            RECT 22.335 0.44 22.495 1.19 ;
            RECT 22.845 0.93 23.005 1.685 ;
            RECT 23.355 0.44 23.515 1.19 ;
            RECT 23.865 0.93 24.025 1.685 ;
            RECT 24.375 0.44 24.535 1.19 ;
            RECT 24.885 0.93 25.045 1.685 ;
            RECT 25.395 0.44 25.555 1.19 ;
            RECT 17.745 1.475 25.045 1.685 ;
            RECT 17.235 0.44 25.555 0.65 ;
            RECT 10.895 2.28 11.325 2.49 ;
            RECT 11.505 2.28 11.665 3.215 ;
            RECT 13.765 2.28 13.925 3.215 ;
            RECT 16.025 2.28 16.185 3.215 ;
            RECT 18.285 2.28 18.445 3.215 ;
            RECT 11.505 2.28 18.445 2.49 ;
        LAYER Metal2 ;
            RECT 0.86 2.375 1.06 2.795 ;
            RECT 7.58 1.95 7.78 2.67 ;
            RECT 17.18 1.435 17.38 2.245 ;
            RECT 0.38 1.115 0.58 2.795 ;
            RECT 8.06 1.11 8.26 1.83 ;
            RECT 6.62 0.695 6.82 1.825 ;
            RECT 8.54 0.27 8.74 0.99 ;
            RECT 17.66 0.27 17.86 0.99 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.24 1.54 3.085 ;
            RECT 10.94 2.24 11.14 3.085 ;
            RECT 9.98 2.375 10.18 2.795 ;
            RECT 11.9 2.24 12.1 3.505 ;
            RECT 18.14 1.435 18.34 3.505 ;
            RECT 8.54 1.535 8.74 2.665 ;
            RECT 9.02 1.435 9.22 2.795 ;
        LAYER Metal3 ;
            RECT 7.535 2 17.425 2.2 ;
            RECT 0.815 2.42 7.825 2.62 ;
            RECT 0.335 1.16 8.305 1.36 ;
            RECT 6.575 0.74 17.905 0.94 ;
            RECT 9.935 2.42 12.145 2.62 ;
            RECT 11.855 3.26 18.385 3.46 ;
            RECT 8.495 1.58 9.265 1.78 ;
    END
END mcml_inv_x4_r1
END LIBRARY

