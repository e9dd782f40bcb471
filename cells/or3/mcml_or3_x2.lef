VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_or3_x2
    CLASS CORE  ;
    FOREIGN mcml_or3_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 83.52 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 49.82 3.215 50.02 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 50.3 3.215 50.5 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 51.26 3.215 51.46 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 51.74 3.215 51.94 4.345 ;
        END
    END B_N
    PIN C_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 52.7 3.215 52.9 4.345 ;
        END
    END C_P
    PIN C_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 53.18 3.215 53.38 4.345 ;
        END
    END C_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 61.34 3.215 61.54 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 61.82 3.215 62.02 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 83.52 0.22 ;
                RECT 0 7.34 83.52 7.78 ;
                RECT 0.09 1.865 83.43 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 83.22 0 83.43 2.075 ;
                RECT 0.09 5.485 83.43 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 83.22 5.59 83.43 7.665 ;
                RECT 0.525 0 0.685 0.86 ;
                RECT 3.285 0 3.445 0.86 ;
                RECT 6.045 0 6.205 0.86 ;
                RECT 8.805 0 8.965 0.86 ;
                RECT 11.565 0 11.725 0.86 ;
                RECT 14.325 0 14.485 0.86 ;
                RECT 17.085 0 17.245 0.86 ;
                RECT 19.845 0 20.005 0.86 ;
                RECT 22.605 0 22.765 0.86 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 83.52 4 ;
                RECT 26.255 5.875 26.685 6.085 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 1.985 3.78 2.145 4.64 ;
                RECT 2.785 3.78 2.945 4.64 ;
                RECT 3.905 3.78 4.065 4.64 ;
                RECT 56.975 1.475 57.405 1.685 ;
                RECT 69.455 5.875 69.885 6.085 ;
            LAYER Metal2 ;
                RECT 26.3 1.955 26.5 6.125 ;
                RECT 57.02 1.435 57.22 2.245 ;
                RECT 69.5 1.955 69.7 6.125 ;
            LAYER Metal3 ;
                RECT 26.255 2 69.745 2.2 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 83.52 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 83.52 3.04 ;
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
            RECT 1.905 1.475 21.385 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 25.635 5.875 26.065 6.085 ;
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
            RECT 13.665 5.875 13.825 6.7 ;
            RECT 14.175 6.44 14.335 7.12 ;
            RECT 14.685 5.875 14.845 6.7 ;
            RECT 15.195 6.44 15.355 7.12 ;
            RECT 15.705 5.875 15.865 6.7 ;
            RECT 16.215 6.44 16.375 7.12 ;
            RECT 16.725 5.875 16.885 6.7 ;
            RECT 17.235 6.44 17.395 7.12 ;
            RECT 17.745 5.875 17.905 6.7 ;
            RECT 18.255 6.44 18.415 7.12 ;
            RECT 18.765 5.875 18.925 6.7 ;
            RECT 19.275 6.44 19.435 7.12 ;
            RECT 19.785 5.875 19.945 6.7 ;
            RECT 20.295 6.44 20.455 7.12 ;
            RECT 20.805 5.875 20.965 6.7 ;
            RECT 21.315 6.44 21.475 7.12 ;
            RECT 21.825 5.875 21.985 6.7 ;
            RECT 22.335 6.44 22.495 7.12 ;
            RECT 22.845 5.875 23.005 6.7 ;
            RECT 23.355 6.44 23.515 7.12 ;
            RECT 23.865 5.875 24.025 6.7 ;
            RECT 24.375 6.44 24.535 7.12 ;
            RECT 24.885 5.875 25.045 6.7 ;
            RECT 25.395 6.44 25.555 7.12 ;
            RECT 1.425 5.875 12.805 6.085 ;
            RECT 13.665 5.875 25.045 6.085 ;
            RECT 0.915 6.91 25.555 7.12 ;
            RECT 23.375 1.475 23.805 1.685 ;
            RECT 56.355 1.475 56.785 1.685 ;
            RECT 23.475 0.44 23.635 1.175 ;
            RECT 23.985 0.915 24.145 1.685 ;
            RECT 24.495 0.44 24.655 1.175 ;
            RECT 25.005 0.915 25.165 1.685 ;
            RECT 25.515 0.44 25.675 1.175 ;
            RECT 26.025 0.915 26.185 1.685 ;
            RECT 26.535 0.44 26.695 1.175 ;
            RECT 27.045 0.915 27.205 1.685 ;
            RECT 27.555 0.44 27.715 1.175 ;
            RECT 28.065 0.915 28.225 1.685 ;
            RECT 28.575 0.44 28.735 1.175 ;
            RECT 29.085 0.915 29.245 1.685 ;
            RECT 29.595 0.44 29.755 1.175 ;
            RECT 30.105 0.915 30.265 1.685 ;
            RECT 30.615 0.44 30.775 1.175 ;
            RECT 31.125 0.915 31.285 1.685 ;
            RECT 31.635 0.44 31.795 1.175 ;
            RECT 32.145 0.915 32.305 1.685 ;
            RECT 32.655 0.44 32.815 1.175 ;
            RECT 33.165 0.915 33.325 1.685 ;
            RECT 33.675 0.44 33.835 1.175 ;
            RECT 34.185 0.915 34.345 1.685 ;
            RECT 34.695 0.44 34.855 1.175 ;
            RECT 35.205 0.915 35.365 1.685 ;
            RECT 35.715 0.44 35.875 1.175 ;
            RECT 36.225 0.915 36.385 1.685 ;
            RECT 36.735 0.44 36.895 1.175 ;
            RECT 37.245 0.915 37.405 1.685 ;
            RECT 37.755 0.44 37.915 1.175 ;
            RECT 38.265 0.915 38.425 1.685 ;
            RECT 38.775 0.44 38.935 1.175 ;
            RECT 39.285 0.915 39.445 1.685 ;
            RECT 39.795 0.44 39.955 1.175 ;
            RECT 40.305 0.915 40.465 1.685 ;
            RECT 40.815 0.44 40.975 1.175 ;
            RECT 41.325 0.915 41.485 1.685 ;
            RECT 41.835 0.44 41.995 1.175 ;
            RECT 42.345 0.915 42.505 1.685 ;
            RECT 42.855 0.44 43.015 1.175 ;
            RECT 43.365 0.915 43.525 1.685 ;
            RECT 43.875 0.44 44.035 1.175 ;
            RECT 44.385 0.915 44.545 1.685 ;
            RECT 44.895 0.44 45.055 1.175 ;
            RECT 45.405 0.915 45.565 1.685 ;
            RECT 45.915 0.44 46.075 1.175 ;
            RECT 46.425 0.915 46.585 1.685 ;
            RECT 46.935 0.44 47.095 1.175 ;
            RECT 47.445 0.915 47.605 1.685 ;
            RECT 47.955 0.44 48.115 1.175 ;
            RECT 48.465 0.915 48.625 1.685 ;
            RECT 48.975 0.44 49.135 1.175 ;
            RECT 49.485 0.915 49.645 1.685 ;
            RECT 49.995 0.44 50.155 1.175 ;
            RECT 50.505 0.915 50.665 1.685 ;
            RECT 51.015 0.44 51.175 1.175 ;
            RECT 51.525 0.915 51.685 1.685 ;
            RECT 52.035 0.44 52.195 1.175 ;
            RECT 52.545 0.915 52.705 1.685 ;
            RECT 53.055 0.44 53.215 1.175 ;
            RECT 53.565 0.915 53.725 1.685 ;
            RECT 54.075 0.44 54.235 1.175 ;
            RECT 54.585 0.915 54.745 1.685 ;
            RECT 55.095 0.44 55.255 1.175 ;
            RECT 55.605 0.915 55.765 1.685 ;
            RECT 56.115 0.44 56.275 1.175 ;
            RECT 23.985 1.475 39.445 1.685 ;
            RECT 40.305 1.475 55.765 1.685 ;
            RECT 23.475 0.44 56.275 0.65 ;
            RECT 26.355 6.385 26.515 7.12 ;
            RECT 26.865 5.875 27.025 6.645 ;
            RECT 27.375 6.385 27.535 7.12 ;
            RECT 27.885 5.875 28.045 6.645 ;
            RECT 28.395 6.385 28.555 7.12 ;
            RECT 28.905 5.875 29.065 6.645 ;
            RECT 29.415 6.385 29.575 7.12 ;
            RECT 29.925 5.875 30.085 6.645 ;
            RECT 30.435 6.385 30.595 7.12 ;
            RECT 30.945 5.875 31.105 6.645 ;
            RECT 31.455 6.385 31.615 7.12 ;
            RECT 31.965 5.875 32.125 6.645 ;
            RECT 32.475 6.385 32.635 7.12 ;
            RECT 32.985 5.875 33.145 6.645 ;
            RECT 33.495 6.385 33.655 7.12 ;
            RECT 34.005 5.875 34.165 6.645 ;
            RECT 34.515 6.385 34.675 7.12 ;
            RECT 35.025 5.875 35.185 6.645 ;
            RECT 35.535 6.385 35.695 7.12 ;
            RECT 36.045 5.875 36.205 6.645 ;
            RECT 36.555 6.385 36.715 7.12 ;
            RECT 37.065 5.875 37.225 6.645 ;
            RECT 37.575 6.385 37.735 7.12 ;
            RECT 38.085 5.875 38.245 6.645 ;
            RECT 38.595 6.385 38.755 7.12 ;
            RECT 39.105 5.875 39.265 6.645 ;
            RECT 39.615 6.385 39.775 7.12 ;
            RECT 40.125 5.875 40.285 6.645 ;
            RECT 40.635 6.385 40.795 7.12 ;
            RECT 41.145 5.875 41.305 6.645 ;
            RECT 41.655 6.385 41.815 7.12 ;
            RECT 42.165 5.875 42.325 6.645 ;
            RECT 42.675 6.385 42.835 7.12 ;
            RECT 26.865 5.875 42.325 6.085 ;
            RECT 26.355 6.91 42.835 7.12 ;
            RECT 43.535 5.875 43.965 6.085 ;
            RECT 43.635 6.42 43.795 7.12 ;
            RECT 44.145 5.875 44.305 6.68 ;
            RECT 44.655 6.42 44.815 7.12 ;
            RECT 45.165 5.875 45.325 6.68 ;
            RECT 45.675 6.42 45.835 7.12 ;
            RECT 46.185 5.875 46.345 6.68 ;
            RECT 46.695 6.42 46.855 7.12 ;
            RECT 47.205 5.875 47.365 6.68 ;
            RECT 47.715 6.42 47.875 7.12 ;
            RECT 48.225 5.875 48.385 6.68 ;
            RECT 48.735 6.42 48.895 7.12 ;
            RECT 49.245 5.875 49.405 6.68 ;
            RECT 49.755 6.42 49.915 7.12 ;
            RECT 50.265 5.875 50.425 6.68 ;
            RECT 50.775 6.42 50.935 7.12 ;
            RECT 51.285 5.875 51.445 6.68 ;
            RECT 51.795 6.42 51.955 7.12 ;
            RECT 52.305 5.875 52.465 6.68 ;
            RECT 52.815 6.42 52.975 7.12 ;
            RECT 53.325 5.875 53.485 6.68 ;
            RECT 53.835 6.42 53.995 7.12 ;
            RECT 54.345 5.875 54.505 6.68 ;
            RECT 54.855 6.42 55.015 7.12 ;
            RECT 55.365 5.875 55.525 6.68 ;
            RECT 55.875 6.42 56.035 7.12 ;
            RECT 44.145 5.875 55.525 6.085 ;
            RECT 43.635 6.91 56.035 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 56.495 5.875 56.925 6.085 ;
            RECT 56.595 6.42 56.755 7.12 ;
            RECT 57.105 5.875 57.265 6.68 ;
            RECT 57.615 6.42 57.775 7.12 ;
            RECT 58.125 5.875 58.285 6.68 ;
            RECT 58.635 6.42 58.795 7.12 ;
            RECT 59.145 5.875 59.305 6.68 ;
            RECT 59.655 6.42 59.815 7.12 ;
            RECT 60.165 5.875 60.325 6.68 ;
            RECT 60.675 6.42 60.835 7.12 ;
            RECT 61.185 5.875 61.345 6.68 ;
            RECT 61.695 6.42 61.855 7.12 ;
            RECT 62.205 5.875 62.365 6.68 ;
            RECT 62.715 6.42 62.875 7.12 ;
            RECT 63.225 5.875 63.385 6.68 ;
            RECT 63.735 6.42 63.895 7.12 ;
            RECT 64.245 5.875 64.405 6.68 ;
            RECT 64.755 6.42 64.915 7.12 ;
            RECT 65.265 5.875 65.425 6.68 ;
            RECT 65.775 6.42 65.935 7.12 ;
            RECT 66.285 5.875 66.445 6.68 ;
            RECT 66.795 6.42 66.955 7.12 ;
            RECT 67.305 5.875 67.465 6.68 ;
            RECT 67.815 6.42 67.975 7.12 ;
            RECT 68.325 5.875 68.485 6.68 ;
            RECT 68.835 6.42 68.995 7.12 ;
            RECT 57.105 5.875 68.485 6.085 ;
            RECT 56.595 6.91 68.995 7.12 ;
            RECT 2.735 5.05 3.165 5.26 ;
            RECT 3.345 4.38 3.505 5.26 ;
            RECT 3.345 5.05 3.985 5.26 ;
            RECT 57.075 0.44 57.235 1.14 ;
            RECT 57.585 0.88 57.745 1.685 ;
            RECT 58.095 0.44 58.255 1.14 ;
            RECT 58.605 0.88 58.765 1.685 ;
            RECT 59.115 0.44 59.275 1.14 ;
            RECT 59.625 0.88 59.785 1.685 ;
            RECT 60.135 0.44 60.295 1.14 ;
            RECT 60.645 0.88 60.805 1.685 ;
            RECT 61.155 0.44 61.315 1.14 ;
            RECT 61.665 0.88 61.825 1.685 ;
            RECT 62.175 0.44 62.335 1.14 ;
            RECT 62.685 0.88 62.845 1.685 ;
            RECT 63.195 0.44 63.355 1.14 ;
            RECT 63.705 0.88 63.865 1.685 ;
            RECT 64.215 0.44 64.375 1.14 ;
            RECT 64.725 0.88 64.885 1.685 ;
            RECT 65.235 0.44 65.395 1.14 ;
            RECT 65.745 0.88 65.905 1.685 ;
            RECT 66.255 0.44 66.415 1.14 ;
            RECT 66.765 0.88 66.925 1.685 ;
            RECT 67.275 0.44 67.435 1.14 ;
            RECT 67.785 0.88 67.945 1.685 ;
            RECT 68.295 0.44 68.455 1.14 ;
            RECT 68.805 0.88 68.965 1.685 ;
            RECT 69.315 0.44 69.475 1.14 ;
            RECT 57.585 1.475 68.965 1.685 ;
            RECT 57.075 0.44 69.475 0.65 ;
            RECT 69.555 6.42 69.715 7.12 ;
            RECT 70.065 5.875 70.225 6.68 ;
            RECT 70.575 6.42 70.735 7.12 ;
            RECT 71.085 5.875 71.245 6.68 ;
            RECT 71.595 6.42 71.755 7.12 ;
            RECT 72.105 5.875 72.265 6.68 ;
            RECT 72.615 6.42 72.775 7.12 ;
            RECT 73.125 5.875 73.285 6.68 ;
            RECT 73.635 6.42 73.795 7.12 ;
            RECT 74.145 5.875 74.305 6.68 ;
            RECT 74.655 6.42 74.815 7.12 ;
            RECT 75.165 5.875 75.325 6.68 ;
            RECT 75.675 6.42 75.835 7.12 ;
            RECT 76.185 5.875 76.345 6.68 ;
            RECT 76.695 6.42 76.855 7.12 ;
            RECT 77.205 5.875 77.365 6.68 ;
            RECT 77.715 6.42 77.875 7.12 ;
            RECT 78.225 5.875 78.385 6.68 ;
            RECT 78.735 6.42 78.895 7.12 ;
            RECT 79.245 5.875 79.405 6.68 ;
            RECT 79.755 6.42 79.915 7.12 ;
            RECT 80.265 5.875 80.425 6.68 ;
            RECT 80.775 6.42 80.935 7.12 ;
            RECT 81.285 5.875 81.445 6.68 ;
            RECT 81.795 6.42 81.955 7.12 ;
            RECT 70.065 5.875 81.445 6.085 ;
            RECT 69.555 6.91 81.955 7.12 ;
        LAYER Metal2 ;
            RECT 56.54 4.055 56.74 6.125 ;
            RECT 43.58 3.215 43.78 6.125 ;
            RECT 56.54 1.435 56.74 3.505 ;
            RECT 23.42 1.435 23.62 5.605 ;
            RECT 51.26 4.345 51.46 5.605 ;
            RECT 25.82 5.57 26.02 6.29 ;
            RECT 53.18 4.345 53.38 6.025 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 1.34 2.375 1.54 6.025 ;
            RECT 52.7 2.375 52.9 3.215 ;
            RECT 2.3 1.435 2.5 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 2.78 2.795 2.98 5.3 ;
            RECT 41.66 4.895 41.86 6.125 ;
            RECT 57.5 0.275 57.7 5.185 ;
            RECT 23.9 0.275 24.1 6.125 ;
            RECT 54.62 1.435 54.82 6.865 ;
            RECT 55.58 6.57 55.78 7.29 ;
            RECT 57.02 6.57 57.22 7.29 ;
            RECT 12.38 5.735 12.58 6.865 ;
            RECT 26.78 6.57 26.98 7.29 ;
            RECT 38.78 1.27 38.98 1.99 ;
            RECT 69.98 1.535 70.18 7.285 ;
            RECT 1.82 4.895 2.02 6.445 ;
            RECT 55.1 5.735 55.3 7.285 ;
            RECT 61.82 1.435 62.02 3.215 ;
            RECT 70.46 3.215 70.66 7.285 ;
            RECT 3.74 4.475 3.94 5.3 ;
            RECT 61.34 4.345 61.54 6.125 ;
        LAYER Metal3 ;
            RECT 50.255 4.1 56.785 4.3 ;
            RECT 43.535 3.26 50.065 3.46 ;
            RECT 51.695 3.26 56.785 3.46 ;
            RECT 23.375 5.36 51.505 5.56 ;
            RECT 25.775 5.78 53.425 5.98 ;
            RECT 1.295 2.42 52.945 2.62 ;
            RECT 0.815 5.78 1.585 5.98 ;
            RECT 41.615 4.94 57.745 5.14 ;
            RECT 54.575 6.62 57.265 6.82 ;
            RECT 12.335 6.62 27.025 6.82 ;
            RECT 38.735 1.58 70.225 1.78 ;
            RECT 61.775 3.26 70.705 3.46 ;
            RECT 1.775 6.2 55.345 6.4 ;
            RECT 55.055 7.04 70.705 7.24 ;
            RECT 3.695 4.52 61.585 4.72 ;
    END
END mcml_or3_x2
END LIBRARY

