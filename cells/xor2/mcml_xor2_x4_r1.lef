VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_xor2_x4_r1
    CLASS CORE  ;
    FOREIGN mcml_xor2_x4_r1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 61.92 BY 3.78 ;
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
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.02 2.795 9.22 3.505 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.5 2.795 9.7 3.505 ;
        END
    END B_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 10.46 2.795 10.66 3.505 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 11.42 2.795 11.62 3.505 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 61.92 0.22 ;
                RECT 0.09 1.87 61.83 2.03 ;
                RECT 0.09 0 0.25 2.03 ;
                RECT 61.67 0 61.83 2.03 ;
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
                RECT 0 3.56 61.92 4 ;
                RECT 0.775 2.965 0.935 3.78 ;
                RECT 3.035 2.965 3.195 3.78 ;
                RECT 5.295 2.965 5.455 3.78 ;
                RECT 7.555 2.965 7.715 3.78 ;
                RECT 9.815 2.965 9.975 3.78 ;
                RECT 10.375 2.965 10.535 3.78 ;
                RECT 12.635 2.965 12.795 3.78 ;
                RECT 14.895 2.965 15.055 3.78 ;
                RECT 17.155 2.965 17.315 3.78 ;
                RECT 19.415 2.965 19.575 3.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 61.92 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 61.92 3.04 ;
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
            RECT 24.675 1.475 25.105 1.685 ;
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
            RECT 16.785 0.93 16.945 1.685 ;
            RECT 17.295 0.44 17.455 1.19 ;
            RECT 17.805 0.93 17.965 1.685 ;
            RECT 18.315 0.44 18.475 1.19 ;
            RECT 18.825 0.93 18.985 1.685 ;
            RECT 19.335 0.44 19.495 1.19 ;
            RECT 19.845 0.93 20.005 1.685 ;
            RECT 20.355 0.44 20.515 1.19 ;
            RECT 20.865 0.93 21.025 1.685 ;
            RECT 21.375 0.44 21.535 1.19 ;
            RECT 21.885 0.93 22.045 1.685 ;
            RECT 22.395 0.44 22.555 1.19 ;
            RECT 22.905 0.93 23.065 1.685 ;
            RECT 23.415 0.44 23.575 1.19 ;
            RECT 23.925 0.93 24.085 1.685 ;
            RECT 24.435 0.44 24.595 1.19 ;
            RECT 8.625 1.475 15.925 1.685 ;
            RECT 16.785 1.475 24.085 1.685 ;
            RECT 8.115 0.44 24.595 0.65 ;
            RECT 25.295 1.475 25.725 1.685 ;
            RECT 25.395 0.44 25.555 1.19 ;
            RECT 25.905 0.93 26.065 1.685 ;
            RECT 26.415 0.44 26.575 1.19 ;
            RECT 26.925 0.93 27.085 1.685 ;
            RECT 27.435 0.44 27.595 1.19 ;
            RECT 27.945 0.93 28.105 1.685 ;
            RECT 28.455 0.44 28.615 1.19 ;
            RECT 28.965 0.93 29.125 1.685 ;
            RECT 29.475 0.44 29.635 1.19 ;
            RECT 29.985 0.93 30.145 1.685 ;
            RECT 30.495 0.44 30.655 1.19 ;
            RECT 31.005 0.93 31.165 1.685 ;
            RECT 31.515 0.44 31.675 1.19 ;
            RECT 32.025 0.93 32.185 1.685 ;
            RECT 32.535 0.44 32.695 1.19 ;
            RECT 33.045 0.93 33.205 1.685 ;
            RECT 33.555 0.44 33.715 1.19 ;
            RECT 25.905 1.475 33.205 1.685 ;
            RECT 25.395 0.44 33.715 0.65 ;
            RECT 1.295 2.28 1.725 2.49 ;
            RECT 1.905 2.28 2.065 3.225 ;
            RECT 4.165 2.28 4.325 3.225 ;
            RECT 6.425 2.28 6.585 3.225 ;
            RECT 8.685 2.28 8.845 3.225 ;
            RECT 1.905 2.28 8.845 2.49 ;
            RECT 34.415 1.475 34.845 1.685 ;
            RECT 34.515 0.44 34.675 1.19 ;
            RECT 35.025 0.93 35.185 1.685 ;
            RECT 35.535 0.44 35.695 1.19 ;
            RECT 36.045 0.93 36.205 1.685 ;
            RECT 36.555 0.44 36.715 1.19 ;
            RECT 37.065 0.93 37.225 1.685 ;
            RECT 37.575 0.44 37.735 1.19 ;
            RECT 38.085 0.93 38.245 1.685 ;
            RECT 38.595 0.44 38.755 1.19 ;
            RECT 39.105 0.93 39.265 1.685 ;
            RECT 39.615 0.44 39.775 1.19 ;
            RECT 40.125 0.93 40.285 1.685 ;
            RECT 40.635 0.44 40.795 1.19 ;
            RECT 41.145 0.93 41.305 1.685 ;
            RECT 41.655 0.44 41.815 1.19 ;
            RECT 42.165 0.93 42.325 1.685 ;
            RECT 42.675 0.44 42.835 1.19 ;
            RECT 35.025 1.475 42.325 1.685 ;
            RECT 34.515 0.44 42.835 0.65 ;
            RECT 10.895 2.28 11.325 2.49 ;
            RECT 11.505 2.28 11.665 3.225 ;
            RECT 13.765 2.28 13.925 3.225 ;
            RECT 16.025 2.28 16.185 3.225 ;
            RECT 18.285 2.28 18.445 3.225 ;
            RECT 11.505 2.28 18.445 2.49 ;
            RECT 43.535 1.475 43.965 1.685 ;
            RECT 60.195 1.475 60.625 1.685 ;
            RECT 43.635 0.44 43.795 1.19 ;
            RECT 44.145 0.93 44.305 1.685 ;
            RECT 44.655 0.44 44.815 1.19 ;
            RECT 45.165 0.93 45.325 1.685 ;
            RECT 45.675 0.44 45.835 1.19 ;
            RECT 46.185 0.93 46.345 1.685 ;
            RECT 46.695 0.44 46.855 1.19 ;
            RECT 47.205 0.93 47.365 1.685 ;
            RECT 47.715 0.44 47.875 1.19 ;
            RECT 48.225 0.93 48.385 1.685 ;
            RECT 48.735 0.44 48.895 1.19 ;
            RECT 49.245 0.93 49.405 1.685 ;
            RECT 49.755 0.44 49.915 1.19 ;
            RECT 50.265 0.93 50.425 1.685 ;
            RECT 50.775 0.44 50.935 1.19 ;
            RECT 51.285 0.93 51.445 1.685 ;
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
            RECT 44.145 1.475 51.445 1.685 ;
            RECT 52.305 1.475 59.605 1.685 ;
            RECT 43.635 0.44 60.115 0.65 ;
        LAYER Metal2 ;
            RECT 0.86 2.375 1.06 2.795 ;
            RECT 7.58 1.535 7.78 2.665 ;
            RECT 34.46 1.11 34.66 1.83 ;
            RECT 60.38 1.11 60.58 1.83 ;
            RECT 0.38 1.955 0.58 2.795 ;
            RECT 25.34 1.435 25.54 2.245 ;
            RECT 43.58 1.435 43.78 2.245 ;
            RECT 9.5 2.375 9.7 2.795 ;
            RECT 24.86 1.435 25.06 2.665 ;
            RECT 8.06 1.435 8.26 2.245 ;
            RECT 9.02 1.955 9.22 2.795 ;
            RECT 6.62 0.695 6.82 1.825 ;
            RECT 9.02 0.27 9.22 0.99 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.24 1.54 3.085 ;
            RECT 10.94 2.24 11.14 3.085 ;
            RECT 23.42 1.435 23.62 3.505 ;
            RECT 44.06 0.275 44.26 3.505 ;
            RECT 15.26 1.11 15.46 1.83 ;
            RECT 25.82 0.275 26.02 2.665 ;
            RECT 34.94 0.275 35.14 2.665 ;
            RECT 11.42 1.955 11.62 2.795 ;
            RECT 11.9 1.95 12.1 2.67 ;
            RECT 24.38 1.955 24.58 3.505 ;
            RECT 35.42 1.435 35.62 3.505 ;
            RECT 44.54 1.27 44.74 1.99 ;
            RECT 8.54 1.115 8.74 2.665 ;
            RECT 10.46 0.695 10.66 2.795 ;
            RECT 26.3 0.695 26.5 1.825 ;
            RECT 45.5 0.695 45.7 3.505 ;
            RECT 52.7 1.435 52.9 3.505 ;
        LAYER Metal3 ;
            RECT 34.415 1.16 60.625 1.36 ;
            RECT 7.535 1.58 34.705 1.78 ;
            RECT 0.815 2.42 7.825 2.62 ;
            RECT 0.335 2 7.345 2.2 ;
            RECT 25.295 2 43.825 2.2 ;
            RECT 9.455 2.42 25.105 2.62 ;
            RECT 8.015 2 9.265 2.2 ;
            RECT 6.575 0.74 9.265 0.94 ;
            RECT 23.16 3.26 23.88 3.46 ;
            RECT 43.8 3.26 44.52 3.46 ;
            RECT 15.215 1.16 26.065 1.36 ;
            RECT 25.775 2.42 35.185 2.62 ;
            RECT 35.375 1.58 44.785 1.78 ;
            RECT 11.375 2 24.625 2.2 ;
            RECT 24.335 3.26 35.665 3.46 ;
            RECT 10.415 0.74 45.745 0.94 ;
            RECT 8.495 1.16 10.705 1.36 ;
            RECT 45.455 3.26 52.945 3.46 ;
        LAYER Metal4 ;
            RECT 7.055 2 25.585 2.2 ;
            RECT 23.375 3.26 44.305 3.46 ;
    END
END mcml_xor2_x4_r1
END LIBRARY

