VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_and3_x4
    CLASS CORE  ;
    FOREIGN mcml_and3_x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 161.28 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 96.86 3.215 97.06 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 97.34 3.215 97.54 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 98.3 3.215 98.5 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 98.78 3.215 98.98 4.345 ;
        END
    END B_N
    PIN C_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 99.74 3.215 99.94 4.345 ;
        END
    END C_P
    PIN C_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 100.22 3.215 100.42 4.345 ;
        END
    END C_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 119.42 3.215 119.62 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 119.9 3.215 120.1 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 161.28 0.22 ;
                RECT 0 7.34 161.28 7.78 ;
                RECT 0.09 1.865 161.19 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 160.98 0 161.19 2.075 ;
                RECT 0.09 5.485 161.19 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 160.98 5.59 161.19 7.665 ;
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
                RECT 0 3.56 161.28 4 ;
                RECT 50.735 5.875 51.165 6.085 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 1.985 3.78 2.145 4.64 ;
                RECT 3.105 3.78 3.265 4.64 ;
                RECT 3.745 3.78 3.905 4.64 ;
                RECT 4.865 3.78 5.025 4.64 ;
                RECT 5.985 3.78 6.145 4.64 ;
                RECT 111.695 1.475 112.125 1.685 ;
                RECT 135.215 5.875 135.645 6.085 ;
            LAYER Metal2 ;
                RECT 50.78 2.375 50.98 6.125 ;
                RECT 111.74 1.435 111.94 2.665 ;
                RECT 135.26 2.375 135.46 6.125 ;
            LAYER Metal3 ;
                RECT 50.735 2.42 135.505 2.62 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 161.28 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 161.28 3.04 ;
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
            RECT 50.115 5.875 50.545 6.085 ;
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
            RECT 25.905 5.875 26.065 6.7 ;
            RECT 26.415 6.44 26.575 7.12 ;
            RECT 26.925 5.875 27.085 6.7 ;
            RECT 27.435 6.44 27.595 7.12 ;
            RECT 27.945 5.875 28.105 6.7 ;
            RECT 28.455 6.44 28.615 7.12 ;
            RECT 28.965 5.875 29.125 6.7 ;
            RECT 29.475 6.44 29.635 7.12 ;
            RECT 29.985 5.875 30.145 6.7 ;
            RECT 30.495 6.44 30.655 7.12 ;
            RECT 31.005 5.875 31.165 6.7 ;
            RECT 31.515 6.44 31.675 7.12 ;
            RECT 32.025 5.875 32.185 6.7 ;
            RECT 32.535 6.44 32.695 7.12 ;
            RECT 33.045 5.875 33.205 6.7 ;
            RECT 33.555 6.44 33.715 7.12 ;
            RECT 34.065 5.875 34.225 6.7 ;
            RECT 34.575 6.44 34.735 7.12 ;
            RECT 35.085 5.875 35.245 6.7 ;
            RECT 35.595 6.44 35.755 7.12 ;
            RECT 36.105 5.875 36.265 6.7 ;
            RECT 36.615 6.44 36.775 7.12 ;
            RECT 37.125 5.875 37.285 6.7 ;
            RECT 37.635 6.44 37.795 7.12 ;
            RECT 38.145 5.875 38.305 6.7 ;
            RECT 38.655 6.44 38.815 7.12 ;
            RECT 39.165 5.875 39.325 6.7 ;
            RECT 39.675 6.44 39.835 7.12 ;
            RECT 40.185 5.875 40.345 6.7 ;
            RECT 40.695 6.44 40.855 7.12 ;
            RECT 41.205 5.875 41.365 6.7 ;
            RECT 41.715 6.44 41.875 7.12 ;
            RECT 42.225 5.875 42.385 6.7 ;
            RECT 42.735 6.44 42.895 7.12 ;
            RECT 43.245 5.875 43.405 6.7 ;
            RECT 43.755 6.44 43.915 7.12 ;
            RECT 44.265 5.875 44.425 6.7 ;
            RECT 44.775 6.44 44.935 7.12 ;
            RECT 45.285 5.875 45.445 6.7 ;
            RECT 45.795 6.44 45.955 7.12 ;
            RECT 46.305 5.875 46.465 6.7 ;
            RECT 46.815 6.44 46.975 7.12 ;
            RECT 47.325 5.875 47.485 6.7 ;
            RECT 47.835 6.44 47.995 7.12 ;
            RECT 48.345 5.875 48.505 6.7 ;
            RECT 48.855 6.44 49.015 7.12 ;
            RECT 49.365 5.875 49.525 6.7 ;
            RECT 49.875 6.44 50.035 7.12 ;
            RECT 1.425 5.875 25.045 6.085 ;
            RECT 25.905 5.875 49.525 6.085 ;
            RECT 0.915 6.91 50.035 7.12 ;
            RECT 45.455 1.475 45.885 1.685 ;
            RECT 111.075 1.475 111.505 1.685 ;
            RECT 45.555 0.44 45.715 1.175 ;
            RECT 46.065 0.915 46.225 1.685 ;
            RECT 46.575 0.44 46.735 1.175 ;
            RECT 47.085 0.915 47.245 1.685 ;
            RECT 47.595 0.44 47.755 1.175 ;
            RECT 48.105 0.915 48.265 1.685 ;
            RECT 48.615 0.44 48.775 1.175 ;
            RECT 49.125 0.915 49.285 1.685 ;
            RECT 49.635 0.44 49.795 1.175 ;
            RECT 50.145 0.915 50.305 1.685 ;
            RECT 50.655 0.44 50.815 1.175 ;
            RECT 51.165 0.915 51.325 1.685 ;
            RECT 51.675 0.44 51.835 1.175 ;
            RECT 52.185 0.915 52.345 1.685 ;
            RECT 52.695 0.44 52.855 1.175 ;
            RECT 53.205 0.915 53.365 1.685 ;
            RECT 53.715 0.44 53.875 1.175 ;
            RECT 54.225 0.915 54.385 1.685 ;
            RECT 54.735 0.44 54.895 1.175 ;
            RECT 55.245 0.915 55.405 1.685 ;
            RECT 55.755 0.44 55.915 1.175 ;
            RECT 56.265 0.915 56.425 1.685 ;
            RECT 56.775 0.44 56.935 1.175 ;
            RECT 57.285 0.915 57.445 1.685 ;
            RECT 57.795 0.44 57.955 1.175 ;
            RECT 58.305 0.915 58.465 1.685 ;
            RECT 58.815 0.44 58.975 1.175 ;
            RECT 59.325 0.915 59.485 1.685 ;
            RECT 59.835 0.44 59.995 1.175 ;
            RECT 60.345 0.915 60.505 1.685 ;
            RECT 60.855 0.44 61.015 1.175 ;
            RECT 61.365 0.915 61.525 1.685 ;
            RECT 61.875 0.44 62.035 1.175 ;
            RECT 62.385 0.915 62.545 1.685 ;
            RECT 62.895 0.44 63.055 1.175 ;
            RECT 63.405 0.915 63.565 1.685 ;
            RECT 63.915 0.44 64.075 1.175 ;
            RECT 64.425 0.915 64.585 1.685 ;
            RECT 64.935 0.44 65.095 1.175 ;
            RECT 65.445 0.915 65.605 1.685 ;
            RECT 65.955 0.44 66.115 1.175 ;
            RECT 66.465 0.915 66.625 1.685 ;
            RECT 66.975 0.44 67.135 1.175 ;
            RECT 67.485 0.915 67.645 1.685 ;
            RECT 67.995 0.44 68.155 1.175 ;
            RECT 68.505 0.915 68.665 1.685 ;
            RECT 69.015 0.44 69.175 1.175 ;
            RECT 69.525 0.915 69.685 1.685 ;
            RECT 70.035 0.44 70.195 1.175 ;
            RECT 70.545 0.915 70.705 1.685 ;
            RECT 71.055 0.44 71.215 1.175 ;
            RECT 71.565 0.915 71.725 1.685 ;
            RECT 72.075 0.44 72.235 1.175 ;
            RECT 72.585 0.915 72.745 1.685 ;
            RECT 73.095 0.44 73.255 1.175 ;
            RECT 73.605 0.915 73.765 1.685 ;
            RECT 74.115 0.44 74.275 1.175 ;
            RECT 74.625 0.915 74.785 1.685 ;
            RECT 75.135 0.44 75.295 1.175 ;
            RECT 75.645 0.915 75.805 1.685 ;
            RECT 76.155 0.44 76.315 1.175 ;
            RECT 76.665 0.915 76.825 1.685 ;
            RECT 77.175 0.44 77.335 1.175 ;
            RECT 77.685 0.915 77.845 1.685 ;
            RECT 78.195 0.44 78.355 1.175 ;
            RECT 78.705 0.915 78.865 1.685 ;
            RECT 79.215 0.44 79.375 1.175 ;
            RECT 79.725 0.915 79.885 1.685 ;
            RECT 80.235 0.44 80.395 1.175 ;
            RECT 80.745 0.915 80.905 1.685 ;
            RECT 81.255 0.44 81.415 1.175 ;
            RECT 81.765 0.915 81.925 1.685 ;
            RECT 82.275 0.44 82.435 1.175 ;
            RECT 82.785 0.915 82.945 1.685 ;
            RECT 83.295 0.44 83.455 1.175 ;
            RECT 83.805 0.915 83.965 1.685 ;
            RECT 84.315 0.44 84.475 1.175 ;
            RECT 84.825 0.915 84.985 1.685 ;
            RECT 85.335 0.44 85.495 1.175 ;
            RECT 85.845 0.915 86.005 1.685 ;
            RECT 86.355 0.44 86.515 1.175 ;
            RECT 86.865 0.915 87.025 1.685 ;
            RECT 87.375 0.44 87.535 1.175 ;
            RECT 87.885 0.915 88.045 1.685 ;
            RECT 88.395 0.44 88.555 1.175 ;
            RECT 88.905 0.915 89.065 1.685 ;
            RECT 89.415 0.44 89.575 1.175 ;
            RECT 89.925 0.915 90.085 1.685 ;
            RECT 90.435 0.44 90.595 1.175 ;
            RECT 90.945 0.915 91.105 1.685 ;
            RECT 91.455 0.44 91.615 1.175 ;
            RECT 91.965 0.915 92.125 1.685 ;
            RECT 92.475 0.44 92.635 1.175 ;
            RECT 92.985 0.915 93.145 1.685 ;
            RECT 93.495 0.44 93.655 1.175 ;
            RECT 94.005 0.915 94.165 1.685 ;
            RECT 94.515 0.44 94.675 1.175 ;
            RECT 95.025 0.915 95.185 1.685 ;
            RECT 95.535 0.44 95.695 1.175 ;
            RECT 96.045 0.915 96.205 1.685 ;
            RECT 96.555 0.44 96.715 1.175 ;
            RECT 97.065 0.915 97.225 1.685 ;
            RECT 97.575 0.44 97.735 1.175 ;
            RECT 98.085 0.915 98.245 1.685 ;
            RECT 98.595 0.44 98.755 1.175 ;
            RECT 99.105 0.915 99.265 1.685 ;
            RECT 99.615 0.44 99.775 1.175 ;
            RECT 100.125 0.915 100.285 1.685 ;
            RECT 100.635 0.44 100.795 1.175 ;
            RECT 101.145 0.915 101.305 1.685 ;
            RECT 101.655 0.44 101.815 1.175 ;
            RECT 102.165 0.915 102.325 1.685 ;
            RECT 102.675 0.44 102.835 1.175 ;
            RECT 103.185 0.915 103.345 1.685 ;
            RECT 103.695 0.44 103.855 1.175 ;
            RECT 104.205 0.915 104.365 1.685 ;
            RECT 104.715 0.44 104.875 1.175 ;
            RECT 105.225 0.915 105.385 1.685 ;
            RECT 105.735 0.44 105.895 1.175 ;
            RECT 106.245 0.915 106.405 1.685 ;
            RECT 106.755 0.44 106.915 1.175 ;
            RECT 107.265 0.915 107.425 1.685 ;
            RECT 107.775 0.44 107.935 1.175 ;
            RECT 108.285 0.915 108.445 1.685 ;
            RECT 108.795 0.44 108.955 1.175 ;
            RECT 109.305 0.915 109.465 1.685 ;
            RECT 109.815 0.44 109.975 1.175 ;
            RECT 110.325 0.915 110.485 1.685 ;
            RECT 110.835 0.44 110.995 1.175 ;
            RECT 46.065 1.475 77.845 1.685 ;
            RECT 78.705 1.475 110.485 1.685 ;
            RECT 45.555 0.44 110.995 0.65 ;
            RECT 50.835 6.385 50.995 7.12 ;
            RECT 51.345 5.875 51.505 6.645 ;
            RECT 51.855 6.385 52.015 7.12 ;
            RECT 52.365 5.875 52.525 6.645 ;
            RECT 52.875 6.385 53.035 7.12 ;
            RECT 53.385 5.875 53.545 6.645 ;
            RECT 53.895 6.385 54.055 7.12 ;
            RECT 54.405 5.875 54.565 6.645 ;
            RECT 54.915 6.385 55.075 7.12 ;
            RECT 55.425 5.875 55.585 6.645 ;
            RECT 55.935 6.385 56.095 7.12 ;
            RECT 56.445 5.875 56.605 6.645 ;
            RECT 56.955 6.385 57.115 7.12 ;
            RECT 57.465 5.875 57.625 6.645 ;
            RECT 57.975 6.385 58.135 7.12 ;
            RECT 58.485 5.875 58.645 6.645 ;
            RECT 58.995 6.385 59.155 7.12 ;
            RECT 59.505 5.875 59.665 6.645 ;
            RECT 60.015 6.385 60.175 7.12 ;
            RECT 60.525 5.875 60.685 6.645 ;
            RECT 61.035 6.385 61.195 7.12 ;
            RECT 61.545 5.875 61.705 6.645 ;
            RECT 62.055 6.385 62.215 7.12 ;
            RECT 62.565 5.875 62.725 6.645 ;
            RECT 63.075 6.385 63.235 7.12 ;
            RECT 63.585 5.875 63.745 6.645 ;
            RECT 64.095 6.385 64.255 7.12 ;
            RECT 64.605 5.875 64.765 6.645 ;
            RECT 65.115 6.385 65.275 7.12 ;
            RECT 65.625 5.875 65.785 6.645 ;
            RECT 66.135 6.385 66.295 7.12 ;
            RECT 66.645 5.875 66.805 6.645 ;
            RECT 67.155 6.385 67.315 7.12 ;
            RECT 67.665 5.875 67.825 6.645 ;
            RECT 68.175 6.385 68.335 7.12 ;
            RECT 68.685 5.875 68.845 6.645 ;
            RECT 69.195 6.385 69.355 7.12 ;
            RECT 69.705 5.875 69.865 6.645 ;
            RECT 70.215 6.385 70.375 7.12 ;
            RECT 70.725 5.875 70.885 6.645 ;
            RECT 71.235 6.385 71.395 7.12 ;
            RECT 71.745 5.875 71.905 6.645 ;
            RECT 72.255 6.385 72.415 7.12 ;
            RECT 72.765 5.875 72.925 6.645 ;
            RECT 73.275 6.385 73.435 7.12 ;
            RECT 73.785 5.875 73.945 6.645 ;
            RECT 74.295 6.385 74.455 7.12 ;
            RECT 74.805 5.875 74.965 6.645 ;
            RECT 75.315 6.385 75.475 7.12 ;
            RECT 75.825 5.875 75.985 6.645 ;
            RECT 76.335 6.385 76.495 7.12 ;
            RECT 76.845 5.875 77.005 6.645 ;
            RECT 77.355 6.385 77.515 7.12 ;
            RECT 77.865 5.875 78.025 6.645 ;
            RECT 78.375 6.385 78.535 7.12 ;
            RECT 78.885 5.875 79.045 6.645 ;
            RECT 79.395 6.385 79.555 7.12 ;
            RECT 79.905 5.875 80.065 6.645 ;
            RECT 80.415 6.385 80.575 7.12 ;
            RECT 80.925 5.875 81.085 6.645 ;
            RECT 81.435 6.385 81.595 7.12 ;
            RECT 81.945 5.875 82.105 6.645 ;
            RECT 82.455 6.385 82.615 7.12 ;
            RECT 82.965 5.875 83.125 6.645 ;
            RECT 83.475 6.385 83.635 7.12 ;
            RECT 51.345 5.875 83.125 6.085 ;
            RECT 50.835 6.91 83.635 7.12 ;
            RECT 84.335 5.875 84.765 6.085 ;
            RECT 84.435 6.42 84.595 7.12 ;
            RECT 84.945 5.875 85.105 6.68 ;
            RECT 85.455 6.42 85.615 7.12 ;
            RECT 85.965 5.875 86.125 6.68 ;
            RECT 86.475 6.42 86.635 7.12 ;
            RECT 86.985 5.875 87.145 6.68 ;
            RECT 87.495 6.42 87.655 7.12 ;
            RECT 88.005 5.875 88.165 6.68 ;
            RECT 88.515 6.42 88.675 7.12 ;
            RECT 89.025 5.875 89.185 6.68 ;
            RECT 89.535 6.42 89.695 7.12 ;
            RECT 90.045 5.875 90.205 6.68 ;
            RECT 90.555 6.42 90.715 7.12 ;
            RECT 91.065 5.875 91.225 6.68 ;
            RECT 91.575 6.42 91.735 7.12 ;
            RECT 92.085 5.875 92.245 6.68 ;
            RECT 92.595 6.42 92.755 7.12 ;
            RECT 93.105 5.875 93.265 6.68 ;
            RECT 93.615 6.42 93.775 7.12 ;
            RECT 94.125 5.875 94.285 6.68 ;
            RECT 94.635 6.42 94.795 7.12 ;
            RECT 95.145 5.875 95.305 6.68 ;
            RECT 95.655 6.42 95.815 7.12 ;
            RECT 96.165 5.875 96.325 6.68 ;
            RECT 96.675 6.42 96.835 7.12 ;
            RECT 97.185 5.875 97.345 6.68 ;
            RECT 97.695 6.42 97.855 7.12 ;
            RECT 98.205 5.875 98.365 6.68 ;
            RECT 98.715 6.42 98.875 7.12 ;
            RECT 99.225 5.875 99.385 6.68 ;
            RECT 99.735 6.42 99.895 7.12 ;
            RECT 100.245 5.875 100.405 6.68 ;
            RECT 100.755 6.42 100.915 7.12 ;
            RECT 101.265 5.875 101.425 6.68 ;
            RECT 101.775 6.42 101.935 7.12 ;
            RECT 102.285 5.875 102.445 6.68 ;
            RECT 102.795 6.42 102.955 7.12 ;
            RECT 103.305 5.875 103.465 6.68 ;
            RECT 103.815 6.42 103.975 7.12 ;
            RECT 104.325 5.875 104.485 6.68 ;
            RECT 104.835 6.42 104.995 7.12 ;
            RECT 105.345 5.875 105.505 6.68 ;
            RECT 105.855 6.42 106.015 7.12 ;
            RECT 106.365 5.875 106.525 6.68 ;
            RECT 106.875 6.42 107.035 7.12 ;
            RECT 107.385 5.875 107.545 6.68 ;
            RECT 107.895 6.42 108.055 7.12 ;
            RECT 108.405 5.875 108.565 6.68 ;
            RECT 108.915 6.42 109.075 7.12 ;
            RECT 84.945 5.875 108.565 6.085 ;
            RECT 84.435 6.91 109.075 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 2.545 4.38 2.705 5.26 ;
            RECT 1.425 5.05 2.705 5.26 ;
            RECT 109.775 5.875 110.205 6.085 ;
            RECT 109.875 6.42 110.035 7.12 ;
            RECT 110.385 5.875 110.545 6.68 ;
            RECT 110.895 6.42 111.055 7.12 ;
            RECT 111.405 5.875 111.565 6.68 ;
            RECT 111.915 6.42 112.075 7.12 ;
            RECT 112.425 5.875 112.585 6.68 ;
            RECT 112.935 6.42 113.095 7.12 ;
            RECT 113.445 5.875 113.605 6.68 ;
            RECT 113.955 6.42 114.115 7.12 ;
            RECT 114.465 5.875 114.625 6.68 ;
            RECT 114.975 6.42 115.135 7.12 ;
            RECT 115.485 5.875 115.645 6.68 ;
            RECT 115.995 6.42 116.155 7.12 ;
            RECT 116.505 5.875 116.665 6.68 ;
            RECT 117.015 6.42 117.175 7.12 ;
            RECT 117.525 5.875 117.685 6.68 ;
            RECT 118.035 6.42 118.195 7.12 ;
            RECT 118.545 5.875 118.705 6.68 ;
            RECT 119.055 6.42 119.215 7.12 ;
            RECT 119.565 5.875 119.725 6.68 ;
            RECT 120.075 6.42 120.235 7.12 ;
            RECT 120.585 5.875 120.745 6.68 ;
            RECT 121.095 6.42 121.255 7.12 ;
            RECT 121.605 5.875 121.765 6.68 ;
            RECT 122.115 6.42 122.275 7.12 ;
            RECT 122.625 5.875 122.785 6.68 ;
            RECT 123.135 6.42 123.295 7.12 ;
            RECT 123.645 5.875 123.805 6.68 ;
            RECT 124.155 6.42 124.315 7.12 ;
            RECT 124.665 5.875 124.825 6.68 ;
            RECT 125.175 6.42 125.335 7.12 ;
            RECT 125.685 5.875 125.845 6.68 ;
            RECT 126.195 6.42 126.355 7.12 ;
            RECT 126.705 5.875 126.865 6.68 ;
            RECT 127.215 6.42 127.375 7.12 ;
            RECT 127.725 5.875 127.885 6.68 ;
            RECT 128.235 6.42 128.395 7.12 ;
            RECT 128.745 5.875 128.905 6.68 ;
            RECT 129.255 6.42 129.415 7.12 ;
            RECT 129.765 5.875 129.925 6.68 ;
            RECT 130.275 6.42 130.435 7.12 ;
            RECT 130.785 5.875 130.945 6.68 ;
            RECT 131.295 6.42 131.455 7.12 ;
            RECT 131.805 5.875 131.965 6.68 ;
            RECT 132.315 6.42 132.475 7.12 ;
            RECT 132.825 5.875 132.985 6.68 ;
            RECT 133.335 6.42 133.495 7.12 ;
            RECT 133.845 5.875 134.005 6.68 ;
            RECT 134.355 6.42 134.515 7.12 ;
            RECT 110.385 5.875 134.005 6.085 ;
            RECT 109.875 6.91 134.515 7.12 ;
            RECT 3.695 5.05 4.125 5.26 ;
            RECT 4.305 4.38 4.465 5.26 ;
            RECT 5.425 4.38 5.585 5.26 ;
            RECT 4.305 5.05 5.585 5.26 ;
            RECT 111.795 0.44 111.955 1.14 ;
            RECT 112.305 0.88 112.465 1.685 ;
            RECT 112.815 0.44 112.975 1.14 ;
            RECT 113.325 0.88 113.485 1.685 ;
            RECT 113.835 0.44 113.995 1.14 ;
            RECT 114.345 0.88 114.505 1.685 ;
            RECT 114.855 0.44 115.015 1.14 ;
            RECT 115.365 0.88 115.525 1.685 ;
            RECT 115.875 0.44 116.035 1.14 ;
            RECT 116.385 0.88 116.545 1.685 ;
            RECT 116.895 0.44 117.055 1.14 ;
            RECT 117.405 0.88 117.565 1.685 ;
            RECT 117.915 0.44 118.075 1.14 ;
            RECT 118.425 0.88 118.585 1.685 ;
            RECT 118.935 0.44 119.095 1.14 ;
            RECT 119.445 0.88 119.605 1.685 ;
            RECT 119.955 0.44 120.115 1.14 ;
            RECT 120.465 0.88 120.625 1.685 ;
            RECT 120.975 0.44 121.135 1.14 ;
            RECT 121.485 0.88 121.645 1.685 ;
            RECT 121.995 0.44 122.155 1.14 ;
            RECT 122.505 0.88 122.665 1.685 ;
            RECT 123.015 0.44 123.175 1.14 ;
            RECT 123.525 0.88 123.685 1.685 ;
            RECT 124.035 0.44 124.195 1.14 ;
            RECT 124.545 0.88 124.705 1.685 ;
            RECT 125.055 0.44 125.215 1.14 ;
            RECT 125.565 0.88 125.725 1.685 ;
            RECT 126.075 0.44 126.235 1.14 ;
            RECT 126.585 0.88 126.745 1.685 ;
            RECT 127.095 0.44 127.255 1.14 ;
            RECT 127.605 0.88 127.765 1.685 ;
            RECT 128.115 0.44 128.275 1.14 ;
            RECT 128.625 0.88 128.785 1.685 ;
            RECT 129.135 0.44 129.295 1.14 ;
            RECT 129.645 0.88 129.805 1.685 ;
            RECT 130.155 0.44 130.315 1.14 ;
            RECT 130.665 0.88 130.825 1.685 ;
            RECT 131.175 0.44 131.335 1.14 ;
            RECT 131.685 0.88 131.845 1.685 ;
            RECT 132.195 0.44 132.355 1.14 ;
            RECT 132.705 0.88 132.865 1.685 ;
            RECT 133.215 0.44 133.375 1.14 ;
            RECT 133.725 0.88 133.885 1.685 ;
            RECT 134.235 0.44 134.395 1.14 ;
            RECT 134.745 0.88 134.905 1.685 ;
            RECT 135.255 0.44 135.415 1.14 ;
            RECT 135.765 0.88 135.925 1.685 ;
            RECT 136.275 0.44 136.435 1.14 ;
            RECT 112.305 1.475 135.925 1.685 ;
            RECT 111.795 0.44 136.435 0.65 ;
            RECT 135.315 6.42 135.475 7.12 ;
            RECT 135.825 5.875 135.985 6.68 ;
            RECT 136.335 6.42 136.495 7.12 ;
            RECT 136.845 5.875 137.005 6.68 ;
            RECT 137.355 6.42 137.515 7.12 ;
            RECT 137.865 5.875 138.025 6.68 ;
            RECT 138.375 6.42 138.535 7.12 ;
            RECT 138.885 5.875 139.045 6.68 ;
            RECT 139.395 6.42 139.555 7.12 ;
            RECT 139.905 5.875 140.065 6.68 ;
            RECT 140.415 6.42 140.575 7.12 ;
            RECT 140.925 5.875 141.085 6.68 ;
            RECT 141.435 6.42 141.595 7.12 ;
            RECT 141.945 5.875 142.105 6.68 ;
            RECT 142.455 6.42 142.615 7.12 ;
            RECT 142.965 5.875 143.125 6.68 ;
            RECT 143.475 6.42 143.635 7.12 ;
            RECT 143.985 5.875 144.145 6.68 ;
            RECT 144.495 6.42 144.655 7.12 ;
            RECT 145.005 5.875 145.165 6.68 ;
            RECT 145.515 6.42 145.675 7.12 ;
            RECT 146.025 5.875 146.185 6.68 ;
            RECT 146.535 6.42 146.695 7.12 ;
            RECT 147.045 5.875 147.205 6.68 ;
            RECT 147.555 6.42 147.715 7.12 ;
            RECT 148.065 5.875 148.225 6.68 ;
            RECT 148.575 6.42 148.735 7.12 ;
            RECT 149.085 5.875 149.245 6.68 ;
            RECT 149.595 6.42 149.755 7.12 ;
            RECT 150.105 5.875 150.265 6.68 ;
            RECT 150.615 6.42 150.775 7.12 ;
            RECT 151.125 5.875 151.285 6.68 ;
            RECT 151.635 6.42 151.795 7.12 ;
            RECT 152.145 5.875 152.305 6.68 ;
            RECT 152.655 6.42 152.815 7.12 ;
            RECT 153.165 5.875 153.325 6.68 ;
            RECT 153.675 6.42 153.835 7.12 ;
            RECT 154.185 5.875 154.345 6.68 ;
            RECT 154.695 6.42 154.855 7.12 ;
            RECT 155.205 5.875 155.365 6.68 ;
            RECT 155.715 6.42 155.875 7.12 ;
            RECT 156.225 5.875 156.385 6.68 ;
            RECT 156.735 6.42 156.895 7.12 ;
            RECT 157.245 5.875 157.405 6.68 ;
            RECT 157.755 6.42 157.915 7.12 ;
            RECT 158.265 5.875 158.425 6.68 ;
            RECT 158.775 6.42 158.935 7.12 ;
            RECT 159.285 5.875 159.445 6.68 ;
            RECT 159.795 6.42 159.955 7.12 ;
            RECT 135.825 5.875 159.445 6.085 ;
            RECT 135.315 6.91 159.955 7.12 ;
        LAYER Metal2 ;
            RECT 97.34 1.535 97.54 3.215 ;
            RECT 109.82 1.535 110.02 6.125 ;
            RECT 84.38 4.055 84.58 6.125 ;
            RECT 106.94 3.215 107.14 4.345 ;
            RECT 111.26 1.435 111.46 3.505 ;
            RECT 45.5 1.435 45.7 3.505 ;
            RECT 50.3 5.57 50.5 6.29 ;
            RECT 100.22 4.345 100.42 6.025 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 1.34 4.475 1.54 6.025 ;
            RECT 99.26 3.215 99.46 4.765 ;
            RECT 2.78 1.435 2.98 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 3.74 2.795 3.94 5.3 ;
            RECT 82.46 5.315 82.66 6.125 ;
            RECT 112.22 0.275 112.42 5.605 ;
            RECT 24.38 2.375 24.58 6.125 ;
            RECT 45.98 0.275 46.18 2.665 ;
            RECT 77.18 1.435 77.38 3.925 ;
            RECT 108.38 3.635 108.58 7.285 ;
            RECT 110.3 6.715 110.5 7.44 ;
            RECT 48.86 5.735 49.06 6.865 ;
            RECT 51.26 6.57 51.46 7.29 ;
            RECT 109.34 1.435 109.54 3.925 ;
            RECT 135.74 3.635 135.94 7.285 ;
            RECT 2.3 4.895 2.5 6.445 ;
            RECT 107.9 4.055 108.1 6.445 ;
            RECT 5.18 1.955 5.38 5.3 ;
            RECT 119.42 1.435 119.62 3.215 ;
            RECT 120.86 1.955 121.06 6.125 ;
            RECT 136.22 5.57 136.42 6.29 ;
        LAYER Metal3 ;
            RECT 97.295 1.58 110.065 1.78 ;
            RECT 84.335 4.1 97.105 4.3 ;
            RECT 106.895 3.26 111.505 3.46 ;
            RECT 98.735 4.1 107.185 4.3 ;
            RECT 45.455 3.26 98.545 3.46 ;
            RECT 50.255 5.78 100.465 5.98 ;
            RECT 99.215 3.26 99.985 3.46 ;
            RECT 1.295 4.52 99.505 4.72 ;
            RECT 0.815 5.78 1.585 5.98 ;
            RECT 82.415 5.36 112.465 5.56 ;
            RECT 24.335 2.42 46.225 2.62 ;
            RECT 77.135 3.68 108.625 3.88 ;
            RECT 108.335 7.04 110.545 7.24 ;
            RECT 48.815 6.62 51.505 6.82 ;
            RECT 109.295 3.68 135.985 3.88 ;
            RECT 107.855 4.1 120.145 4.3 ;
            RECT 2.255 6.2 108.145 6.4 ;
            RECT 5.135 2 121.105 2.2 ;
            RECT 120.815 5.78 136.465 5.98 ;
    END
END mcml_and3_x4
END LIBRARY

