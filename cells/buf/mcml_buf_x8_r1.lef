VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_buf_x8_r1
    CLASS CORE  ;
    FOREIGN mcml_buf_x8_r1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 50.4 BY 3.78 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml_r1 ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 36.38 2.795 36.58 3.505 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 36.86 2.795 37.06 3.505 ;
        END
    END A_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 37.82 2.795 38.02 3.505 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 38.78 2.795 38.98 3.505 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 50.4 0.22 ;
                RECT 0.09 1.87 50.31 2.03 ;
                RECT 0.09 0 0.25 2.03 ;
                RECT 50.15 0 50.31 2.03 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
                RECT 4.065 0 4.225 1.18 ;
                RECT 5.825 0 5.985 1.18 ;
                RECT 7.585 0 7.745 1.18 ;
                RECT 9.345 0 9.505 1.18 ;
                RECT 11.105 0 11.265 1.18 ;
                RECT 12.865 0 13.025 1.18 ;
                RECT 14.625 0 14.785 1.18 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 50.4 4 ;
                RECT 0.775 2.955 0.935 3.78 ;
                RECT 3.035 2.955 3.195 3.78 ;
                RECT 5.295 2.955 5.455 3.78 ;
                RECT 7.555 2.955 7.715 3.78 ;
                RECT 9.815 2.955 9.975 3.78 ;
                RECT 12.075 2.955 12.235 3.78 ;
                RECT 14.335 2.955 14.495 3.78 ;
                RECT 16.595 2.955 16.755 3.78 ;
                RECT 18.855 2.955 19.015 3.78 ;
                RECT 19.495 2.955 19.655 3.78 ;
                RECT 21.755 2.955 21.915 3.78 ;
                RECT 24.015 2.955 24.175 3.78 ;
                RECT 26.275 2.955 26.435 3.78 ;
                RECT 28.535 2.955 28.695 3.78 ;
                RECT 30.795 2.955 30.955 3.78 ;
                RECT 33.055 2.955 33.215 3.78 ;
                RECT 35.315 2.955 35.475 3.78 ;
                RECT 37.575 2.955 37.735 3.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 50.4 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 50.4 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 0.815 1.475 1.245 1.685 ;
            RECT 1.425 0.58 1.585 1.685 ;
            RECT 3.185 0.58 3.345 1.685 ;
            RECT 4.945 0.58 5.105 1.685 ;
            RECT 6.705 0.58 6.865 1.685 ;
            RECT 8.465 0.58 8.625 1.685 ;
            RECT 10.225 0.58 10.385 1.685 ;
            RECT 11.985 0.58 12.145 1.685 ;
            RECT 13.745 0.58 13.905 1.685 ;
            RECT 1.425 1.475 13.905 1.685 ;
            RECT 15.215 1.475 15.645 1.685 ;
            RECT 15.315 0.44 15.475 1.19 ;
            RECT 15.825 0.93 15.985 1.685 ;
            RECT 16.335 0.44 16.495 1.19 ;
            RECT 16.845 0.93 17.005 1.685 ;
            RECT 17.355 0.44 17.515 1.19 ;
            RECT 17.865 0.93 18.025 1.685 ;
            RECT 18.375 0.44 18.535 1.19 ;
            RECT 18.885 0.93 19.045 1.685 ;
            RECT 19.395 0.44 19.555 1.19 ;
            RECT 19.905 0.93 20.065 1.685 ;
            RECT 20.415 0.44 20.575 1.19 ;
            RECT 20.925 0.93 21.085 1.685 ;
            RECT 21.435 0.44 21.595 1.19 ;
            RECT 21.945 0.93 22.105 1.685 ;
            RECT 22.455 0.44 22.615 1.19 ;
            RECT 22.965 0.93 23.125 1.685 ;
            RECT 23.475 0.44 23.635 1.19 ;
            RECT 23.985 0.93 24.145 1.685 ;
            RECT 24.495 0.44 24.655 1.19 ;
            RECT 25.005 0.93 25.165 1.685 ;
            RECT 25.515 0.44 25.675 1.19 ;
            RECT 26.025 0.93 26.185 1.685 ;
            RECT 26.535 0.44 26.695 1.19 ;
            RECT 27.045 0.93 27.205 1.685 ;
            RECT 27.555 0.44 27.715 1.19 ;
            RECT 28.065 0.93 28.225 1.685 ;
            RECT 28.575 0.44 28.735 1.19 ;
            RECT 29.085 0.93 29.245 1.685 ;
            RECT 29.595 0.44 29.755 1.19 ;
            RECT 30.105 0.93 30.265 1.685 ;
            RECT 30.615 0.44 30.775 1.19 ;
            RECT 31.125 0.93 31.285 1.685 ;
            RECT 31.635 0.44 31.795 1.19 ;
            RECT 15.825 1.475 31.285 1.685 ;
            RECT 15.315 0.44 31.795 0.65 ;
            RECT 1.295 2.28 1.725 2.49 ;
            RECT 1.905 2.28 2.065 3.215 ;
            RECT 4.165 2.28 4.325 3.215 ;
            RECT 6.425 2.28 6.585 3.215 ;
            RECT 8.685 2.28 8.845 3.215 ;
            RECT 10.945 2.28 11.105 3.215 ;
            RECT 13.205 2.28 13.365 3.215 ;
            RECT 15.465 2.28 15.625 3.215 ;
            RECT 17.725 2.28 17.885 3.215 ;
            RECT 1.905 2.28 17.885 2.49 ;
            RECT 32.495 1.475 32.925 1.685 ;
            RECT 32.595 0.44 32.755 1.19 ;
            RECT 33.105 0.93 33.265 1.685 ;
            RECT 33.615 0.44 33.775 1.19 ;
            RECT 34.125 0.93 34.285 1.685 ;
            RECT 34.635 0.44 34.795 1.19 ;
            RECT 35.145 0.93 35.305 1.685 ;
            RECT 35.655 0.44 35.815 1.19 ;
            RECT 36.165 0.93 36.325 1.685 ;
            RECT 36.675 0.44 36.835 1.19 ;
            RECT 37.185 0.93 37.345 1.685 ;
            RECT 37.695 0.44 37.855 1.19 ;
            RECT 38.205 0.93 38.365 1.685 ;
            RECT 38.715 0.44 38.875 1.19 ;
            RECT 39.225 0.93 39.385 1.685 ;
            RECT 39.735 0.44 39.895 1.19 ;
            RECT 40.245 0.93 40.405 1.685 ;
            RECT 40.755 0.44 40.915 1.19 ;
            RECT 41.265 0.93 41.425 1.685 ;
            RECT 41.775 0.44 41.935 1.19 ;
            RECT 42.285 0.93 42.445 1.685 ;
            RECT 42.795 0.44 42.955 1.19 ;
            RECT 43.305 0.93 43.465 1.685 ;
            RECT 43.815 0.44 43.975 1.19 ;
            RECT 44.325 0.93 44.485 1.685 ;
            RECT 44.835 0.44 44.995 1.19 ;
            RECT 45.345 0.93 45.505 1.685 ;
            RECT 45.855 0.44 46.015 1.19 ;
            RECT 46.365 0.93 46.525 1.685 ;
            RECT 46.875 0.44 47.035 1.19 ;
            RECT 47.385 0.93 47.545 1.685 ;
            RECT 47.895 0.44 48.055 1.19 ;
            RECT 48.405 0.93 48.565 1.685 ;
            RECT 48.915 0.44 49.075 1.19 ;
            RECT 33.105 1.475 48.565 1.685 ;
            RECT 32.595 0.44 49.075 0.65 ;
            RECT 20.015 2.28 20.445 2.49 ;
            RECT 20.625 2.28 20.785 3.215 ;
            RECT 22.885 2.28 23.045 3.215 ;
            RECT 25.145 2.28 25.305 3.215 ;
            RECT 27.405 2.28 27.565 3.215 ;
            RECT 29.665 2.28 29.825 3.215 ;
            RECT 31.925 2.28 32.085 3.215 ;
            RECT 34.185 2.28 34.345 3.215 ;
            RECT 36.445 2.28 36.605 3.215 ;
            RECT 20.625 2.28 36.605 2.49 ;
        LAYER Metal2 ;
            RECT 32.54 1.27 32.74 1.99 ;
            RECT 36.86 1.535 37.06 2.795 ;
            RECT 15.26 1.435 15.46 2.245 ;
            RECT 36.38 1.955 36.58 2.795 ;
            RECT 13.34 0.695 13.54 1.825 ;
            RECT 15.74 0.275 15.94 1.405 ;
            RECT 33.02 0.275 33.22 1.405 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.24 1.54 3.085 ;
            RECT 20.06 2.24 20.26 3.085 ;
            RECT 17.18 0.695 17.38 2.665 ;
            RECT 30.62 0.695 30.82 1.825 ;
            RECT 38.78 0.695 38.98 2.795 ;
            RECT 35.9 2.09 36.1 2.815 ;
            RECT 37.82 1.435 38.02 2.795 ;
        LAYER Metal3 ;
            RECT 32.495 1.58 37.105 1.78 ;
            RECT 15.215 2 36.625 2.2 ;
            RECT 13.295 0.74 15.985 0.94 ;
            RECT 15.695 1.16 33.265 1.36 ;
            RECT 17.135 0.74 39.025 0.94 ;
            RECT 35.855 2.42 38.065 2.62 ;
    END
END mcml_buf_x8_r1
END LIBRARY

