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
    SIZE 162.72 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 97.82 3.215 98.02 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 98.3 3.215 98.5 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 99.26 3.215 99.46 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 99.74 3.215 99.94 4.345 ;
        END
    END B_N
    PIN C_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 100.7 3.215 100.9 4.345 ;
        END
    END C_P
    PIN C_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 101.18 3.215 101.38 4.345 ;
        END
    END C_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 120.38 3.215 120.58 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 120.86 3.215 121.06 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 162.72 0.22 ;
                RECT 0 7.34 162.72 7.78 ;
                RECT 0.09 1.865 162.63 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 162.42 0 162.63 2.075 ;
                RECT 0.09 5.485 162.63 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 162.42 5.59 162.63 7.665 ;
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
                RECT 0 3.56 162.72 4 ;
                RECT 51.695 5.875 52.125 6.085 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 1.985 3.78 2.145 4.64 ;
                RECT 3.105 3.78 3.265 4.64 ;
                RECT 3.745 3.78 3.905 4.64 ;
                RECT 4.865 3.78 5.025 4.64 ;
                RECT 5.985 3.78 6.145 4.64 ;
                RECT 112.655 1.475 113.085 1.685 ;
                RECT 136.175 5.875 136.605 6.085 ;
            LAYER Metal2 ;
                RECT 51.74 2.375 51.94 6.125 ;
                RECT 112.7 1.435 112.9 2.665 ;
                RECT 136.22 2.375 136.42 6.125 ;
            LAYER Metal3 ;
                RECT 51.695 2.42 136.465 2.62 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 162.72 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 162.72 3.04 ;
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
            RECT 1.425 5.875 25.045 6.085 ;
            RECT 0.915 6.91 25.555 7.12 ;
            RECT 26.255 5.875 26.685 6.085 ;
            RECT 26.355 6.44 26.515 7.12 ;
            RECT 26.865 5.875 27.025 6.7 ;
            RECT 27.375 6.44 27.535 7.12 ;
            RECT 27.885 5.875 28.045 6.7 ;
            RECT 28.395 6.44 28.555 7.12 ;
            RECT 28.905 5.875 29.065 6.7 ;
            RECT 29.415 6.44 29.575 7.12 ;
            RECT 29.925 5.875 30.085 6.7 ;
            RECT 30.435 6.44 30.595 7.12 ;
            RECT 30.945 5.875 31.105 6.7 ;
            RECT 31.455 6.44 31.615 7.12 ;
            RECT 31.965 5.875 32.125 6.7 ;
            RECT 32.475 6.44 32.635 7.12 ;
            RECT 32.985 5.875 33.145 6.7 ;
            RECT 33.495 6.44 33.655 7.12 ;
            RECT 34.005 5.875 34.165 6.7 ;
            RECT 34.515 6.44 34.675 7.12 ;
            RECT 35.025 5.875 35.185 6.7 ;
            RECT 35.535 6.44 35.695 7.12 ;
            RECT 36.045 5.875 36.205 6.7 ;
            RECT 36.555 6.44 36.715 7.12 ;
            RECT 37.065 5.875 37.225 6.7 ;
            RECT 37.575 6.44 37.735 7.12 ;
            RECT 38.085 5.875 38.245 6.7 ;
            RECT 38.595 6.44 38.755 7.12 ;
            RECT 39.105 5.875 39.265 6.7 ;
            RECT 39.615 6.44 39.775 7.12 ;
            RECT 40.125 5.875 40.285 6.7 ;
            RECT 40.635 6.44 40.795 7.12 ;
            RECT 41.145 5.875 41.305 6.7 ;
            RECT 41.655 6.44 41.815 7.12 ;
            RECT 42.165 5.875 42.325 6.7 ;
            RECT 42.675 6.44 42.835 7.12 ;
            RECT 43.185 5.875 43.345 6.7 ;
            RECT 43.695 6.44 43.855 7.12 ;
            RECT 44.205 5.875 44.365 6.7 ;
            RECT 44.715 6.44 44.875 7.12 ;
            RECT 45.225 5.875 45.385 6.7 ;
            RECT 45.735 6.44 45.895 7.12 ;
            RECT 46.245 5.875 46.405 6.7 ;
            RECT 46.755 6.44 46.915 7.12 ;
            RECT 47.265 5.875 47.425 6.7 ;
            RECT 47.775 6.44 47.935 7.12 ;
            RECT 48.285 5.875 48.445 6.7 ;
            RECT 48.795 6.44 48.955 7.12 ;
            RECT 49.305 5.875 49.465 6.7 ;
            RECT 49.815 6.44 49.975 7.12 ;
            RECT 50.325 5.875 50.485 6.7 ;
            RECT 50.835 6.44 50.995 7.12 ;
            RECT 26.865 5.875 50.485 6.085 ;
            RECT 26.355 6.91 50.995 7.12 ;
            RECT 45.455 1.475 45.885 1.685 ;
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
            RECT 46.065 1.475 77.845 1.685 ;
            RECT 45.555 0.44 78.355 0.65 ;
            RECT 79.055 1.475 79.485 1.685 ;
            RECT 79.155 0.44 79.315 1.175 ;
            RECT 79.665 0.915 79.825 1.685 ;
            RECT 80.175 0.44 80.335 1.175 ;
            RECT 80.685 0.915 80.845 1.685 ;
            RECT 81.195 0.44 81.355 1.175 ;
            RECT 81.705 0.915 81.865 1.685 ;
            RECT 82.215 0.44 82.375 1.175 ;
            RECT 82.725 0.915 82.885 1.685 ;
            RECT 83.235 0.44 83.395 1.175 ;
            RECT 83.745 0.915 83.905 1.685 ;
            RECT 84.255 0.44 84.415 1.175 ;
            RECT 84.765 0.915 84.925 1.685 ;
            RECT 85.275 0.44 85.435 1.175 ;
            RECT 85.785 0.915 85.945 1.685 ;
            RECT 86.295 0.44 86.455 1.175 ;
            RECT 86.805 0.915 86.965 1.685 ;
            RECT 87.315 0.44 87.475 1.175 ;
            RECT 87.825 0.915 87.985 1.685 ;
            RECT 88.335 0.44 88.495 1.175 ;
            RECT 88.845 0.915 89.005 1.685 ;
            RECT 89.355 0.44 89.515 1.175 ;
            RECT 89.865 0.915 90.025 1.685 ;
            RECT 90.375 0.44 90.535 1.175 ;
            RECT 90.885 0.915 91.045 1.685 ;
            RECT 91.395 0.44 91.555 1.175 ;
            RECT 91.905 0.915 92.065 1.685 ;
            RECT 92.415 0.44 92.575 1.175 ;
            RECT 92.925 0.915 93.085 1.685 ;
            RECT 93.435 0.44 93.595 1.175 ;
            RECT 93.945 0.915 94.105 1.685 ;
            RECT 94.455 0.44 94.615 1.175 ;
            RECT 94.965 0.915 95.125 1.685 ;
            RECT 95.475 0.44 95.635 1.175 ;
            RECT 95.985 0.915 96.145 1.685 ;
            RECT 96.495 0.44 96.655 1.175 ;
            RECT 97.005 0.915 97.165 1.685 ;
            RECT 97.515 0.44 97.675 1.175 ;
            RECT 98.025 0.915 98.185 1.685 ;
            RECT 98.535 0.44 98.695 1.175 ;
            RECT 99.045 0.915 99.205 1.685 ;
            RECT 99.555 0.44 99.715 1.175 ;
            RECT 100.065 0.915 100.225 1.685 ;
            RECT 100.575 0.44 100.735 1.175 ;
            RECT 101.085 0.915 101.245 1.685 ;
            RECT 101.595 0.44 101.755 1.175 ;
            RECT 102.105 0.915 102.265 1.685 ;
            RECT 102.615 0.44 102.775 1.175 ;
            RECT 103.125 0.915 103.285 1.685 ;
            RECT 103.635 0.44 103.795 1.175 ;
            RECT 104.145 0.915 104.305 1.685 ;
            RECT 104.655 0.44 104.815 1.175 ;
            RECT 105.165 0.915 105.325 1.685 ;
            RECT 105.675 0.44 105.835 1.175 ;
            RECT 106.185 0.915 106.345 1.685 ;
            RECT 106.695 0.44 106.855 1.175 ;
            RECT 107.205 0.915 107.365 1.685 ;
            RECT 107.715 0.44 107.875 1.175 ;
            RECT 108.225 0.915 108.385 1.685 ;
            RECT 108.735 0.44 108.895 1.175 ;
            RECT 109.245 0.915 109.405 1.685 ;
            RECT 109.755 0.44 109.915 1.175 ;
            RECT 110.265 0.915 110.425 1.685 ;
            RECT 110.775 0.44 110.935 1.175 ;
            RECT 111.285 0.915 111.445 1.685 ;
            RECT 111.795 0.44 111.955 1.175 ;
            RECT 79.665 1.475 111.445 1.685 ;
            RECT 79.155 0.44 111.955 0.65 ;
            RECT 51.795 6.385 51.955 7.12 ;
            RECT 52.305 5.875 52.465 6.645 ;
            RECT 52.815 6.385 52.975 7.12 ;
            RECT 53.325 5.875 53.485 6.645 ;
            RECT 53.835 6.385 53.995 7.12 ;
            RECT 54.345 5.875 54.505 6.645 ;
            RECT 54.855 6.385 55.015 7.12 ;
            RECT 55.365 5.875 55.525 6.645 ;
            RECT 55.875 6.385 56.035 7.12 ;
            RECT 56.385 5.875 56.545 6.645 ;
            RECT 56.895 6.385 57.055 7.12 ;
            RECT 57.405 5.875 57.565 6.645 ;
            RECT 57.915 6.385 58.075 7.12 ;
            RECT 58.425 5.875 58.585 6.645 ;
            RECT 58.935 6.385 59.095 7.12 ;
            RECT 59.445 5.875 59.605 6.645 ;
            RECT 59.955 6.385 60.115 7.12 ;
            RECT 60.465 5.875 60.625 6.645 ;
            RECT 60.975 6.385 61.135 7.12 ;
            RECT 61.485 5.875 61.645 6.645 ;
            RECT 61.995 6.385 62.155 7.12 ;
            RECT 62.505 5.875 62.665 6.645 ;
            RECT 63.015 6.385 63.175 7.12 ;
            RECT 63.525 5.875 63.685 6.645 ;
            RECT 64.035 6.385 64.195 7.12 ;
            RECT 64.545 5.875 64.705 6.645 ;
            RECT 65.055 6.385 65.215 7.12 ;
            RECT 65.565 5.875 65.725 6.645 ;
            RECT 66.075 6.385 66.235 7.12 ;
            RECT 66.585 5.875 66.745 6.645 ;
            RECT 67.095 6.385 67.255 7.12 ;
            RECT 67.605 5.875 67.765 6.645 ;
            RECT 68.115 6.385 68.275 7.12 ;
            RECT 68.625 5.875 68.785 6.645 ;
            RECT 69.135 6.385 69.295 7.12 ;
            RECT 69.645 5.875 69.805 6.645 ;
            RECT 70.155 6.385 70.315 7.12 ;
            RECT 70.665 5.875 70.825 6.645 ;
            RECT 71.175 6.385 71.335 7.12 ;
            RECT 71.685 5.875 71.845 6.645 ;
            RECT 72.195 6.385 72.355 7.12 ;
            RECT 72.705 5.875 72.865 6.645 ;
            RECT 73.215 6.385 73.375 7.12 ;
            RECT 73.725 5.875 73.885 6.645 ;
            RECT 74.235 6.385 74.395 7.12 ;
            RECT 74.745 5.875 74.905 6.645 ;
            RECT 75.255 6.385 75.415 7.12 ;
            RECT 75.765 5.875 75.925 6.645 ;
            RECT 76.275 6.385 76.435 7.12 ;
            RECT 76.785 5.875 76.945 6.645 ;
            RECT 77.295 6.385 77.455 7.12 ;
            RECT 77.805 5.875 77.965 6.645 ;
            RECT 78.315 6.385 78.475 7.12 ;
            RECT 78.825 5.875 78.985 6.645 ;
            RECT 79.335 6.385 79.495 7.12 ;
            RECT 79.845 5.875 80.005 6.645 ;
            RECT 80.355 6.385 80.515 7.12 ;
            RECT 80.865 5.875 81.025 6.645 ;
            RECT 81.375 6.385 81.535 7.12 ;
            RECT 81.885 5.875 82.045 6.645 ;
            RECT 82.395 6.385 82.555 7.12 ;
            RECT 82.905 5.875 83.065 6.645 ;
            RECT 83.415 6.385 83.575 7.12 ;
            RECT 83.925 5.875 84.085 6.645 ;
            RECT 84.435 6.385 84.595 7.12 ;
            RECT 52.305 5.875 84.085 6.085 ;
            RECT 51.795 6.91 84.595 7.12 ;
            RECT 85.295 5.875 85.725 6.085 ;
            RECT 85.395 6.42 85.555 7.12 ;
            RECT 85.905 5.875 86.065 6.68 ;
            RECT 86.415 6.42 86.575 7.12 ;
            RECT 86.925 5.875 87.085 6.68 ;
            RECT 87.435 6.42 87.595 7.12 ;
            RECT 87.945 5.875 88.105 6.68 ;
            RECT 88.455 6.42 88.615 7.12 ;
            RECT 88.965 5.875 89.125 6.68 ;
            RECT 89.475 6.42 89.635 7.12 ;
            RECT 89.985 5.875 90.145 6.68 ;
            RECT 90.495 6.42 90.655 7.12 ;
            RECT 91.005 5.875 91.165 6.68 ;
            RECT 91.515 6.42 91.675 7.12 ;
            RECT 92.025 5.875 92.185 6.68 ;
            RECT 92.535 6.42 92.695 7.12 ;
            RECT 93.045 5.875 93.205 6.68 ;
            RECT 93.555 6.42 93.715 7.12 ;
            RECT 94.065 5.875 94.225 6.68 ;
            RECT 94.575 6.42 94.735 7.12 ;
            RECT 95.085 5.875 95.245 6.68 ;
            RECT 95.595 6.42 95.755 7.12 ;
            RECT 96.105 5.875 96.265 6.68 ;
            RECT 96.615 6.42 96.775 7.12 ;
            RECT 97.125 5.875 97.285 6.68 ;
            RECT 97.635 6.42 97.795 7.12 ;
            RECT 98.145 5.875 98.305 6.68 ;
            RECT 98.655 6.42 98.815 7.12 ;
            RECT 99.165 5.875 99.325 6.68 ;
            RECT 99.675 6.42 99.835 7.12 ;
            RECT 100.185 5.875 100.345 6.68 ;
            RECT 100.695 6.42 100.855 7.12 ;
            RECT 101.205 5.875 101.365 6.68 ;
            RECT 101.715 6.42 101.875 7.12 ;
            RECT 102.225 5.875 102.385 6.68 ;
            RECT 102.735 6.42 102.895 7.12 ;
            RECT 103.245 5.875 103.405 6.68 ;
            RECT 103.755 6.42 103.915 7.12 ;
            RECT 104.265 5.875 104.425 6.68 ;
            RECT 104.775 6.42 104.935 7.12 ;
            RECT 105.285 5.875 105.445 6.68 ;
            RECT 105.795 6.42 105.955 7.12 ;
            RECT 106.305 5.875 106.465 6.68 ;
            RECT 106.815 6.42 106.975 7.12 ;
            RECT 107.325 5.875 107.485 6.68 ;
            RECT 107.835 6.42 107.995 7.12 ;
            RECT 108.345 5.875 108.505 6.68 ;
            RECT 108.855 6.42 109.015 7.12 ;
            RECT 109.365 5.875 109.525 6.68 ;
            RECT 109.875 6.42 110.035 7.12 ;
            RECT 85.905 5.875 109.525 6.085 ;
            RECT 85.395 6.91 110.035 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 2.545 4.38 2.705 5.26 ;
            RECT 1.425 5.05 2.705 5.26 ;
            RECT 110.735 5.875 111.165 6.085 ;
            RECT 110.835 6.42 110.995 7.12 ;
            RECT 111.345 5.875 111.505 6.68 ;
            RECT 111.855 6.42 112.015 7.12 ;
            RECT 112.365 5.875 112.525 6.68 ;
            RECT 112.875 6.42 113.035 7.12 ;
            RECT 113.385 5.875 113.545 6.68 ;
            RECT 113.895 6.42 114.055 7.12 ;
            RECT 114.405 5.875 114.565 6.68 ;
            RECT 114.915 6.42 115.075 7.12 ;
            RECT 115.425 5.875 115.585 6.68 ;
            RECT 115.935 6.42 116.095 7.12 ;
            RECT 116.445 5.875 116.605 6.68 ;
            RECT 116.955 6.42 117.115 7.12 ;
            RECT 117.465 5.875 117.625 6.68 ;
            RECT 117.975 6.42 118.135 7.12 ;
            RECT 118.485 5.875 118.645 6.68 ;
            RECT 118.995 6.42 119.155 7.12 ;
            RECT 119.505 5.875 119.665 6.68 ;
            RECT 120.015 6.42 120.175 7.12 ;
            RECT 120.525 5.875 120.685 6.68 ;
            RECT 121.035 6.42 121.195 7.12 ;
            RECT 121.545 5.875 121.705 6.68 ;
            RECT 122.055 6.42 122.215 7.12 ;
            RECT 122.565 5.875 122.725 6.68 ;
            RECT 123.075 6.42 123.235 7.12 ;
            RECT 123.585 5.875 123.745 6.68 ;
            RECT 124.095 6.42 124.255 7.12 ;
            RECT 124.605 5.875 124.765 6.68 ;
            RECT 125.115 6.42 125.275 7.12 ;
            RECT 125.625 5.875 125.785 6.68 ;
            RECT 126.135 6.42 126.295 7.12 ;
            RECT 126.645 5.875 126.805 6.68 ;
            RECT 127.155 6.42 127.315 7.12 ;
            RECT 127.665 5.875 127.825 6.68 ;
            RECT 128.175 6.42 128.335 7.12 ;
            RECT 128.685 5.875 128.845 6.68 ;
            RECT 129.195 6.42 129.355 7.12 ;
            RECT 129.705 5.875 129.865 6.68 ;
            RECT 130.215 6.42 130.375 7.12 ;
            RECT 130.725 5.875 130.885 6.68 ;
            RECT 131.235 6.42 131.395 7.12 ;
            RECT 131.745 5.875 131.905 6.68 ;
            RECT 132.255 6.42 132.415 7.12 ;
            RECT 132.765 5.875 132.925 6.68 ;
            RECT 133.275 6.42 133.435 7.12 ;
            RECT 133.785 5.875 133.945 6.68 ;
            RECT 134.295 6.42 134.455 7.12 ;
            RECT 134.805 5.875 134.965 6.68 ;
            RECT 135.315 6.42 135.475 7.12 ;
            RECT 111.345 5.875 134.965 6.085 ;
            RECT 110.835 6.91 135.475 7.12 ;
            RECT 3.695 5.05 4.125 5.26 ;
            RECT 4.305 4.38 4.465 5.26 ;
            RECT 5.425 4.38 5.585 5.26 ;
            RECT 4.305 5.05 5.585 5.26 ;
            RECT 112.755 0.44 112.915 1.14 ;
            RECT 113.265 0.88 113.425 1.685 ;
            RECT 113.775 0.44 113.935 1.14 ;
            RECT 114.285 0.88 114.445 1.685 ;
            RECT 114.795 0.44 114.955 1.14 ;
            RECT 115.305 0.88 115.465 1.685 ;
            RECT 115.815 0.44 115.975 1.14 ;
            RECT 116.325 0.88 116.485 1.685 ;
            RECT 116.835 0.44 116.995 1.14 ;
            RECT 117.345 0.88 117.505 1.685 ;
            RECT 117.855 0.44 118.015 1.14 ;
            RECT 118.365 0.88 118.525 1.685 ;
            RECT 118.875 0.44 119.035 1.14 ;
            RECT 119.385 0.88 119.545 1.685 ;
            RECT 119.895 0.44 120.055 1.14 ;
            RECT 120.405 0.88 120.565 1.685 ;
            RECT 120.915 0.44 121.075 1.14 ;
            RECT 121.425 0.88 121.585 1.685 ;
            RECT 121.935 0.44 122.095 1.14 ;
            RECT 122.445 0.88 122.605 1.685 ;
            RECT 122.955 0.44 123.115 1.14 ;
            RECT 123.465 0.88 123.625 1.685 ;
            RECT 123.975 0.44 124.135 1.14 ;
            RECT 124.485 0.88 124.645 1.685 ;
            RECT 124.995 0.44 125.155 1.14 ;
            RECT 125.505 0.88 125.665 1.685 ;
            RECT 126.015 0.44 126.175 1.14 ;
            RECT 126.525 0.88 126.685 1.685 ;
            RECT 127.035 0.44 127.195 1.14 ;
            RECT 127.545 0.88 127.705 1.685 ;
            RECT 128.055 0.44 128.215 1.14 ;
            RECT 128.565 0.88 128.725 1.685 ;
            RECT 129.075 0.44 129.235 1.14 ;
            RECT 129.585 0.88 129.745 1.685 ;
            RECT 130.095 0.44 130.255 1.14 ;
            RECT 130.605 0.88 130.765 1.685 ;
            RECT 131.115 0.44 131.275 1.14 ;
            RECT 131.625 0.88 131.785 1.685 ;
            RECT 132.135 0.44 132.295 1.14 ;
            RECT 132.645 0.88 132.805 1.685 ;
            RECT 133.155 0.44 133.315 1.14 ;
            RECT 133.665 0.88 133.825 1.685 ;
            RECT 134.175 0.44 134.335 1.14 ;
            RECT 134.685 0.88 134.845 1.685 ;
            RECT 135.195 0.44 135.355 1.14 ;
            RECT 135.705 0.88 135.865 1.685 ;
            RECT 136.215 0.44 136.375 1.14 ;
            RECT 136.725 0.88 136.885 1.685 ;
            RECT 137.235 0.44 137.395 1.14 ;
            RECT 113.265 1.475 136.885 1.685 ;
            RECT 112.755 0.44 137.395 0.65 ;
            RECT 136.275 6.42 136.435 7.12 ;
            RECT 136.785 5.875 136.945 6.68 ;
            RECT 137.295 6.42 137.455 7.12 ;
            RECT 137.805 5.875 137.965 6.68 ;
            RECT 138.315 6.42 138.475 7.12 ;
            RECT 138.825 5.875 138.985 6.68 ;
            RECT 139.335 6.42 139.495 7.12 ;
            RECT 139.845 5.875 140.005 6.68 ;
            RECT 140.355 6.42 140.515 7.12 ;
            RECT 140.865 5.875 141.025 6.68 ;
            RECT 141.375 6.42 141.535 7.12 ;
            RECT 141.885 5.875 142.045 6.68 ;
            RECT 142.395 6.42 142.555 7.12 ;
            RECT 142.905 5.875 143.065 6.68 ;
            RECT 143.415 6.42 143.575 7.12 ;
            RECT 143.925 5.875 144.085 6.68 ;
            RECT 144.435 6.42 144.595 7.12 ;
            RECT 144.945 5.875 145.105 6.68 ;
            RECT 145.455 6.42 145.615 7.12 ;
            RECT 145.965 5.875 146.125 6.68 ;
            RECT 146.475 6.42 146.635 7.12 ;
            RECT 146.985 5.875 147.145 6.68 ;
            RECT 147.495 6.42 147.655 7.12 ;
            RECT 148.005 5.875 148.165 6.68 ;
            RECT 148.515 6.42 148.675 7.12 ;
            RECT 149.025 5.875 149.185 6.68 ;
            RECT 149.535 6.42 149.695 7.12 ;
            RECT 150.045 5.875 150.205 6.68 ;
            RECT 150.555 6.42 150.715 7.12 ;
            RECT 151.065 5.875 151.225 6.68 ;
            RECT 151.575 6.42 151.735 7.12 ;
            RECT 152.085 5.875 152.245 6.68 ;
            RECT 152.595 6.42 152.755 7.12 ;
            RECT 153.105 5.875 153.265 6.68 ;
            RECT 153.615 6.42 153.775 7.12 ;
            RECT 154.125 5.875 154.285 6.68 ;
            RECT 154.635 6.42 154.795 7.12 ;
            RECT 155.145 5.875 155.305 6.68 ;
            RECT 155.655 6.42 155.815 7.12 ;
            RECT 156.165 5.875 156.325 6.68 ;
            RECT 156.675 6.42 156.835 7.12 ;
            RECT 157.185 5.875 157.345 6.68 ;
            RECT 157.695 6.42 157.855 7.12 ;
            RECT 158.205 5.875 158.365 6.68 ;
            RECT 158.715 6.42 158.875 7.12 ;
            RECT 159.225 5.875 159.385 6.68 ;
            RECT 159.735 6.42 159.895 7.12 ;
            RECT 160.245 5.875 160.405 6.68 ;
            RECT 160.755 6.42 160.915 7.12 ;
            RECT 136.785 5.875 160.405 6.085 ;
            RECT 136.275 6.91 160.915 7.12 ;
        LAYER Metal2 ;
            RECT 98.3 1.535 98.5 3.215 ;
            RECT 110.78 1.535 110.98 6.125 ;
            RECT 85.34 4.055 85.54 6.125 ;
            RECT 79.1 1.11 79.3 1.83 ;
            RECT 100.22 1.115 100.42 4.345 ;
            RECT 45.5 1.435 45.7 3.505 ;
            RECT 26.3 5.57 26.5 6.29 ;
            RECT 101.18 4.345 101.38 6.025 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 1.34 4.475 1.54 6.025 ;
            RECT 80.54 0.695 80.74 4.765 ;
            RECT 100.7 0.695 100.9 3.215 ;
            RECT 24.86 1.435 25.06 7.285 ;
            RECT 26.78 6.715 26.98 7.44 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 3.74 2.795 3.94 5.3 ;
            RECT 83.42 5.315 83.62 6.125 ;
            RECT 113.18 0.275 113.38 5.605 ;
            RECT 24.38 2.375 24.58 6.125 ;
            RECT 45.98 0.275 46.18 2.665 ;
            RECT 79.58 0.27 79.78 0.99 ;
            RECT 77.18 1.435 77.38 3.925 ;
            RECT 109.34 3.635 109.54 7.285 ;
            RECT 111.26 6.715 111.46 7.44 ;
            RECT 49.82 5.735 50.02 7.285 ;
            RECT 52.22 6.715 52.42 7.44 ;
            RECT 110.3 1.435 110.5 3.505 ;
            RECT 136.7 3.215 136.9 7.285 ;
            RECT 2.3 4.895 2.5 6.445 ;
            RECT 108.86 4.055 109.06 6.445 ;
            RECT 5.18 1.955 5.38 5.3 ;
            RECT 120.38 1.435 120.58 3.215 ;
            RECT 121.82 1.955 122.02 6.125 ;
            RECT 137.18 5.57 137.38 6.29 ;
        LAYER Metal3 ;
            RECT 98.255 1.58 111.025 1.78 ;
            RECT 85.295 4.1 98.065 4.3 ;
            RECT 79.055 1.16 100.465 1.36 ;
            RECT 99.695 4.1 100.465 4.3 ;
            RECT 45.455 3.26 99.505 3.46 ;
            RECT 26.255 5.78 101.425 5.98 ;
            RECT 80.495 0.74 100.945 0.94 ;
            RECT 1.295 4.52 80.785 4.72 ;
            RECT 0.815 5.78 1.585 5.98 ;
            RECT 24.815 7.04 27.025 7.24 ;
            RECT 83.375 5.36 113.425 5.56 ;
            RECT 45.935 0.74 79.825 0.94 ;
            RECT 24.335 2.42 46.225 2.62 ;
            RECT 77.135 3.68 109.585 3.88 ;
            RECT 109.295 7.04 111.505 7.24 ;
            RECT 49.775 7.04 52.465 7.24 ;
            RECT 110.255 3.26 136.945 3.46 ;
            RECT 108.815 4.1 121.105 4.3 ;
            RECT 2.255 6.2 109.105 6.4 ;
            RECT 5.135 2 122.065 2.2 ;
            RECT 121.775 5.78 137.425 5.98 ;
    END
END mcml_and3_x4
END LIBRARY

