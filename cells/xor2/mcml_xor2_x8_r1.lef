VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_xor2_x8_r1
    CLASS CORE  ;
    FOREIGN mcml_xor2_x8_r1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 118.08 BY 3.78 ;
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
                RECT 17.66 2.795 17.86 3.505 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 18.14 2.795 18.34 3.505 ;
        END
    END B_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 19.58 2.795 19.78 3.505 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 20.54 2.795 20.74 3.505 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 118.08 0.22 ;
                RECT 0.09 1.87 117.99 2.03 ;
                RECT 0.09 0 0.25 2.03 ;
                RECT 117.83 0 117.99 2.03 ;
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
                RECT 0 3.56 118.08 4 ;
                RECT 0.775 2.965 0.935 3.78 ;
                RECT 3.035 2.965 3.195 3.78 ;
                RECT 5.295 2.965 5.455 3.78 ;
                RECT 7.555 2.965 7.715 3.78 ;
                RECT 9.815 2.965 9.975 3.78 ;
                RECT 12.075 2.965 12.235 3.78 ;
                RECT 14.335 2.965 14.495 3.78 ;
                RECT 16.595 2.965 16.755 3.78 ;
                RECT 18.855 2.965 19.015 3.78 ;
                RECT 19.495 2.965 19.655 3.78 ;
                RECT 21.755 2.965 21.915 3.78 ;
                RECT 24.015 2.965 24.175 3.78 ;
                RECT 26.275 2.965 26.435 3.78 ;
                RECT 28.535 2.965 28.695 3.78 ;
                RECT 30.795 2.965 30.955 3.78 ;
                RECT 33.055 2.965 33.215 3.78 ;
                RECT 35.315 2.965 35.475 3.78 ;
                RECT 37.575 2.965 37.735 3.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 118.08 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 118.08 3.04 ;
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
            RECT 48.195 1.475 48.625 1.685 ;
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
            RECT 32.145 0.93 32.305 1.685 ;
            RECT 32.655 0.44 32.815 1.19 ;
            RECT 33.165 0.93 33.325 1.685 ;
            RECT 33.675 0.44 33.835 1.19 ;
            RECT 34.185 0.93 34.345 1.685 ;
            RECT 34.695 0.44 34.855 1.19 ;
            RECT 35.205 0.93 35.365 1.685 ;
            RECT 35.715 0.44 35.875 1.19 ;
            RECT 36.225 0.93 36.385 1.685 ;
            RECT 36.735 0.44 36.895 1.19 ;
            RECT 37.245 0.93 37.405 1.685 ;
            RECT 37.755 0.44 37.915 1.19 ;
            RECT 38.265 0.93 38.425 1.685 ;
            RECT 38.775 0.44 38.935 1.19 ;
            RECT 39.285 0.93 39.445 1.685 ;
            RECT 39.795 0.44 39.955 1.19 ;
            RECT 40.305 0.93 40.465 1.685 ;
            RECT 40.815 0.44 40.975 1.19 ;
            RECT 41.325 0.93 41.485 1.685 ;
            RECT 41.835 0.44 41.995 1.19 ;
            RECT 42.345 0.93 42.505 1.685 ;
            RECT 42.855 0.44 43.015 1.19 ;
            RECT 43.365 0.93 43.525 1.685 ;
            RECT 43.875 0.44 44.035 1.19 ;
            RECT 44.385 0.93 44.545 1.685 ;
            RECT 44.895 0.44 45.055 1.19 ;
            RECT 45.405 0.93 45.565 1.685 ;
            RECT 45.915 0.44 46.075 1.19 ;
            RECT 46.425 0.93 46.585 1.685 ;
            RECT 46.935 0.44 47.095 1.19 ;
            RECT 47.445 0.93 47.605 1.685 ;
            RECT 47.955 0.44 48.115 1.19 ;
            RECT 15.825 1.475 31.285 1.685 ;
            RECT 32.145 1.475 47.605 1.685 ;
            RECT 15.315 0.44 48.115 0.65 ;
            RECT 48.815 1.475 49.245 1.685 ;
            RECT 48.915 0.44 49.075 1.19 ;
            RECT 49.425 0.93 49.585 1.685 ;
            RECT 49.935 0.44 50.095 1.19 ;
            RECT 50.445 0.93 50.605 1.685 ;
            RECT 50.955 0.44 51.115 1.19 ;
            RECT 51.465 0.93 51.625 1.685 ;
            RECT 51.975 0.44 52.135 1.19 ;
            RECT 52.485 0.93 52.645 1.685 ;
            RECT 52.995 0.44 53.155 1.19 ;
            RECT 53.505 0.93 53.665 1.685 ;
            RECT 54.015 0.44 54.175 1.19 ;
            RECT 54.525 0.93 54.685 1.685 ;
            RECT 55.035 0.44 55.195 1.19 ;
            RECT 55.545 0.93 55.705 1.685 ;
            RECT 56.055 0.44 56.215 1.19 ;
            RECT 56.565 0.93 56.725 1.685 ;
            RECT 57.075 0.44 57.235 1.19 ;
            RECT 57.585 0.93 57.745 1.685 ;
            RECT 58.095 0.44 58.255 1.19 ;
            RECT 58.605 0.93 58.765 1.685 ;
            RECT 59.115 0.44 59.275 1.19 ;
            RECT 59.625 0.93 59.785 1.685 ;
            RECT 60.135 0.44 60.295 1.19 ;
            RECT 60.645 0.93 60.805 1.685 ;
            RECT 61.155 0.44 61.315 1.19 ;
            RECT 61.665 0.93 61.825 1.685 ;
            RECT 62.175 0.44 62.335 1.19 ;
            RECT 62.685 0.93 62.845 1.685 ;
            RECT 63.195 0.44 63.355 1.19 ;
            RECT 63.705 0.93 63.865 1.685 ;
            RECT 64.215 0.44 64.375 1.19 ;
            RECT 64.725 0.93 64.885 1.685 ;
            RECT 65.235 0.44 65.395 1.19 ;
            RECT 49.425 1.475 64.885 1.685 ;
            RECT 48.915 0.44 65.395 0.65 ;
            RECT 1.295 2.28 1.725 2.49 ;
            RECT 1.905 2.28 2.065 3.225 ;
            RECT 4.165 2.28 4.325 3.225 ;
            RECT 6.425 2.28 6.585 3.225 ;
            RECT 8.685 2.28 8.845 3.225 ;
            RECT 10.945 2.28 11.105 3.225 ;
            RECT 13.205 2.28 13.365 3.225 ;
            RECT 15.465 2.28 15.625 3.225 ;
            RECT 17.725 2.28 17.885 3.225 ;
            RECT 1.905 2.28 17.885 2.49 ;
            RECT 66.095 1.475 66.525 1.685 ;
            RECT 66.195 0.44 66.355 1.19 ;
            RECT 66.705 0.93 66.865 1.685 ;
            RECT 67.215 0.44 67.375 1.19 ;
            RECT 67.725 0.93 67.885 1.685 ;
            RECT 68.235 0.44 68.395 1.19 ;
            RECT 68.745 0.93 68.905 1.685 ;
            RECT 69.255 0.44 69.415 1.19 ;
            RECT 69.765 0.93 69.925 1.685 ;
            RECT 70.275 0.44 70.435 1.19 ;
            RECT 70.785 0.93 70.945 1.685 ;
            RECT 71.295 0.44 71.455 1.19 ;
            RECT 71.805 0.93 71.965 1.685 ;
            RECT 72.315 0.44 72.475 1.19 ;
            RECT 72.825 0.93 72.985 1.685 ;
            RECT 73.335 0.44 73.495 1.19 ;
            RECT 73.845 0.93 74.005 1.685 ;
            RECT 74.355 0.44 74.515 1.19 ;
            RECT 74.865 0.93 75.025 1.685 ;
            RECT 75.375 0.44 75.535 1.19 ;
            RECT 75.885 0.93 76.045 1.685 ;
            RECT 76.395 0.44 76.555 1.19 ;
            RECT 76.905 0.93 77.065 1.685 ;
            RECT 77.415 0.44 77.575 1.19 ;
            RECT 77.925 0.93 78.085 1.685 ;
            RECT 78.435 0.44 78.595 1.19 ;
            RECT 78.945 0.93 79.105 1.685 ;
            RECT 79.455 0.44 79.615 1.19 ;
            RECT 79.965 0.93 80.125 1.685 ;
            RECT 80.475 0.44 80.635 1.19 ;
            RECT 80.985 0.93 81.145 1.685 ;
            RECT 81.495 0.44 81.655 1.19 ;
            RECT 82.005 0.93 82.165 1.685 ;
            RECT 82.515 0.44 82.675 1.19 ;
            RECT 66.705 1.475 82.165 1.685 ;
            RECT 66.195 0.44 82.675 0.65 ;
            RECT 20.015 2.28 20.445 2.49 ;
            RECT 20.625 2.28 20.785 3.225 ;
            RECT 22.885 2.28 23.045 3.225 ;
            RECT 25.145 2.28 25.305 3.225 ;
            RECT 27.405 2.28 27.565 3.225 ;
            RECT 29.665 2.28 29.825 3.225 ;
            RECT 31.925 2.28 32.085 3.225 ;
            RECT 34.185 2.28 34.345 3.225 ;
            RECT 36.445 2.28 36.605 3.225 ;
            RECT 20.625 2.28 36.605 2.49 ;
            RECT 83.375 1.475 83.805 1.685 ;
            RECT 116.355 1.475 116.785 1.685 ;
            RECT 83.475 0.44 83.635 1.19 ;
            RECT 83.985 0.93 84.145 1.685 ;
            RECT 84.495 0.44 84.655 1.19 ;
            RECT 85.005 0.93 85.165 1.685 ;
            RECT 85.515 0.44 85.675 1.19 ;
            RECT 86.025 0.93 86.185 1.685 ;
            RECT 86.535 0.44 86.695 1.19 ;
            RECT 87.045 0.93 87.205 1.685 ;
            RECT 87.555 0.44 87.715 1.19 ;
            RECT 88.065 0.93 88.225 1.685 ;
            RECT 88.575 0.44 88.735 1.19 ;
            RECT 89.085 0.93 89.245 1.685 ;
            RECT 89.595 0.44 89.755 1.19 ;
            RECT 90.105 0.93 90.265 1.685 ;
            RECT 90.615 0.44 90.775 1.19 ;
            RECT 91.125 0.93 91.285 1.685 ;
            RECT 91.635 0.44 91.795 1.19 ;
            RECT 92.145 0.93 92.305 1.685 ;
            RECT 92.655 0.44 92.815 1.19 ;
            RECT 93.165 0.93 93.325 1.685 ;
            RECT 93.675 0.44 93.835 1.19 ;
            RECT 94.185 0.93 94.345 1.685 ;
            RECT 94.695 0.44 94.855 1.19 ;
            RECT 95.205 0.93 95.365 1.685 ;
            RECT 95.715 0.44 95.875 1.19 ;
            RECT 96.225 0.93 96.385 1.685 ;
            RECT 96.735 0.44 96.895 1.19 ;
            RECT 97.245 0.93 97.405 1.685 ;
            RECT 97.755 0.44 97.915 1.19 ;
            RECT 98.265 0.93 98.425 1.685 ;
            RECT 98.775 0.44 98.935 1.19 ;
            RECT 99.285 0.93 99.445 1.685 ;
            RECT 99.795 0.44 99.955 1.19 ;
            RECT 100.305 0.93 100.465 1.685 ;
            RECT 100.815 0.44 100.975 1.19 ;
            RECT 101.325 0.93 101.485 1.685 ;
            RECT 101.835 0.44 101.995 1.19 ;
            RECT 102.345 0.93 102.505 1.685 ;
            RECT 102.855 0.44 103.015 1.19 ;
            RECT 103.365 0.93 103.525 1.685 ;
            RECT 103.875 0.44 104.035 1.19 ;
            RECT 104.385 0.93 104.545 1.685 ;
            RECT 104.895 0.44 105.055 1.19 ;
            RECT 105.405 0.93 105.565 1.685 ;
            RECT 105.915 0.44 106.075 1.19 ;
            RECT 106.425 0.93 106.585 1.685 ;
            RECT 106.935 0.44 107.095 1.19 ;
            RECT 107.445 0.93 107.605 1.685 ;
            RECT 107.955 0.44 108.115 1.19 ;
            RECT 108.465 0.93 108.625 1.685 ;
            RECT 108.975 0.44 109.135 1.19 ;
            RECT 109.485 0.93 109.645 1.685 ;
            RECT 109.995 0.44 110.155 1.19 ;
            RECT 110.505 0.93 110.665 1.685 ;
            RECT 111.015 0.44 111.175 1.19 ;
            RECT 111.525 0.93 111.685 1.685 ;
            RECT 112.035 0.44 112.195 1.19 ;
            RECT 112.545 0.93 112.705 1.685 ;
            RECT 113.055 0.44 113.215 1.19 ;
            RECT 113.565 0.93 113.725 1.685 ;
            RECT 114.075 0.44 114.235 1.19 ;
            RECT 114.585 0.93 114.745 1.685 ;
            RECT 115.095 0.44 115.255 1.19 ;
            RECT 115.605 0.93 115.765 1.685 ;
            RECT 116.115 0.44 116.275 1.19 ;
            RECT 83.985 1.475 99.445 1.685 ;
            RECT 100.305 1.475 115.765 1.685 ;
            RECT 83.475 0.44 116.275 0.65 ;
        LAYER Metal2 ;
            RECT 0.86 2.375 1.06 2.795 ;
            RECT 66.14 1.435 66.34 2.665 ;
            RECT 116.54 1.435 116.74 2.665 ;
            RECT 0.38 0.695 0.58 2.795 ;
            RECT 48.86 0.695 49.06 1.825 ;
            RECT 65.66 1.11 65.86 1.83 ;
            RECT 83.42 1.11 83.62 1.83 ;
            RECT 18.14 1.955 18.34 2.795 ;
            RECT 48.38 1.435 48.58 2.245 ;
            RECT 15.26 1.11 15.46 1.83 ;
            RECT 17.66 1.115 17.86 2.795 ;
            RECT 13.34 1.435 13.54 2.245 ;
            RECT 16.22 0.275 16.42 2.245 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.24 1.54 3.085 ;
            RECT 20.06 2.24 20.26 3.085 ;
            RECT 46.94 1.27 47.14 1.99 ;
            RECT 85.82 0.275 86.02 1.825 ;
            RECT 18.62 1.11 18.82 1.83 ;
            RECT 50.78 0.275 50.98 2.245 ;
            RECT 66.62 0.275 66.82 2.245 ;
            RECT 20.54 2.375 20.74 2.795 ;
            RECT 21.02 2.09 21.22 2.815 ;
            RECT 48.86 2.375 49.06 3.505 ;
            RECT 67.1 1.435 67.3 3.505 ;
            RECT 84.38 1.27 84.58 1.99 ;
            RECT 15.74 1.535 15.94 2.665 ;
            RECT 19.58 1.115 19.78 2.795 ;
            RECT 49.82 0.695 50.02 1.825 ;
            RECT 85.34 0.695 85.54 3.505 ;
            RECT 100.7 1.435 100.9 3.505 ;
        LAYER Metal3 ;
            RECT 0.815 2.42 19.825 2.62 ;
            RECT 66.095 2.42 116.785 2.62 ;
            RECT 0.335 0.74 49.105 0.94 ;
            RECT 65.615 1.16 83.665 1.36 ;
            RECT 48.815 1.58 65.905 1.78 ;
            RECT 18.095 2 48.625 2.2 ;
            RECT 15.215 1.16 17.905 1.36 ;
            RECT 13.295 2 16.465 2.2 ;
            RECT 46.895 1.58 48.145 1.78 ;
            RECT 85.56 1.58 86.28 1.78 ;
            RECT 18.36 1.16 19.08 1.36 ;
            RECT 50.52 1.16 51.24 1.36 ;
            RECT 50.735 2 66.865 2.2 ;
            RECT 67.055 1.58 84.625 1.78 ;
            RECT 20.495 2.42 49.105 2.62 ;
            RECT 48.815 3.26 67.345 3.46 ;
            RECT 49.775 0.74 85.585 0.94 ;
            RECT 19.535 1.16 50.065 1.36 ;
            RECT 15.695 1.58 19.825 1.78 ;
            RECT 85.295 3.26 100.945 3.46 ;
        LAYER Metal4 ;
            RECT 19.535 2.42 66.385 2.62 ;
            RECT 47.855 1.58 86.065 1.78 ;
            RECT 18.575 1.16 51.025 1.36 ;
    END
END mcml_xor2_x8_r1
END LIBRARY

