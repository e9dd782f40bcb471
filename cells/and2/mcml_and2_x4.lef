VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_and2_x4
    CLASS CORE  ;
    FOREIGN mcml_and2_x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 60.48 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.5 3.215 9.7 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.98 3.215 10.18 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 29.66 3.215 29.86 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 30.14 3.215 30.34 4.345 ;
        END
    END B_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 49.82 3.215 50.02 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 50.3 3.215 50.5 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 60.48 0.22 ;
                RECT 0 7.34 60.48 7.78 ;
                RECT 0.09 1.865 60.39 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 60.18 0 60.39 2.075 ;
                RECT 0.09 5.485 60.39 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 60.18 5.59 60.39 7.665 ;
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
                RECT 0 3.56 60.48 4 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 1.985 3.78 2.145 4.64 ;
                RECT 3.105 3.78 3.265 4.64 ;
                RECT 3.745 3.78 3.905 4.64 ;
                RECT 4.865 3.78 5.025 4.64 ;
                RECT 5.985 3.78 6.145 4.64 ;
                RECT 45.455 1.475 45.885 1.685 ;
            LAYER Metal2 ;
                RECT 45.5 1.435 45.7 3.925 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 60.48 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 60.48 3.04 ;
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
            RECT 33.795 5.875 34.225 6.085 ;
            RECT 0.915 6.41 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.67 ;
            RECT 1.935 6.41 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.67 ;
            RECT 2.955 6.41 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.67 ;
            RECT 3.975 6.41 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.67 ;
            RECT 4.995 6.41 5.155 7.12 ;
            RECT 5.505 5.875 5.665 6.67 ;
            RECT 6.015 6.41 6.175 7.12 ;
            RECT 6.525 5.875 6.685 6.67 ;
            RECT 7.035 6.41 7.195 7.12 ;
            RECT 7.545 5.875 7.705 6.67 ;
            RECT 8.055 6.41 8.215 7.12 ;
            RECT 8.565 5.875 8.725 6.67 ;
            RECT 9.075 6.41 9.235 7.12 ;
            RECT 9.585 5.875 9.745 6.67 ;
            RECT 10.095 6.41 10.255 7.12 ;
            RECT 10.605 5.875 10.765 6.67 ;
            RECT 11.115 6.41 11.275 7.12 ;
            RECT 11.625 5.875 11.785 6.67 ;
            RECT 12.135 6.41 12.295 7.12 ;
            RECT 12.645 5.875 12.805 6.67 ;
            RECT 13.155 6.41 13.315 7.12 ;
            RECT 13.665 5.875 13.825 6.67 ;
            RECT 14.175 6.41 14.335 7.12 ;
            RECT 14.685 5.875 14.845 6.67 ;
            RECT 15.195 6.41 15.355 7.12 ;
            RECT 15.705 5.875 15.865 6.67 ;
            RECT 16.215 6.41 16.375 7.12 ;
            RECT 16.725 5.875 16.885 6.67 ;
            RECT 17.235 6.41 17.395 7.12 ;
            RECT 17.745 5.875 17.905 6.67 ;
            RECT 18.255 6.41 18.415 7.12 ;
            RECT 18.765 5.875 18.925 6.67 ;
            RECT 19.275 6.41 19.435 7.12 ;
            RECT 19.785 5.875 19.945 6.67 ;
            RECT 20.295 6.41 20.455 7.12 ;
            RECT 20.805 5.875 20.965 6.67 ;
            RECT 21.315 6.41 21.475 7.12 ;
            RECT 21.825 5.875 21.985 6.67 ;
            RECT 22.335 6.41 22.495 7.12 ;
            RECT 22.845 5.875 23.005 6.67 ;
            RECT 23.355 6.41 23.515 7.12 ;
            RECT 23.865 5.875 24.025 6.67 ;
            RECT 24.375 6.41 24.535 7.12 ;
            RECT 24.885 5.875 25.045 6.67 ;
            RECT 25.395 6.41 25.555 7.12 ;
            RECT 25.905 5.875 26.065 6.67 ;
            RECT 26.415 6.41 26.575 7.12 ;
            RECT 26.925 5.875 27.085 6.67 ;
            RECT 27.435 6.41 27.595 7.12 ;
            RECT 27.945 5.875 28.105 6.67 ;
            RECT 28.455 6.41 28.615 7.12 ;
            RECT 28.965 5.875 29.125 6.67 ;
            RECT 29.475 6.41 29.635 7.12 ;
            RECT 29.985 5.875 30.145 6.67 ;
            RECT 30.495 6.41 30.655 7.12 ;
            RECT 31.005 5.875 31.165 6.67 ;
            RECT 31.515 6.41 31.675 7.12 ;
            RECT 32.025 5.875 32.185 6.67 ;
            RECT 32.535 6.41 32.695 7.12 ;
            RECT 33.045 5.875 33.205 6.67 ;
            RECT 33.555 6.41 33.715 7.12 ;
            RECT 1.425 5.875 16.885 6.085 ;
            RECT 17.745 5.875 33.205 6.085 ;
            RECT 0.915 6.91 33.715 7.12 ;
            RECT 34.415 5.875 34.845 6.085 ;
            RECT 34.515 6.43 34.675 7.12 ;
            RECT 35.025 5.875 35.185 6.69 ;
            RECT 35.535 6.43 35.695 7.12 ;
            RECT 36.045 5.875 36.205 6.69 ;
            RECT 36.555 6.43 36.715 7.12 ;
            RECT 37.065 5.875 37.225 6.69 ;
            RECT 37.575 6.43 37.735 7.12 ;
            RECT 38.085 5.875 38.245 6.69 ;
            RECT 38.595 6.43 38.755 7.12 ;
            RECT 39.105 5.875 39.265 6.69 ;
            RECT 39.615 6.43 39.775 7.12 ;
            RECT 40.125 5.875 40.285 6.69 ;
            RECT 40.635 6.43 40.795 7.12 ;
            RECT 41.145 5.875 41.305 6.69 ;
            RECT 41.655 6.43 41.815 7.12 ;
            RECT 42.165 5.875 42.325 6.69 ;
            RECT 42.675 6.43 42.835 7.12 ;
            RECT 43.185 5.875 43.345 6.69 ;
            RECT 43.695 6.43 43.855 7.12 ;
            RECT 44.205 5.875 44.365 6.69 ;
            RECT 44.715 6.43 44.875 7.12 ;
            RECT 45.225 5.875 45.385 6.69 ;
            RECT 45.735 6.43 45.895 7.12 ;
            RECT 46.245 5.875 46.405 6.69 ;
            RECT 46.755 6.43 46.915 7.12 ;
            RECT 35.025 5.875 46.405 6.085 ;
            RECT 34.515 6.91 46.915 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 2.545 4.38 2.705 5.26 ;
            RECT 1.425 5.05 2.705 5.26 ;
            RECT 47.375 5.875 47.805 6.085 ;
            RECT 47.475 6.43 47.635 7.12 ;
            RECT 47.985 5.875 48.145 6.69 ;
            RECT 48.495 6.43 48.655 7.12 ;
            RECT 49.005 5.875 49.165 6.69 ;
            RECT 49.515 6.43 49.675 7.12 ;
            RECT 50.025 5.875 50.185 6.69 ;
            RECT 50.535 6.43 50.695 7.12 ;
            RECT 51.045 5.875 51.205 6.69 ;
            RECT 51.555 6.43 51.715 7.12 ;
            RECT 52.065 5.875 52.225 6.69 ;
            RECT 52.575 6.43 52.735 7.12 ;
            RECT 53.085 5.875 53.245 6.69 ;
            RECT 53.595 6.43 53.755 7.12 ;
            RECT 54.105 5.875 54.265 6.69 ;
            RECT 54.615 6.43 54.775 7.12 ;
            RECT 55.125 5.875 55.285 6.69 ;
            RECT 55.635 6.43 55.795 7.12 ;
            RECT 56.145 5.875 56.305 6.69 ;
            RECT 56.655 6.43 56.815 7.12 ;
            RECT 57.165 5.875 57.325 6.69 ;
            RECT 57.675 6.43 57.835 7.12 ;
            RECT 58.185 5.875 58.345 6.69 ;
            RECT 58.695 6.43 58.855 7.12 ;
            RECT 59.205 5.875 59.365 6.69 ;
            RECT 59.715 6.43 59.875 7.12 ;
            RECT 47.985 5.875 59.365 6.085 ;
            RECT 47.475 6.91 59.875 7.12 ;
            RECT 3.695 5.05 4.125 5.26 ;
            RECT 4.305 4.38 4.465 5.26 ;
            RECT 5.425 4.38 5.585 5.26 ;
            RECT 4.305 5.05 5.585 5.26 ;
            RECT 45.555 0.44 45.715 1.13 ;
            RECT 46.065 0.87 46.225 1.685 ;
            RECT 46.575 0.44 46.735 1.13 ;
            RECT 47.085 0.87 47.245 1.685 ;
            RECT 47.595 0.44 47.755 1.13 ;
            RECT 48.105 0.87 48.265 1.685 ;
            RECT 48.615 0.44 48.775 1.13 ;
            RECT 49.125 0.87 49.285 1.685 ;
            RECT 49.635 0.44 49.795 1.13 ;
            RECT 50.145 0.87 50.305 1.685 ;
            RECT 50.655 0.44 50.815 1.13 ;
            RECT 51.165 0.87 51.325 1.685 ;
            RECT 51.675 0.44 51.835 1.13 ;
            RECT 52.185 0.87 52.345 1.685 ;
            RECT 52.695 0.44 52.855 1.13 ;
            RECT 53.205 0.87 53.365 1.685 ;
            RECT 53.715 0.44 53.875 1.13 ;
            RECT 54.225 0.87 54.385 1.685 ;
            RECT 54.735 0.44 54.895 1.13 ;
            RECT 55.245 0.87 55.405 1.685 ;
            RECT 55.755 0.44 55.915 1.13 ;
            RECT 56.265 0.87 56.425 1.685 ;
            RECT 56.775 0.44 56.935 1.13 ;
            RECT 57.285 0.87 57.445 1.685 ;
            RECT 57.795 0.44 57.955 1.13 ;
            RECT 46.065 1.475 57.445 1.685 ;
            RECT 45.555 0.44 57.955 0.65 ;
        LAYER Metal2 ;
            RECT 47.42 4.055 47.62 6.125 ;
            RECT 9.02 3.215 9.22 6.025 ;
            RECT 34.46 5.57 34.66 6.29 ;
            RECT 30.14 4.345 30.34 5.605 ;
            RECT 33.98 5.315 34.18 6.125 ;
            RECT 0.38 3.635 0.58 6.025 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 3.26 3.635 3.46 6.025 ;
            RECT 6.14 5.31 6.34 6.03 ;
            RECT 10.46 3.215 10.66 5.605 ;
            RECT 2.78 1.435 2.98 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 3.74 4.735 3.94 5.46 ;
            RECT 16.22 5.735 16.42 6.865 ;
            RECT 46.46 6.57 46.66 7.29 ;
            RECT 47.9 6.57 48.1 7.29 ;
            RECT 32.54 4.895 32.74 6.125 ;
            RECT 45.98 0.275 46.18 5.185 ;
            RECT 2.3 4.895 2.5 7.285 ;
            RECT 45.98 5.735 46.18 7.285 ;
            RECT 50.3 4.345 50.5 7.285 ;
            RECT 5.18 1.955 5.38 5.3 ;
            RECT 49.34 3.215 49.54 6.125 ;
            RECT 49.82 1.435 50.02 3.215 ;
        LAYER Metal3 ;
            RECT 9.935 4.1 47.665 4.3 ;
            RECT 8.975 3.26 9.745 3.46 ;
            RECT 8.975 5.78 34.705 5.98 ;
            RECT 30.095 5.36 34.225 5.56 ;
            RECT 10.415 3.26 29.905 3.46 ;
            RECT 0.335 3.68 3.505 3.88 ;
            RECT 6.095 5.36 10.705 5.56 ;
            RECT 0.335 5.78 1.105 5.98 ;
            RECT 3.215 5.78 6.385 5.98 ;
            RECT 0.815 4.94 3.985 5.14 ;
            RECT 16.175 6.62 48.145 6.82 ;
            RECT 32.495 4.94 46.225 5.14 ;
            RECT 2.255 7.04 50.545 7.24 ;
            RECT 5.135 2 50.065 2.2 ;
            RECT 49.295 3.26 50.065 3.46 ;
    END
END mcml_and2_x4
END LIBRARY

