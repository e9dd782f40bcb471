VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_inv_x4
    CLASS CORE  ;
    FOREIGN mcml_inv_x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 21.6 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.18 3.215 5.38 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.66 3.215 5.86 4.345 ;
        END
    END A_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.5 3.215 9.7 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.98 3.215 10.18 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 21.6 0.22 ;
                RECT 0 7.34 21.6 7.78 ;
                RECT 0.09 1.865 21.51 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 21.3 0 21.51 2.075 ;
                RECT 0.09 5.485 21.51 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 21.3 5.59 21.51 7.665 ;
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
                RECT 0 3.56 21.6 4 ;
                RECT 0.775 3.78 0.935 4.605 ;
                RECT 3.035 3.78 3.195 4.605 ;
                RECT 5.295 3.78 5.455 4.605 ;
                RECT 7.555 3.78 7.715 4.605 ;
                RECT 9.815 3.78 9.975 4.605 ;
                RECT 10.375 3.78 10.535 4.605 ;
                RECT 12.635 3.78 12.795 4.605 ;
                RECT 14.895 3.78 15.055 4.605 ;
                RECT 17.155 3.78 17.315 4.605 ;
                RECT 19.415 3.78 19.575 4.605 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 21.6 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 21.6 3.04 ;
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
            RECT 0.915 6.37 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.63 ;
            RECT 1.935 6.37 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.63 ;
            RECT 2.955 6.37 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.63 ;
            RECT 3.975 6.37 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.63 ;
            RECT 4.995 6.37 5.155 7.12 ;
            RECT 5.505 5.875 5.665 6.63 ;
            RECT 6.015 6.37 6.175 7.12 ;
            RECT 6.525 5.875 6.685 6.63 ;
            RECT 7.035 6.37 7.195 7.12 ;
            RECT 7.545 5.875 7.705 6.63 ;
            RECT 8.055 6.37 8.215 7.12 ;
            RECT 8.565 5.875 8.725 6.63 ;
            RECT 9.075 6.37 9.235 7.12 ;
            RECT 1.425 5.875 8.725 6.085 ;
            RECT 0.915 6.91 9.235 7.12 ;
            RECT 1.295 5.05 1.725 5.26 ;
            RECT 1.905 4.345 2.065 5.26 ;
            RECT 4.165 4.345 4.325 5.26 ;
            RECT 6.425 4.345 6.585 5.26 ;
            RECT 8.685 4.345 8.845 5.26 ;
            RECT 1.905 5.05 8.845 5.26 ;
            RECT 9.935 5.875 10.365 6.085 ;
            RECT 10.035 6.37 10.195 7.12 ;
            RECT 10.545 5.875 10.705 6.63 ;
            RECT 11.055 6.37 11.215 7.12 ;
            RECT 11.565 5.875 11.725 6.63 ;
            RECT 12.075 6.37 12.235 7.12 ;
            RECT 12.585 5.875 12.745 6.63 ;
            RECT 13.095 6.37 13.255 7.12 ;
            RECT 13.605 5.875 13.765 6.63 ;
            RECT 14.115 6.37 14.275 7.12 ;
            RECT 14.625 5.875 14.785 6.63 ;
            RECT 15.135 6.37 15.295 7.12 ;
            RECT 15.645 5.875 15.805 6.63 ;
            RECT 16.155 6.37 16.315 7.12 ;
            RECT 16.665 5.875 16.825 6.63 ;
            RECT 17.175 6.37 17.335 7.12 ;
            RECT 17.685 5.875 17.845 6.63 ;
            RECT 18.195 6.37 18.355 7.12 ;
            RECT 10.545 5.875 17.845 6.085 ;
            RECT 10.035 6.91 18.355 7.12 ;
            RECT 10.895 5.05 11.325 5.26 ;
            RECT 11.505 4.345 11.665 5.26 ;
            RECT 13.765 4.345 13.925 5.26 ;
            RECT 16.025 4.345 16.185 5.26 ;
            RECT 18.285 4.345 18.445 5.26 ;
            RECT 11.505 5.05 18.445 5.26 ;
        LAYER Metal2 ;
            RECT 5.66 1.955 5.86 3.215 ;
            RECT 9.98 5.735 10.18 6.865 ;
            RECT 12.86 1.955 13.06 6.865 ;
            RECT 0.86 3.215 1.06 6.125 ;
            RECT 4.7 3.215 4.9 4.345 ;
            RECT 1.82 1.435 2.02 7.285 ;
            RECT 10.46 6.715 10.66 7.44 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.795 1.54 5.3 ;
            RECT 10.94 2.795 11.14 5.3 ;
            RECT 11.9 4.055 12.1 6.125 ;
            RECT 8.06 5.57 8.26 6.29 ;
            RECT 8.54 3.215 8.74 6.025 ;
        LAYER Metal3 ;
            RECT 5.615 2 13.105 2.2 ;
            RECT 9.935 6.62 13.105 6.82 ;
            RECT 0.815 3.26 4.945 3.46 ;
            RECT 4.655 4.1 5.425 4.3 ;
            RECT 1.775 7.04 10.705 7.24 ;
            RECT 9.935 4.1 12.145 4.3 ;
            RECT 8.495 3.26 9.745 3.46 ;
            RECT 8.015 5.78 8.785 5.98 ;
    END
END mcml_inv_x4
END LIBRARY

