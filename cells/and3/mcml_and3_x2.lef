VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_and3_x2
    CLASS CORE  ;
    FOREIGN mcml_and3_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 83.52 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 50.3 3.215 50.5 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 50.78 3.215 50.98 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 51.74 3.215 51.94 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 52.22 3.215 52.42 4.345 ;
        END
    END B_N
    PIN C_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 53.18 3.215 53.38 4.345 ;
        END
    END C_P
    PIN C_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 53.66 3.215 53.86 4.345 ;
        END
    END C_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 61.82 3.215 62.02 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 62.3 3.215 62.5 4.345 ;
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
                RECT 26.735 5.875 27.165 6.085 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 1.985 3.78 2.145 4.64 ;
                RECT 2.785 3.78 2.945 4.64 ;
                RECT 3.905 3.78 4.065 4.64 ;
                RECT 57.935 1.475 58.365 1.685 ;
                RECT 69.935 5.875 70.365 6.085 ;
            LAYER Metal2 ;
                RECT 26.78 2.375 26.98 6.125 ;
                RECT 57.98 1.435 58.18 2.665 ;
                RECT 69.98 2.375 70.18 6.125 ;
            LAYER Metal3 ;
                RECT 26.735 2.42 70.225 2.62 ;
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
            RECT 1.425 5.875 12.805 6.085 ;
            RECT 0.915 6.91 13.315 7.12 ;
            RECT 13.775 5.875 14.205 6.085 ;
            RECT 13.875 6.44 14.035 7.12 ;
            RECT 14.385 5.875 14.545 6.7 ;
            RECT 14.895 6.44 15.055 7.12 ;
            RECT 15.405 5.875 15.565 6.7 ;
            RECT 15.915 6.44 16.075 7.12 ;
            RECT 16.425 5.875 16.585 6.7 ;
            RECT 16.935 6.44 17.095 7.12 ;
            RECT 17.445 5.875 17.605 6.7 ;
            RECT 17.955 6.44 18.115 7.12 ;
            RECT 18.465 5.875 18.625 6.7 ;
            RECT 18.975 6.44 19.135 7.12 ;
            RECT 19.485 5.875 19.645 6.7 ;
            RECT 19.995 6.44 20.155 7.12 ;
            RECT 20.505 5.875 20.665 6.7 ;
            RECT 21.015 6.44 21.175 7.12 ;
            RECT 21.525 5.875 21.685 6.7 ;
            RECT 22.035 6.44 22.195 7.12 ;
            RECT 22.545 5.875 22.705 6.7 ;
            RECT 23.055 6.44 23.215 7.12 ;
            RECT 23.565 5.875 23.725 6.7 ;
            RECT 24.075 6.44 24.235 7.12 ;
            RECT 24.585 5.875 24.745 6.7 ;
            RECT 25.095 6.44 25.255 7.12 ;
            RECT 25.605 5.875 25.765 6.7 ;
            RECT 26.115 6.44 26.275 7.12 ;
            RECT 14.385 5.875 25.765 6.085 ;
            RECT 13.875 6.91 26.275 7.12 ;
            RECT 23.375 1.475 23.805 1.685 ;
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
            RECT 23.985 1.475 39.445 1.685 ;
            RECT 23.475 0.44 39.955 0.65 ;
            RECT 40.655 1.475 41.085 1.685 ;
            RECT 40.755 0.44 40.915 1.175 ;
            RECT 41.265 0.915 41.425 1.685 ;
            RECT 41.775 0.44 41.935 1.175 ;
            RECT 42.285 0.915 42.445 1.685 ;
            RECT 42.795 0.44 42.955 1.175 ;
            RECT 43.305 0.915 43.465 1.685 ;
            RECT 43.815 0.44 43.975 1.175 ;
            RECT 44.325 0.915 44.485 1.685 ;
            RECT 44.835 0.44 44.995 1.175 ;
            RECT 45.345 0.915 45.505 1.685 ;
            RECT 45.855 0.44 46.015 1.175 ;
            RECT 46.365 0.915 46.525 1.685 ;
            RECT 46.875 0.44 47.035 1.175 ;
            RECT 47.385 0.915 47.545 1.685 ;
            RECT 47.895 0.44 48.055 1.175 ;
            RECT 48.405 0.915 48.565 1.685 ;
            RECT 48.915 0.44 49.075 1.175 ;
            RECT 49.425 0.915 49.585 1.685 ;
            RECT 49.935 0.44 50.095 1.175 ;
            RECT 50.445 0.915 50.605 1.685 ;
            RECT 50.955 0.44 51.115 1.175 ;
            RECT 51.465 0.915 51.625 1.685 ;
            RECT 51.975 0.44 52.135 1.175 ;
            RECT 52.485 0.915 52.645 1.685 ;
            RECT 52.995 0.44 53.155 1.175 ;
            RECT 53.505 0.915 53.665 1.685 ;
            RECT 54.015 0.44 54.175 1.175 ;
            RECT 54.525 0.915 54.685 1.685 ;
            RECT 55.035 0.44 55.195 1.175 ;
            RECT 55.545 0.915 55.705 1.685 ;
            RECT 56.055 0.44 56.215 1.175 ;
            RECT 56.565 0.915 56.725 1.685 ;
            RECT 57.075 0.44 57.235 1.175 ;
            RECT 41.265 1.475 56.725 1.685 ;
            RECT 40.755 0.44 57.235 0.65 ;
            RECT 26.835 6.385 26.995 7.12 ;
            RECT 27.345 5.875 27.505 6.645 ;
            RECT 27.855 6.385 28.015 7.12 ;
            RECT 28.365 5.875 28.525 6.645 ;
            RECT 28.875 6.385 29.035 7.12 ;
            RECT 29.385 5.875 29.545 6.645 ;
            RECT 29.895 6.385 30.055 7.12 ;
            RECT 30.405 5.875 30.565 6.645 ;
            RECT 30.915 6.385 31.075 7.12 ;
            RECT 31.425 5.875 31.585 6.645 ;
            RECT 31.935 6.385 32.095 7.12 ;
            RECT 32.445 5.875 32.605 6.645 ;
            RECT 32.955 6.385 33.115 7.12 ;
            RECT 33.465 5.875 33.625 6.645 ;
            RECT 33.975 6.385 34.135 7.12 ;
            RECT 34.485 5.875 34.645 6.645 ;
            RECT 34.995 6.385 35.155 7.12 ;
            RECT 35.505 5.875 35.665 6.645 ;
            RECT 36.015 6.385 36.175 7.12 ;
            RECT 36.525 5.875 36.685 6.645 ;
            RECT 37.035 6.385 37.195 7.12 ;
            RECT 37.545 5.875 37.705 6.645 ;
            RECT 38.055 6.385 38.215 7.12 ;
            RECT 38.565 5.875 38.725 6.645 ;
            RECT 39.075 6.385 39.235 7.12 ;
            RECT 39.585 5.875 39.745 6.645 ;
            RECT 40.095 6.385 40.255 7.12 ;
            RECT 40.605 5.875 40.765 6.645 ;
            RECT 41.115 6.385 41.275 7.12 ;
            RECT 41.625 5.875 41.785 6.645 ;
            RECT 42.135 6.385 42.295 7.12 ;
            RECT 42.645 5.875 42.805 6.645 ;
            RECT 43.155 6.385 43.315 7.12 ;
            RECT 27.345 5.875 42.805 6.085 ;
            RECT 26.835 6.91 43.315 7.12 ;
            RECT 44.015 5.875 44.445 6.085 ;
            RECT 44.115 6.42 44.275 7.12 ;
            RECT 44.625 5.875 44.785 6.68 ;
            RECT 45.135 6.42 45.295 7.12 ;
            RECT 45.645 5.875 45.805 6.68 ;
            RECT 46.155 6.42 46.315 7.12 ;
            RECT 46.665 5.875 46.825 6.68 ;
            RECT 47.175 6.42 47.335 7.12 ;
            RECT 47.685 5.875 47.845 6.68 ;
            RECT 48.195 6.42 48.355 7.12 ;
            RECT 48.705 5.875 48.865 6.68 ;
            RECT 49.215 6.42 49.375 7.12 ;
            RECT 49.725 5.875 49.885 6.68 ;
            RECT 50.235 6.42 50.395 7.12 ;
            RECT 50.745 5.875 50.905 6.68 ;
            RECT 51.255 6.42 51.415 7.12 ;
            RECT 51.765 5.875 51.925 6.68 ;
            RECT 52.275 6.42 52.435 7.12 ;
            RECT 52.785 5.875 52.945 6.68 ;
            RECT 53.295 6.42 53.455 7.12 ;
            RECT 53.805 5.875 53.965 6.68 ;
            RECT 54.315 6.42 54.475 7.12 ;
            RECT 54.825 5.875 54.985 6.68 ;
            RECT 55.335 6.42 55.495 7.12 ;
            RECT 55.845 5.875 56.005 6.68 ;
            RECT 56.355 6.42 56.515 7.12 ;
            RECT 44.625 5.875 56.005 6.085 ;
            RECT 44.115 6.91 56.515 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 56.975 5.875 57.405 6.085 ;
            RECT 57.075 6.42 57.235 7.12 ;
            RECT 57.585 5.875 57.745 6.68 ;
            RECT 58.095 6.42 58.255 7.12 ;
            RECT 58.605 5.875 58.765 6.68 ;
            RECT 59.115 6.42 59.275 7.12 ;
            RECT 59.625 5.875 59.785 6.68 ;
            RECT 60.135 6.42 60.295 7.12 ;
            RECT 60.645 5.875 60.805 6.68 ;
            RECT 61.155 6.42 61.315 7.12 ;
            RECT 61.665 5.875 61.825 6.68 ;
            RECT 62.175 6.42 62.335 7.12 ;
            RECT 62.685 5.875 62.845 6.68 ;
            RECT 63.195 6.42 63.355 7.12 ;
            RECT 63.705 5.875 63.865 6.68 ;
            RECT 64.215 6.42 64.375 7.12 ;
            RECT 64.725 5.875 64.885 6.68 ;
            RECT 65.235 6.42 65.395 7.12 ;
            RECT 65.745 5.875 65.905 6.68 ;
            RECT 66.255 6.42 66.415 7.12 ;
            RECT 66.765 5.875 66.925 6.68 ;
            RECT 67.275 6.42 67.435 7.12 ;
            RECT 67.785 5.875 67.945 6.68 ;
            RECT 68.295 6.42 68.455 7.12 ;
            RECT 68.805 5.875 68.965 6.68 ;
            RECT 69.315 6.42 69.475 7.12 ;
            RECT 57.585 5.875 68.965 6.085 ;
            RECT 57.075 6.91 69.475 7.12 ;
            RECT 2.735 5.05 3.165 5.26 ;
            RECT 3.345 4.38 3.505 5.26 ;
            RECT 3.345 5.05 3.985 5.26 ;
            RECT 58.035 0.44 58.195 1.14 ;
            RECT 58.545 0.88 58.705 1.685 ;
            RECT 59.055 0.44 59.215 1.14 ;
            RECT 59.565 0.88 59.725 1.685 ;
            RECT 60.075 0.44 60.235 1.14 ;
            RECT 60.585 0.88 60.745 1.685 ;
            RECT 61.095 0.44 61.255 1.14 ;
            RECT 61.605 0.88 61.765 1.685 ;
            RECT 62.115 0.44 62.275 1.14 ;
            RECT 62.625 0.88 62.785 1.685 ;
            RECT 63.135 0.44 63.295 1.14 ;
            RECT 63.645 0.88 63.805 1.685 ;
            RECT 64.155 0.44 64.315 1.14 ;
            RECT 64.665 0.88 64.825 1.685 ;
            RECT 65.175 0.44 65.335 1.14 ;
            RECT 65.685 0.88 65.845 1.685 ;
            RECT 66.195 0.44 66.355 1.14 ;
            RECT 66.705 0.88 66.865 1.685 ;
            RECT 67.215 0.44 67.375 1.14 ;
            RECT 67.725 0.88 67.885 1.685 ;
            RECT 68.235 0.44 68.395 1.14 ;
            RECT 68.745 0.88 68.905 1.685 ;
            RECT 69.255 0.44 69.415 1.14 ;
            RECT 69.765 0.88 69.925 1.685 ;
            RECT 70.275 0.44 70.435 1.14 ;
            RECT 58.545 1.475 69.925 1.685 ;
            RECT 58.035 0.44 70.435 0.65 ;
            RECT 70.035 6.42 70.195 7.12 ;
            RECT 70.545 5.875 70.705 6.68 ;
            RECT 71.055 6.42 71.215 7.12 ;
            RECT 71.565 5.875 71.725 6.68 ;
            RECT 72.075 6.42 72.235 7.12 ;
            RECT 72.585 5.875 72.745 6.68 ;
            RECT 73.095 6.42 73.255 7.12 ;
            RECT 73.605 5.875 73.765 6.68 ;
            RECT 74.115 6.42 74.275 7.12 ;
            RECT 74.625 5.875 74.785 6.68 ;
            RECT 75.135 6.42 75.295 7.12 ;
            RECT 75.645 5.875 75.805 6.68 ;
            RECT 76.155 6.42 76.315 7.12 ;
            RECT 76.665 5.875 76.825 6.68 ;
            RECT 77.175 6.42 77.335 7.12 ;
            RECT 77.685 5.875 77.845 6.68 ;
            RECT 78.195 6.42 78.355 7.12 ;
            RECT 78.705 5.875 78.865 6.68 ;
            RECT 79.215 6.42 79.375 7.12 ;
            RECT 79.725 5.875 79.885 6.68 ;
            RECT 80.235 6.42 80.395 7.12 ;
            RECT 80.745 5.875 80.905 6.68 ;
            RECT 81.255 6.42 81.415 7.12 ;
            RECT 81.765 5.875 81.925 6.68 ;
            RECT 82.275 6.42 82.435 7.12 ;
            RECT 70.545 5.875 81.925 6.085 ;
            RECT 70.035 6.91 82.435 7.12 ;
        LAYER Metal2 ;
            RECT 50.78 1.535 50.98 3.215 ;
            RECT 57.02 1.535 57.22 6.125 ;
            RECT 44.06 4.055 44.26 6.125 ;
            RECT 40.7 1.11 40.9 1.83 ;
            RECT 52.7 1.115 52.9 4.345 ;
            RECT 23.42 1.435 23.62 3.505 ;
            RECT 13.82 5.57 14.02 6.29 ;
            RECT 53.66 4.345 53.86 6.025 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 1.34 4.475 1.54 6.025 ;
            RECT 42.14 0.695 42.34 4.765 ;
            RECT 53.18 0.695 53.38 3.215 ;
            RECT 12.86 1.435 13.06 7.285 ;
            RECT 14.3 6.715 14.5 7.44 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 2.78 2.795 2.98 5.3 ;
            RECT 42.14 5.315 42.34 6.125 ;
            RECT 58.46 0.275 58.66 5.605 ;
            RECT 12.38 2.375 12.58 6.125 ;
            RECT 23.9 0.275 24.1 2.665 ;
            RECT 41.18 0.27 41.38 0.99 ;
            RECT 38.78 1.435 38.98 3.925 ;
            RECT 56.06 3.635 56.26 7.285 ;
            RECT 57.5 6.715 57.7 7.44 ;
            RECT 25.34 5.735 25.54 7.285 ;
            RECT 27.26 6.715 27.46 7.44 ;
            RECT 55.58 1.435 55.78 3.505 ;
            RECT 70.46 3.215 70.66 7.285 ;
            RECT 1.82 4.895 2.02 6.445 ;
            RECT 55.58 4.055 55.78 6.445 ;
            RECT 3.74 1.955 3.94 5.3 ;
            RECT 61.82 1.435 62.02 3.215 ;
            RECT 63.26 1.955 63.46 6.125 ;
            RECT 70.94 5.57 71.14 6.29 ;
        LAYER Metal3 ;
            RECT 50.735 1.58 57.265 1.78 ;
            RECT 44.015 4.1 50.545 4.3 ;
            RECT 40.655 1.16 52.945 1.36 ;
            RECT 52.175 4.1 52.945 4.3 ;
            RECT 23.375 3.26 51.985 3.46 ;
            RECT 13.775 5.78 53.905 5.98 ;
            RECT 42.095 0.74 53.425 0.94 ;
            RECT 1.295 4.52 42.385 4.72 ;
            RECT 0.815 5.78 1.585 5.98 ;
            RECT 12.815 7.04 14.545 7.24 ;
            RECT 42.095 5.36 58.705 5.56 ;
            RECT 23.855 0.74 41.425 0.94 ;
            RECT 12.335 2.42 24.145 2.62 ;
            RECT 38.735 3.68 56.305 3.88 ;
            RECT 56.015 7.04 57.745 7.24 ;
            RECT 25.295 7.04 27.505 7.24 ;
            RECT 55.535 3.26 70.705 3.46 ;
            RECT 55.535 4.1 62.545 4.3 ;
            RECT 1.775 6.2 55.825 6.4 ;
            RECT 3.695 2 63.505 2.2 ;
            RECT 63.215 5.78 71.185 5.98 ;
    END
END mcml_and3_x2
END LIBRARY

