VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_buf_x4
    CLASS CORE  ;
    FOREIGN mcml_buf_x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 46.08 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.38 3.215 0.58 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.86 3.215 1.06 4.345 ;
        END
    END A_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.82 3.215 2.02 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.3 3.215 2.5 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 46.08 0.22 ;
                RECT 0 7.34 46.08 7.78 ;
                RECT 0.09 1.865 45.99 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 45.78 0 45.99 2.075 ;
                RECT 0.09 5.485 45.99 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 45.78 5.59 45.99 7.665 ;
                RECT 0.525 0 0.685 0.86 ;
                RECT 3.285 0 3.445 0.86 ;
                RECT 6.045 0 6.205 0.86 ;
                RECT 8.805 0 8.965 0.86 ;
                RECT 11.565 0 11.725 0.86 ;
                RECT 14.325 0 14.485 0.86 ;
                RECT 17.085 0 17.245 0.86 ;
                RECT 19.845 0 20.005 0.86 ;
                RECT 22.605 0 22.765 0.86 ;
                RECT 25.365 0 25.525 0.86 ;
                RECT 28.125 0 28.285 0.86 ;
                RECT 30.885 0 31.045 0.86 ;
                RECT 33.645 0 33.805 0.86 ;
                RECT 36.405 0 36.565 0.86 ;
                RECT 39.165 0 39.325 0.86 ;
                RECT 41.925 0 42.085 0.86 ;
                RECT 44.685 0 44.845 0.86 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 46.08 4 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 1.985 3.78 2.145 4.64 ;
                RECT 3.105 3.78 3.265 4.64 ;
                RECT 3.745 3.78 3.905 4.64 ;
                RECT 4.865 3.78 5.025 4.64 ;
                RECT 5.985 3.78 6.145 4.64 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 46.08 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 46.08 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 1.295 1.475 1.725 1.685 ;
            RECT 1.905 0.6 2.065 1.685 ;
            RECT 4.665 0.6 4.825 1.685 ;
            RECT 7.425 0.6 7.585 1.685 ;
            RECT 10.185 0.6 10.345 1.685 ;
            RECT 12.945 0.6 13.105 1.685 ;
            RECT 15.705 0.6 15.865 1.685 ;
            RECT 18.465 0.6 18.625 1.685 ;
            RECT 21.225 0.6 21.385 1.685 ;
            RECT 23.985 0.6 24.145 1.685 ;
            RECT 26.745 0.6 26.905 1.685 ;
            RECT 29.505 0.6 29.665 1.685 ;
            RECT 32.265 0.6 32.425 1.685 ;
            RECT 35.025 0.6 35.185 1.685 ;
            RECT 37.785 0.6 37.945 1.685 ;
            RECT 40.545 0.6 40.705 1.685 ;
            RECT 43.305 0.6 43.465 1.685 ;
            RECT 1.905 1.475 43.465 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 0.915 6.445 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.705 ;
            RECT 1.935 6.445 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.705 ;
            RECT 2.955 6.445 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.705 ;
            RECT 3.975 6.445 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.705 ;
            RECT 4.995 6.445 5.155 7.12 ;
            RECT 5.505 5.875 5.665 6.705 ;
            RECT 6.015 6.445 6.175 7.12 ;
            RECT 6.525 5.875 6.685 6.705 ;
            RECT 7.035 6.445 7.195 7.12 ;
            RECT 7.545 5.875 7.705 6.705 ;
            RECT 8.055 6.445 8.215 7.12 ;
            RECT 8.565 5.875 8.725 6.705 ;
            RECT 9.075 6.445 9.235 7.12 ;
            RECT 1.425 5.875 8.725 6.085 ;
            RECT 0.915 6.91 9.235 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 2.545 4.38 2.705 5.26 ;
            RECT 1.425 5.05 2.705 5.26 ;
            RECT 9.935 5.875 10.365 6.085 ;
            RECT 10.035 6.445 10.195 7.12 ;
            RECT 10.545 5.875 10.705 6.705 ;
            RECT 11.055 6.445 11.215 7.12 ;
            RECT 11.565 5.875 11.725 6.705 ;
            RECT 12.075 6.445 12.235 7.12 ;
            RECT 12.585 5.875 12.745 6.705 ;
            RECT 13.095 6.445 13.255 7.12 ;
            RECT 13.605 5.875 13.765 6.705 ;
            RECT 14.115 6.445 14.275 7.12 ;
            RECT 14.625 5.875 14.785 6.705 ;
            RECT 15.135 6.445 15.295 7.12 ;
            RECT 15.645 5.875 15.805 6.705 ;
            RECT 16.155 6.445 16.315 7.12 ;
            RECT 16.665 5.875 16.825 6.705 ;
            RECT 17.175 6.445 17.335 7.12 ;
            RECT 17.685 5.875 17.845 6.705 ;
            RECT 18.195 6.445 18.355 7.12 ;
            RECT 10.545 5.875 17.845 6.085 ;
            RECT 10.035 6.91 18.355 7.12 ;
            RECT 3.695 5.05 4.125 5.26 ;
            RECT 4.305 4.38 4.465 5.26 ;
            RECT 5.425 4.38 5.585 5.26 ;
            RECT 4.305 5.05 5.585 5.26 ;
        LAYER Metal2 ;
            RECT 0.86 1.955 1.06 3.215 ;
            RECT 9.98 5.735 10.18 6.865 ;
            RECT 11.9 1.955 12.1 6.865 ;
            RECT 0.38 4.345 0.58 6.025 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 8.54 1.435 8.74 7.285 ;
            RECT 10.46 6.715 10.66 7.44 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 4.58 1.06 5.3 ;
            RECT 3.74 2.795 3.94 5.3 ;
            RECT 2.3 4.345 2.5 6.125 ;
            RECT 4.7 3.215 4.9 5.3 ;
            RECT 10.94 4.475 11.14 6.125 ;
        LAYER Metal3 ;
            RECT 0.815 2 12.145 2.2 ;
            RECT 9.935 6.62 12.145 6.82 ;
            RECT 0.335 5.78 1.105 5.98 ;
            RECT 8.495 7.04 10.705 7.24 ;
            RECT 0.815 4.94 3.985 5.14 ;
            RECT 1.775 3.26 4.945 3.46 ;
            RECT 4.655 4.52 11.185 4.72 ;
    END
END mcml_buf_x4
END LIBRARY

