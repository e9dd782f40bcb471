VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_or3_x2_r1
    CLASS CORE  ;
    FOREIGN mcml_or3_x2_r1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 70.56 BY 3.78 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml_r1 ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.5 2.795 9.7 3.505 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.98 2.795 10.18 3.505 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 25.82 2.795 26.02 3.505 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 26.3 2.795 26.5 3.505 ;
        END
    END B_N
    PIN C_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 43.58 2.795 43.78 3.505 ;
        END
    END C_P
    PIN C_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 44.06 2.795 44.26 3.505 ;
        END
    END C_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 60.86 2.795 61.06 3.505 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 61.82 2.795 62.02 3.505 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 70.56 0.22 ;
                RECT 0.09 1.87 70.47 2.03 ;
                RECT 0.09 0 0.25 2.03 ;
                RECT 70.31 0 70.47 2.03 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
                RECT 4.065 0 4.225 1.18 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 70.56 4 ;
                RECT 26.735 1.475 27.165 1.685 ;
                RECT 0.775 2.97 0.935 3.78 ;
                RECT 3.035 2.97 3.195 3.78 ;
                RECT 5.295 2.97 5.455 3.78 ;
                RECT 6.055 2.97 6.215 3.78 ;
                RECT 8.315 2.97 8.475 3.78 ;
                RECT 10.575 2.97 10.735 3.78 ;
                RECT 51.695 1.475 52.125 1.685 ;
                RECT 60.815 1.475 61.245 1.685 ;
                RECT 26.775 3.215 26.985 3.78 ;
            LAYER Metal2 ;
                RECT 26.78 1.435 26.98 3.505 ;
                RECT 51.74 1.435 51.94 2.245 ;
                RECT 60.86 1.27 61.06 1.99 ;
            LAYER Metal3 ;
                RECT 51.695 1.58 61.105 1.78 ;
                RECT 26.735 2 51.985 2.2 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 70.56 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 70.56 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 0.815 1.475 1.245 1.685 ;
            RECT 1.425 0.58 1.585 1.685 ;
            RECT 3.185 0.58 3.345 1.685 ;
            RECT 1.425 1.475 3.345 1.685 ;
            RECT 4.655 1.475 5.085 1.685 ;
            RECT 13.155 1.475 13.585 1.685 ;
            RECT 4.755 0.44 4.915 1.19 ;
            RECT 5.265 0.93 5.425 1.685 ;
            RECT 5.775 0.44 5.935 1.19 ;
            RECT 6.285 0.93 6.445 1.685 ;
            RECT 6.795 0.44 6.955 1.19 ;
            RECT 7.305 0.93 7.465 1.685 ;
            RECT 7.815 0.44 7.975 1.19 ;
            RECT 8.325 0.93 8.485 1.685 ;
            RECT 8.835 0.44 8.995 1.19 ;
            RECT 9.345 0.93 9.505 1.685 ;
            RECT 9.855 0.44 10.015 1.19 ;
            RECT 10.365 0.93 10.525 1.685 ;
            RECT 10.875 0.44 11.035 1.19 ;
            RECT 11.385 0.93 11.545 1.685 ;
            RECT 11.895 0.44 12.055 1.19 ;
            RECT 12.405 0.93 12.565 1.685 ;
            RECT 12.915 0.44 13.075 1.19 ;
            RECT 5.265 1.475 8.485 1.685 ;
            RECT 9.345 1.475 12.565 1.685 ;
            RECT 4.755 0.44 13.075 0.65 ;
            RECT 13.775 1.475 14.205 1.685 ;
            RECT 26.115 1.475 26.545 1.685 ;
            RECT 13.875 0.44 14.035 1.19 ;
            RECT 14.385 0.93 14.545 1.685 ;
            RECT 14.895 0.44 15.055 1.19 ;
            RECT 15.405 0.93 15.565 1.685 ;
            RECT 15.915 0.44 16.075 1.19 ;
            RECT 16.425 0.93 16.585 1.685 ;
            RECT 16.935 0.44 17.095 1.19 ;
            RECT 17.445 0.93 17.605 1.685 ;
            RECT 17.955 0.44 18.115 1.19 ;
            RECT 18.465 0.93 18.625 1.685 ;
            RECT 18.975 0.44 19.135 1.19 ;
            RECT 19.485 0.93 19.645 1.685 ;
            RECT 19.995 0.44 20.155 1.19 ;
            RECT 20.505 0.93 20.665 1.685 ;
            RECT 21.015 0.44 21.175 1.19 ;
            RECT 21.525 0.93 21.685 1.685 ;
            RECT 22.035 0.44 22.195 1.19 ;
            RECT 22.545 0.93 22.705 1.685 ;
            RECT 23.055 0.44 23.215 1.19 ;
            RECT 23.565 0.93 23.725 1.685 ;
            RECT 24.075 0.44 24.235 1.19 ;
            RECT 24.585 0.93 24.745 1.685 ;
            RECT 25.095 0.44 25.255 1.19 ;
            RECT 25.605 0.93 25.765 1.685 ;
            RECT 26.115 0.44 26.275 1.19 ;
            RECT 14.385 1.475 19.645 1.685 ;
            RECT 20.505 1.475 25.765 1.685 ;
            RECT 13.875 0.44 26.275 0.65 ;
            RECT 26.835 0.44 26.995 1.19 ;
            RECT 27.345 0.93 27.505 1.685 ;
            RECT 27.855 0.44 28.015 1.19 ;
            RECT 28.365 0.93 28.525 1.685 ;
            RECT 28.875 0.44 29.035 1.19 ;
            RECT 29.385 0.93 29.545 1.685 ;
            RECT 29.895 0.44 30.055 1.19 ;
            RECT 30.405 0.93 30.565 1.685 ;
            RECT 30.915 0.44 31.075 1.19 ;
            RECT 31.425 0.93 31.585 1.685 ;
            RECT 31.935 0.44 32.095 1.19 ;
            RECT 32.445 0.93 32.605 1.685 ;
            RECT 32.955 0.44 33.115 1.19 ;
            RECT 27.345 1.475 32.605 1.685 ;
            RECT 26.835 0.44 33.115 0.65 ;
            RECT 33.455 1.475 33.885 1.685 ;
            RECT 33.555 0.44 33.715 1.19 ;
            RECT 34.065 0.93 34.225 1.685 ;
            RECT 34.575 0.44 34.735 1.19 ;
            RECT 35.085 0.93 35.245 1.685 ;
            RECT 35.595 0.44 35.755 1.19 ;
            RECT 36.105 0.93 36.265 1.685 ;
            RECT 36.615 0.44 36.775 1.19 ;
            RECT 37.125 0.93 37.285 1.685 ;
            RECT 37.635 0.44 37.795 1.19 ;
            RECT 38.145 0.93 38.305 1.685 ;
            RECT 38.655 0.44 38.815 1.19 ;
            RECT 39.165 0.93 39.325 1.685 ;
            RECT 39.675 0.44 39.835 1.19 ;
            RECT 40.185 0.93 40.345 1.685 ;
            RECT 40.695 0.44 40.855 1.19 ;
            RECT 41.205 0.93 41.365 1.685 ;
            RECT 41.715 0.44 41.875 1.19 ;
            RECT 34.065 1.475 41.365 1.685 ;
            RECT 33.555 0.44 41.875 0.65 ;
            RECT 1.295 2.28 1.725 2.49 ;
            RECT 1.905 2.28 2.065 3.23 ;
            RECT 4.165 2.28 4.325 3.23 ;
            RECT 1.905 2.28 4.325 2.49 ;
            RECT 42.575 1.475 43.005 1.685 ;
            RECT 42.675 0.44 42.835 1.19 ;
            RECT 43.185 0.93 43.345 1.685 ;
            RECT 43.695 0.44 43.855 1.19 ;
            RECT 44.205 0.93 44.365 1.685 ;
            RECT 44.715 0.44 44.875 1.19 ;
            RECT 45.225 0.93 45.385 1.685 ;
            RECT 45.735 0.44 45.895 1.19 ;
            RECT 46.245 0.93 46.405 1.685 ;
            RECT 46.755 0.44 46.915 1.19 ;
            RECT 47.265 0.93 47.425 1.685 ;
            RECT 47.775 0.44 47.935 1.19 ;
            RECT 48.285 0.93 48.445 1.685 ;
            RECT 48.795 0.44 48.955 1.19 ;
            RECT 49.305 0.93 49.465 1.685 ;
            RECT 49.815 0.44 49.975 1.19 ;
            RECT 50.325 0.93 50.485 1.685 ;
            RECT 50.835 0.44 50.995 1.19 ;
            RECT 43.185 1.475 50.485 1.685 ;
            RECT 42.675 0.44 50.995 0.65 ;
            RECT 6.575 2.28 7.005 2.49 ;
            RECT 7.185 2.28 7.345 3.23 ;
            RECT 9.445 2.28 9.605 3.23 ;
            RECT 7.185 2.28 9.605 2.49 ;
            RECT 51.795 0.44 51.955 1.19 ;
            RECT 52.305 0.93 52.465 1.685 ;
            RECT 52.815 0.44 52.975 1.19 ;
            RECT 53.325 0.93 53.485 1.685 ;
            RECT 53.835 0.44 53.995 1.19 ;
            RECT 54.345 0.93 54.505 1.685 ;
            RECT 54.855 0.44 55.015 1.19 ;
            RECT 55.365 0.93 55.525 1.685 ;
            RECT 55.875 0.44 56.035 1.19 ;
            RECT 56.385 0.93 56.545 1.685 ;
            RECT 56.895 0.44 57.055 1.19 ;
            RECT 57.405 0.93 57.565 1.685 ;
            RECT 57.915 0.44 58.075 1.19 ;
            RECT 58.425 0.93 58.585 1.685 ;
            RECT 58.935 0.44 59.095 1.19 ;
            RECT 59.445 0.93 59.605 1.685 ;
            RECT 59.955 0.44 60.115 1.19 ;
            RECT 52.305 1.475 59.605 1.685 ;
            RECT 51.795 0.44 60.115 0.65 ;
            RECT 60.915 0.44 61.075 1.19 ;
            RECT 61.425 0.93 61.585 1.685 ;
            RECT 61.935 0.44 62.095 1.19 ;
            RECT 62.445 0.93 62.605 1.685 ;
            RECT 62.955 0.44 63.115 1.19 ;
            RECT 63.465 0.93 63.625 1.685 ;
            RECT 63.975 0.44 64.135 1.19 ;
            RECT 64.485 0.93 64.645 1.685 ;
            RECT 64.995 0.44 65.155 1.19 ;
            RECT 65.505 0.93 65.665 1.685 ;
            RECT 66.015 0.44 66.175 1.19 ;
            RECT 66.525 0.93 66.685 1.685 ;
            RECT 67.035 0.44 67.195 1.19 ;
            RECT 67.545 0.93 67.705 1.685 ;
            RECT 68.055 0.44 68.215 1.19 ;
            RECT 68.565 0.93 68.725 1.685 ;
            RECT 69.075 0.44 69.235 1.19 ;
            RECT 61.425 1.475 68.725 1.685 ;
            RECT 60.915 0.44 69.235 0.65 ;
        LAYER Metal2 ;
            RECT 9.98 1.535 10.18 2.795 ;
            RECT 42.62 1.27 42.82 1.99 ;
            RECT 7.1 1.115 7.3 2.245 ;
            RECT 9.5 1.955 9.7 2.795 ;
            RECT 31.1 1.115 31.3 3.505 ;
            RECT 33.5 1.435 33.7 3.505 ;
            RECT 26.3 1.435 26.5 2.795 ;
            RECT 13.82 1.435 14.02 2.245 ;
            RECT 25.82 1.955 26.02 2.795 ;
            RECT 13.34 1.435 13.54 2.665 ;
            RECT 44.06 2.375 44.26 2.795 ;
            RECT 4.7 1.435 4.9 2.245 ;
            RECT 43.58 1.535 43.78 2.795 ;
            RECT 50.78 1.535 50.98 2.665 ;
            RECT 52.7 1.95 52.9 2.67 ;
            RECT 2.78 1.11 2.98 1.83 ;
            RECT 5.18 0.275 5.38 1.405 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.24 1.54 3.085 ;
            RECT 6.62 2.24 6.82 3.085 ;
            RECT 32.06 1.11 32.26 1.83 ;
            RECT 52.22 0.275 52.42 1.405 ;
            RECT 11.9 0.695 12.1 1.825 ;
            RECT 14.3 0.27 14.5 0.99 ;
            RECT 25.34 1.435 25.54 2.665 ;
            RECT 33.98 0.275 34.18 2.665 ;
            RECT 43.1 0.275 43.3 2.665 ;
            RECT 8.06 1.11 8.26 1.83 ;
            RECT 27.26 0.275 27.46 1.405 ;
            RECT 19.1 0.695 19.3 1.825 ;
            RECT 61.34 0.27 61.54 0.99 ;
            RECT 3.74 0.695 3.94 2.665 ;
            RECT 18.14 0.695 18.34 1.825 ;
            RECT 34.46 1.27 34.66 1.99 ;
            RECT 58.94 1.11 59.14 1.83 ;
            RECT 61.82 1.115 62.02 2.795 ;
            RECT 62.3 0.69 62.5 1.41 ;
            RECT 8.54 2.24 8.74 3.505 ;
            RECT 49.82 1.435 50.02 3.505 ;
            RECT 59.9 2.375 60.1 3.505 ;
            RECT 60.86 2.375 61.06 2.795 ;
        LAYER Metal3 ;
            RECT 9.935 1.58 17.425 1.78 ;
            RECT 42.36 1.58 43.08 1.78 ;
            RECT 6.84 1.16 7.56 1.36 ;
            RECT 30.84 1.16 31.56 1.36 ;
            RECT 7.055 2 9.745 2.2 ;
            RECT 31.055 3.26 33.745 3.46 ;
            RECT 13.775 2 26.065 2.2 ;
            RECT 13.08 2.42 13.8 2.62 ;
            RECT 43.8 2.42 44.52 2.62 ;
            RECT 43.535 1.58 51.025 1.78 ;
            RECT 4.44 2 5.16 2.2 ;
            RECT 52.44 2 53.16 2.2 ;
            RECT 50.735 2.42 52.945 2.62 ;
            RECT 2.735 1.16 5.425 1.36 ;
            RECT 32.015 1.16 52.465 1.36 ;
            RECT 11.855 0.74 14.545 0.94 ;
            RECT 25.295 2.42 43.345 2.62 ;
            RECT 8.015 1.16 27.505 1.36 ;
            RECT 19.055 0.74 61.585 0.94 ;
            RECT 3.48 0.74 4.2 0.94 ;
            RECT 17.88 0.74 18.6 0.94 ;
            RECT 62.04 0.74 62.76 0.94 ;
            RECT 58.895 1.16 62.545 1.36 ;
            RECT 18.095 1.58 34.705 1.78 ;
            RECT 59.855 2.42 61.105 2.62 ;
            RECT 8.28 3.26 9 3.46 ;
            RECT 44.975 3.26 60.145 3.46 ;
        LAYER Metal4 ;
            RECT 17.135 1.58 42.865 1.78 ;
            RECT 7.055 1.16 31.345 1.36 ;
            RECT 13.295 2.42 44.305 2.62 ;
            RECT 4.655 2 52.945 2.2 ;
            RECT 3.695 0.74 62.545 0.94 ;
            RECT 8.495 3.26 45.265 3.46 ;
    END
END mcml_or3_x2_r1
END LIBRARY

