VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_and3_x1
    CLASS CORE  ;
    FOREIGN mcml_and3_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 44.64 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 25.82 3.215 26.02 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 26.3 3.215 26.5 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 27.26 3.215 27.46 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 27.74 3.215 27.94 4.345 ;
        END
    END B_N
    PIN C_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 28.7 3.215 28.9 4.345 ;
        END
    END C_P
    PIN C_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 29.18 3.215 29.38 4.345 ;
        END
    END C_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 31.1 3.215 31.3 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 31.58 3.215 31.78 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 44.64 0.22 ;
                RECT 0 7.34 44.64 7.78 ;
                RECT 0.09 1.865 44.55 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 44.34 0 44.55 2.075 ;
                RECT 0.09 5.485 44.55 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 44.34 5.59 44.55 7.665 ;
                RECT 0.525 0 0.685 0.86 ;
                RECT 3.285 0 3.445 0.86 ;
                RECT 6.045 0 6.205 0.86 ;
                RECT 8.805 0 8.965 0.86 ;
                RECT 11.565 0 11.725 0.86 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 44.64 4 ;
                RECT 13.775 5.875 14.205 6.085 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 2.305 3.78 2.465 4.64 ;
                RECT 29.615 1.475 30.045 1.685 ;
                RECT 36.335 1.475 36.765 1.685 ;
            LAYER Metal2 ;
                RECT 13.82 2.375 14.02 6.125 ;
                RECT 29.66 1.435 29.86 2.665 ;
                RECT 36.38 1.435 36.58 2.665 ;
            LAYER Metal3 ;
                RECT 13.775 2.42 36.625 2.62 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 44.64 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 44.64 3.04 ;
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
            RECT 13.155 5.875 13.585 6.085 ;
            RECT 0.915 6.44 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.7 ;
            RECT 1.935 6.44 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.7 ;
            RECT 2.955 6.44 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.7 ;
            RECT 3.975 6.44 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.7 ;
            RECT 4.995 6.44 5.155 7.12 ;
            RECT 5.505 5.875 5.665 6.7 ;
            RECT 6.015 6.44 6.175 7.12 ;
            RECT 6.525 5.875 6.685 6.7 ;
            RECT 7.035 6.44 7.195 7.12 ;
            RECT 7.545 5.875 7.705 6.7 ;
            RECT 8.055 6.44 8.215 7.12 ;
            RECT 8.565 5.875 8.725 6.7 ;
            RECT 9.075 6.44 9.235 7.12 ;
            RECT 9.585 5.875 9.745 6.7 ;
            RECT 10.095 6.44 10.255 7.12 ;
            RECT 10.605 5.875 10.765 6.7 ;
            RECT 11.115 6.44 11.275 7.12 ;
            RECT 11.625 5.875 11.785 6.7 ;
            RECT 12.135 6.44 12.295 7.12 ;
            RECT 12.645 5.875 12.805 6.7 ;
            RECT 13.155 6.44 13.315 7.12 ;
            RECT 1.425 5.875 6.685 6.085 ;
            RECT 7.545 5.875 12.805 6.085 ;
            RECT 0.915 6.91 13.315 7.12 ;
            RECT 12.335 1.475 12.765 1.685 ;
            RECT 28.995 1.475 29.425 1.685 ;
            RECT 12.435 0.44 12.595 1.175 ;
            RECT 12.945 0.915 13.105 1.685 ;
            RECT 13.455 0.44 13.615 1.175 ;
            RECT 13.965 0.915 14.125 1.685 ;
            RECT 14.475 0.44 14.635 1.175 ;
            RECT 14.985 0.915 15.145 1.685 ;
            RECT 15.495 0.44 15.655 1.175 ;
            RECT 16.005 0.915 16.165 1.685 ;
            RECT 16.515 0.44 16.675 1.175 ;
            RECT 17.025 0.915 17.185 1.685 ;
            RECT 17.535 0.44 17.695 1.175 ;
            RECT 18.045 0.915 18.205 1.685 ;
            RECT 18.555 0.44 18.715 1.175 ;
            RECT 19.065 0.915 19.225 1.685 ;
            RECT 19.575 0.44 19.735 1.175 ;
            RECT 20.085 0.915 20.245 1.685 ;
            RECT 20.595 0.44 20.755 1.175 ;
            RECT 21.105 0.915 21.265 1.685 ;
            RECT 21.615 0.44 21.775 1.175 ;
            RECT 22.125 0.915 22.285 1.685 ;
            RECT 22.635 0.44 22.795 1.175 ;
            RECT 23.145 0.915 23.305 1.685 ;
            RECT 23.655 0.44 23.815 1.175 ;
            RECT 24.165 0.915 24.325 1.685 ;
            RECT 24.675 0.44 24.835 1.175 ;
            RECT 25.185 0.915 25.345 1.685 ;
            RECT 25.695 0.44 25.855 1.175 ;
            RECT 26.205 0.915 26.365 1.685 ;
            RECT 26.715 0.44 26.875 1.175 ;
            RECT 27.225 0.915 27.385 1.685 ;
            RECT 27.735 0.44 27.895 1.175 ;
            RECT 28.245 0.915 28.405 1.685 ;
            RECT 28.755 0.44 28.915 1.175 ;
            RECT 12.945 1.475 20.245 1.685 ;
            RECT 21.105 1.475 28.405 1.685 ;
            RECT 12.435 0.44 28.915 0.65 ;
            RECT 13.875 6.385 14.035 7.12 ;
            RECT 14.385 5.875 14.545 6.645 ;
            RECT 14.895 6.385 15.055 7.12 ;
            RECT 15.405 5.875 15.565 6.645 ;
            RECT 15.915 6.385 16.075 7.12 ;
            RECT 16.425 5.875 16.585 6.645 ;
            RECT 16.935 6.385 17.095 7.12 ;
            RECT 17.445 5.875 17.605 6.645 ;
            RECT 17.955 6.385 18.115 7.12 ;
            RECT 18.465 5.875 18.625 6.645 ;
            RECT 18.975 6.385 19.135 7.12 ;
            RECT 19.485 5.875 19.645 6.645 ;
            RECT 19.995 6.385 20.155 7.12 ;
            RECT 20.505 5.875 20.665 6.645 ;
            RECT 21.015 6.385 21.175 7.12 ;
            RECT 21.525 5.875 21.685 6.645 ;
            RECT 22.035 6.385 22.195 7.12 ;
            RECT 14.385 5.875 21.685 6.085 ;
            RECT 13.875 6.91 22.195 7.12 ;
            RECT 22.895 5.875 23.325 6.085 ;
            RECT 22.995 6.42 23.155 7.12 ;
            RECT 23.505 5.875 23.665 6.68 ;
            RECT 24.015 6.42 24.175 7.12 ;
            RECT 24.525 5.875 24.685 6.68 ;
            RECT 25.035 6.42 25.195 7.12 ;
            RECT 25.545 5.875 25.705 6.68 ;
            RECT 26.055 6.42 26.215 7.12 ;
            RECT 26.565 5.875 26.725 6.68 ;
            RECT 27.075 6.42 27.235 7.12 ;
            RECT 27.585 5.875 27.745 6.68 ;
            RECT 28.095 6.42 28.255 7.12 ;
            RECT 28.605 5.875 28.765 6.68 ;
            RECT 29.115 6.42 29.275 7.12 ;
            RECT 23.505 5.875 28.765 6.085 ;
            RECT 22.995 6.91 29.275 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 29.615 5.875 30.045 6.085 ;
            RECT 29.715 6.42 29.875 7.12 ;
            RECT 30.225 5.875 30.385 6.68 ;
            RECT 30.735 6.42 30.895 7.12 ;
            RECT 31.245 5.875 31.405 6.68 ;
            RECT 31.755 6.42 31.915 7.12 ;
            RECT 32.265 5.875 32.425 6.68 ;
            RECT 32.775 6.42 32.935 7.12 ;
            RECT 33.285 5.875 33.445 6.68 ;
            RECT 33.795 6.42 33.955 7.12 ;
            RECT 34.305 5.875 34.465 6.68 ;
            RECT 34.815 6.42 34.975 7.12 ;
            RECT 35.325 5.875 35.485 6.68 ;
            RECT 35.835 6.42 35.995 7.12 ;
            RECT 30.225 5.875 35.485 6.085 ;
            RECT 29.715 6.91 35.995 7.12 ;
            RECT 2.255 5.05 2.685 5.26 ;
            RECT 2.865 4.38 3.025 5.26 ;
            RECT 2.865 5.05 3.505 5.26 ;
            RECT 29.715 0.44 29.875 1.14 ;
            RECT 30.225 0.88 30.385 1.685 ;
            RECT 30.735 0.44 30.895 1.14 ;
            RECT 31.245 0.88 31.405 1.685 ;
            RECT 31.755 0.44 31.915 1.14 ;
            RECT 32.265 0.88 32.425 1.685 ;
            RECT 32.775 0.44 32.935 1.14 ;
            RECT 33.285 0.88 33.445 1.685 ;
            RECT 33.795 0.44 33.955 1.14 ;
            RECT 34.305 0.88 34.465 1.685 ;
            RECT 34.815 0.44 34.975 1.14 ;
            RECT 35.325 0.88 35.485 1.685 ;
            RECT 35.835 0.44 35.995 1.14 ;
            RECT 30.225 1.475 35.485 1.685 ;
            RECT 29.715 0.44 35.995 0.65 ;
            RECT 36.435 0.44 36.595 1.14 ;
            RECT 36.945 0.88 37.105 1.685 ;
            RECT 37.455 0.44 37.615 1.14 ;
            RECT 37.965 0.88 38.125 1.685 ;
            RECT 38.475 0.44 38.635 1.14 ;
            RECT 38.985 0.88 39.145 1.685 ;
            RECT 39.495 0.44 39.655 1.14 ;
            RECT 40.005 0.88 40.165 1.685 ;
            RECT 40.515 0.44 40.675 1.14 ;
            RECT 41.025 0.88 41.185 1.685 ;
            RECT 41.535 0.44 41.695 1.14 ;
            RECT 42.045 0.88 42.205 1.685 ;
            RECT 42.555 0.44 42.715 1.14 ;
            RECT 36.945 1.475 42.205 1.685 ;
            RECT 36.435 0.44 42.715 0.65 ;
        LAYER Metal2 ;
            RECT 29.66 3.215 29.86 6.125 ;
            RECT 22.94 4.055 23.14 6.125 ;
            RECT 27.74 1.535 27.94 3.215 ;
            RECT 29.18 1.27 29.38 1.99 ;
            RECT 12.38 1.435 12.58 3.925 ;
            RECT 26.78 3.63 26.98 4.35 ;
            RECT 13.34 5.57 13.54 6.29 ;
            RECT 29.18 4.345 29.38 6.025 ;
            RECT 0.38 1.115 0.58 6.025 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 28.7 1.115 28.9 3.215 ;
            RECT 2.78 1.435 2.98 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 2.3 2.795 2.5 5.3 ;
            RECT 21.02 5.315 21.22 6.125 ;
            RECT 30.14 0.275 30.34 5.605 ;
            RECT 6.14 2.375 6.34 6.125 ;
            RECT 12.86 0.275 13.06 2.665 ;
            RECT 19.58 1.435 19.78 5.185 ;
            RECT 28.7 4.895 28.9 7.285 ;
            RECT 30.14 6.715 30.34 7.44 ;
            RECT 12.38 5.735 12.58 6.865 ;
            RECT 14.3 6.57 14.5 7.29 ;
            RECT 27.26 0.695 27.46 1.825 ;
            RECT 36.86 0.27 37.06 0.99 ;
            RECT 1.82 4.895 2.02 6.445 ;
            RECT 28.22 4.055 28.42 6.445 ;
            RECT 3.26 1.955 3.46 5.3 ;
            RECT 31.1 1.435 31.3 3.215 ;
            RECT 32.54 1.535 32.74 6.125 ;
            RECT 37.34 1.27 37.54 1.99 ;
        LAYER Metal3 ;
            RECT 26.255 3.26 29.905 3.46 ;
            RECT 22.895 4.1 26.065 4.3 ;
            RECT 27.695 1.58 29.425 1.78 ;
            RECT 12.335 3.68 27.025 3.88 ;
            RECT 26.735 4.1 27.505 4.3 ;
            RECT 13.295 5.78 29.425 5.98 ;
            RECT 0.335 1.16 28.945 1.36 ;
            RECT 0.335 5.78 1.105 5.98 ;
            RECT 20.975 5.36 30.385 5.56 ;
            RECT 6.095 2.42 13.105 2.62 ;
            RECT 19.535 4.94 28.945 5.14 ;
            RECT 28.655 7.04 30.385 7.24 ;
            RECT 12.335 6.62 14.545 6.82 ;
            RECT 27.215 0.74 37.105 0.94 ;
            RECT 28.175 4.1 31.825 4.3 ;
            RECT 1.775 6.2 28.465 6.4 ;
            RECT 31.055 1.58 37.585 1.78 ;
            RECT 3.215 2 31.345 2.2 ;
    END
END mcml_and3_x1
END LIBRARY

