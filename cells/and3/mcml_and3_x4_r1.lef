VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_and3_x4_r1
    CLASS CORE  ;
    FOREIGN mcml_and3_x4_r1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 133.92 BY 3.78 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml_r1 ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 18.62 2.795 18.82 3.505 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 19.1 2.795 19.3 3.505 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 49.82 2.795 50.02 3.505 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 50.3 2.795 50.5 3.505 ;
        END
    END B_N
    PIN C_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 82.94 2.795 83.14 3.505 ;
        END
    END C_P
    PIN C_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 83.42 2.795 83.62 3.505 ;
        END
    END C_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 116.54 2.795 116.74 3.505 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 117.5 2.795 117.7 3.505 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 133.92 0.22 ;
                RECT 0.09 1.87 133.83 2.03 ;
                RECT 0.09 0 0.25 2.03 ;
                RECT 133.67 0 133.83 2.03 ;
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
                RECT 0 3.56 133.92 4 ;
                RECT 50.735 1.475 51.165 1.685 ;
                RECT 0.775 2.97 0.935 3.78 ;
                RECT 3.035 2.97 3.195 3.78 ;
                RECT 5.295 2.97 5.455 3.78 ;
                RECT 7.555 2.97 7.715 3.78 ;
                RECT 9.815 2.97 9.975 3.78 ;
                RECT 10.375 2.97 10.535 3.78 ;
                RECT 12.635 2.97 12.795 3.78 ;
                RECT 14.895 2.97 15.055 3.78 ;
                RECT 17.155 2.97 17.315 3.78 ;
                RECT 19.415 2.97 19.575 3.78 ;
                RECT 98.255 1.475 98.685 1.685 ;
                RECT 115.535 1.475 115.965 1.685 ;
                RECT 50.775 3.215 50.985 3.78 ;
            LAYER Metal2 ;
                RECT 50.78 1.435 50.98 3.505 ;
                RECT 98.3 1.435 98.5 2.245 ;
                RECT 115.58 1.435 115.78 2.245 ;
            LAYER Metal3 ;
                RECT 50.735 2 115.825 2.2 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 133.92 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 133.92 3.04 ;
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
            RECT 50.115 1.475 50.545 1.685 ;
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
            RECT 42.225 0.93 42.385 1.685 ;
            RECT 42.735 0.44 42.895 1.19 ;
            RECT 43.245 0.93 43.405 1.685 ;
            RECT 43.755 0.44 43.915 1.19 ;
            RECT 44.265 0.93 44.425 1.685 ;
            RECT 44.775 0.44 44.935 1.19 ;
            RECT 45.285 0.93 45.445 1.685 ;
            RECT 45.795 0.44 45.955 1.19 ;
            RECT 46.305 0.93 46.465 1.685 ;
            RECT 46.815 0.44 46.975 1.19 ;
            RECT 47.325 0.93 47.485 1.685 ;
            RECT 47.835 0.44 47.995 1.19 ;
            RECT 48.345 0.93 48.505 1.685 ;
            RECT 48.855 0.44 49.015 1.19 ;
            RECT 49.365 0.93 49.525 1.685 ;
            RECT 49.875 0.44 50.035 1.19 ;
            RECT 25.905 1.475 37.285 1.685 ;
            RECT 38.145 1.475 49.525 1.685 ;
            RECT 25.395 0.44 50.035 0.65 ;
            RECT 50.835 0.44 50.995 1.19 ;
            RECT 51.345 0.93 51.505 1.685 ;
            RECT 51.855 0.44 52.015 1.19 ;
            RECT 52.365 0.93 52.525 1.685 ;
            RECT 52.875 0.44 53.035 1.19 ;
            RECT 53.385 0.93 53.545 1.685 ;
            RECT 53.895 0.44 54.055 1.19 ;
            RECT 54.405 0.93 54.565 1.685 ;
            RECT 54.915 0.44 55.075 1.19 ;
            RECT 55.425 0.93 55.585 1.685 ;
            RECT 55.935 0.44 56.095 1.19 ;
            RECT 56.445 0.93 56.605 1.685 ;
            RECT 56.955 0.44 57.115 1.19 ;
            RECT 57.465 0.93 57.625 1.685 ;
            RECT 57.975 0.44 58.135 1.19 ;
            RECT 58.485 0.93 58.645 1.685 ;
            RECT 58.995 0.44 59.155 1.19 ;
            RECT 59.505 0.93 59.665 1.685 ;
            RECT 60.015 0.44 60.175 1.19 ;
            RECT 60.525 0.93 60.685 1.685 ;
            RECT 61.035 0.44 61.195 1.19 ;
            RECT 61.545 0.93 61.705 1.685 ;
            RECT 62.055 0.44 62.215 1.19 ;
            RECT 62.565 0.93 62.725 1.685 ;
            RECT 63.075 0.44 63.235 1.19 ;
            RECT 51.345 1.475 62.725 1.685 ;
            RECT 50.835 0.44 63.235 0.65 ;
            RECT 63.695 1.475 64.125 1.685 ;
            RECT 63.795 0.44 63.955 1.19 ;
            RECT 64.305 0.93 64.465 1.685 ;
            RECT 64.815 0.44 64.975 1.19 ;
            RECT 65.325 0.93 65.485 1.685 ;
            RECT 65.835 0.44 65.995 1.19 ;
            RECT 66.345 0.93 66.505 1.685 ;
            RECT 66.855 0.44 67.015 1.19 ;
            RECT 67.365 0.93 67.525 1.685 ;
            RECT 67.875 0.44 68.035 1.19 ;
            RECT 68.385 0.93 68.545 1.685 ;
            RECT 68.895 0.44 69.055 1.19 ;
            RECT 69.405 0.93 69.565 1.685 ;
            RECT 69.915 0.44 70.075 1.19 ;
            RECT 70.425 0.93 70.585 1.685 ;
            RECT 70.935 0.44 71.095 1.19 ;
            RECT 71.445 0.93 71.605 1.685 ;
            RECT 71.955 0.44 72.115 1.19 ;
            RECT 72.465 0.93 72.625 1.685 ;
            RECT 72.975 0.44 73.135 1.19 ;
            RECT 73.485 0.93 73.645 1.685 ;
            RECT 73.995 0.44 74.155 1.19 ;
            RECT 74.505 0.93 74.665 1.685 ;
            RECT 75.015 0.44 75.175 1.19 ;
            RECT 75.525 0.93 75.685 1.685 ;
            RECT 76.035 0.44 76.195 1.19 ;
            RECT 76.545 0.93 76.705 1.685 ;
            RECT 77.055 0.44 77.215 1.19 ;
            RECT 77.565 0.93 77.725 1.685 ;
            RECT 78.075 0.44 78.235 1.19 ;
            RECT 78.585 0.93 78.745 1.685 ;
            RECT 79.095 0.44 79.255 1.19 ;
            RECT 79.605 0.93 79.765 1.685 ;
            RECT 80.115 0.44 80.275 1.19 ;
            RECT 64.305 1.475 79.765 1.685 ;
            RECT 63.795 0.44 80.275 0.65 ;
            RECT 1.295 2.28 1.725 2.49 ;
            RECT 1.905 2.28 2.065 3.23 ;
            RECT 4.165 2.28 4.325 3.23 ;
            RECT 6.425 2.28 6.585 3.23 ;
            RECT 8.685 2.28 8.845 3.23 ;
            RECT 1.905 2.28 8.845 2.49 ;
            RECT 80.975 1.475 81.405 1.685 ;
            RECT 81.075 0.44 81.235 1.19 ;
            RECT 81.585 0.93 81.745 1.685 ;
            RECT 82.095 0.44 82.255 1.19 ;
            RECT 82.605 0.93 82.765 1.685 ;
            RECT 83.115 0.44 83.275 1.19 ;
            RECT 83.625 0.93 83.785 1.685 ;
            RECT 84.135 0.44 84.295 1.19 ;
            RECT 84.645 0.93 84.805 1.685 ;
            RECT 85.155 0.44 85.315 1.19 ;
            RECT 85.665 0.93 85.825 1.685 ;
            RECT 86.175 0.44 86.335 1.19 ;
            RECT 86.685 0.93 86.845 1.685 ;
            RECT 87.195 0.44 87.355 1.19 ;
            RECT 87.705 0.93 87.865 1.685 ;
            RECT 88.215 0.44 88.375 1.19 ;
            RECT 88.725 0.93 88.885 1.685 ;
            RECT 89.235 0.44 89.395 1.19 ;
            RECT 89.745 0.93 89.905 1.685 ;
            RECT 90.255 0.44 90.415 1.19 ;
            RECT 90.765 0.93 90.925 1.685 ;
            RECT 91.275 0.44 91.435 1.19 ;
            RECT 91.785 0.93 91.945 1.685 ;
            RECT 92.295 0.44 92.455 1.19 ;
            RECT 92.805 0.93 92.965 1.685 ;
            RECT 93.315 0.44 93.475 1.19 ;
            RECT 93.825 0.93 93.985 1.685 ;
            RECT 94.335 0.44 94.495 1.19 ;
            RECT 94.845 0.93 95.005 1.685 ;
            RECT 95.355 0.44 95.515 1.19 ;
            RECT 95.865 0.93 96.025 1.685 ;
            RECT 96.375 0.44 96.535 1.19 ;
            RECT 96.885 0.93 97.045 1.685 ;
            RECT 97.395 0.44 97.555 1.19 ;
            RECT 81.585 1.475 97.045 1.685 ;
            RECT 81.075 0.44 97.555 0.65 ;
            RECT 10.895 2.28 11.325 2.49 ;
            RECT 11.505 2.28 11.665 3.23 ;
            RECT 13.765 2.28 13.925 3.23 ;
            RECT 16.025 2.28 16.185 3.23 ;
            RECT 18.285 2.28 18.445 3.23 ;
            RECT 11.505 2.28 18.445 2.49 ;
            RECT 98.355 0.44 98.515 1.19 ;
            RECT 98.865 0.93 99.025 1.685 ;
            RECT 99.375 0.44 99.535 1.19 ;
            RECT 99.885 0.93 100.045 1.685 ;
            RECT 100.395 0.44 100.555 1.19 ;
            RECT 100.905 0.93 101.065 1.685 ;
            RECT 101.415 0.44 101.575 1.19 ;
            RECT 101.925 0.93 102.085 1.685 ;
            RECT 102.435 0.44 102.595 1.19 ;
            RECT 102.945 0.93 103.105 1.685 ;
            RECT 103.455 0.44 103.615 1.19 ;
            RECT 103.965 0.93 104.125 1.685 ;
            RECT 104.475 0.44 104.635 1.19 ;
            RECT 104.985 0.93 105.145 1.685 ;
            RECT 105.495 0.44 105.655 1.19 ;
            RECT 106.005 0.93 106.165 1.685 ;
            RECT 106.515 0.44 106.675 1.19 ;
            RECT 107.025 0.93 107.185 1.685 ;
            RECT 107.535 0.44 107.695 1.19 ;
            RECT 108.045 0.93 108.205 1.685 ;
            RECT 108.555 0.44 108.715 1.19 ;
            RECT 109.065 0.93 109.225 1.685 ;
            RECT 109.575 0.44 109.735 1.19 ;
            RECT 110.085 0.93 110.245 1.685 ;
            RECT 110.595 0.44 110.755 1.19 ;
            RECT 111.105 0.93 111.265 1.685 ;
            RECT 111.615 0.44 111.775 1.19 ;
            RECT 112.125 0.93 112.285 1.685 ;
            RECT 112.635 0.44 112.795 1.19 ;
            RECT 113.145 0.93 113.305 1.685 ;
            RECT 113.655 0.44 113.815 1.19 ;
            RECT 114.165 0.93 114.325 1.685 ;
            RECT 114.675 0.44 114.835 1.19 ;
            RECT 98.865 1.475 114.325 1.685 ;
            RECT 98.355 0.44 114.835 0.65 ;
            RECT 115.635 0.44 115.795 1.19 ;
            RECT 116.145 0.93 116.305 1.685 ;
            RECT 116.655 0.44 116.815 1.19 ;
            RECT 117.165 0.93 117.325 1.685 ;
            RECT 117.675 0.44 117.835 1.19 ;
            RECT 118.185 0.93 118.345 1.685 ;
            RECT 118.695 0.44 118.855 1.19 ;
            RECT 119.205 0.93 119.365 1.685 ;
            RECT 119.715 0.44 119.875 1.19 ;
            RECT 120.225 0.93 120.385 1.685 ;
            RECT 120.735 0.44 120.895 1.19 ;
            RECT 121.245 0.93 121.405 1.685 ;
            RECT 121.755 0.44 121.915 1.19 ;
            RECT 122.265 0.93 122.425 1.685 ;
            RECT 122.775 0.44 122.935 1.19 ;
            RECT 123.285 0.93 123.445 1.685 ;
            RECT 123.795 0.44 123.955 1.19 ;
            RECT 124.305 0.93 124.465 1.685 ;
            RECT 124.815 0.44 124.975 1.19 ;
            RECT 125.325 0.93 125.485 1.685 ;
            RECT 125.835 0.44 125.995 1.19 ;
            RECT 126.345 0.93 126.505 1.685 ;
            RECT 126.855 0.44 127.015 1.19 ;
            RECT 127.365 0.93 127.525 1.685 ;
            RECT 127.875 0.44 128.035 1.19 ;
            RECT 128.385 0.93 128.545 1.685 ;
            RECT 128.895 0.44 129.055 1.19 ;
            RECT 129.405 0.93 129.565 1.685 ;
            RECT 129.915 0.44 130.075 1.19 ;
            RECT 130.425 0.93 130.585 1.685 ;
            RECT 130.935 0.44 131.095 1.19 ;
            RECT 131.445 0.93 131.605 1.685 ;
            RECT 131.955 0.44 132.115 1.19 ;
            RECT 116.145 1.475 131.605 1.685 ;
            RECT 115.635 0.44 132.115 0.65 ;
        LAYER Metal2 ;
            RECT 19.1 1.535 19.3 2.795 ;
            RECT 81.02 1.27 81.22 1.99 ;
            RECT 18.62 1.115 18.82 2.795 ;
            RECT 61.34 1.115 61.54 3.505 ;
            RECT 63.74 1.435 63.94 3.505 ;
            RECT 50.3 1.435 50.5 2.795 ;
            RECT 25.34 1.435 25.54 2.245 ;
            RECT 49.82 1.955 50.02 2.795 ;
            RECT 24.86 1.435 25.06 2.665 ;
            RECT 83.42 2.375 83.62 2.795 ;
            RECT 8.06 1.435 8.26 2.245 ;
            RECT 82.94 1.535 83.14 2.795 ;
            RECT 95.42 1.535 95.62 2.665 ;
            RECT 117.02 1.95 117.22 2.67 ;
            RECT 6.62 1.11 6.82 1.83 ;
            RECT 9.02 0.275 9.22 1.405 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.24 1.54 3.085 ;
            RECT 10.94 2.24 11.14 3.085 ;
            RECT 62.3 1.11 62.5 1.83 ;
            RECT 98.78 0.275 98.98 1.405 ;
            RECT 15.26 0.695 15.46 1.825 ;
            RECT 25.82 0.27 26.02 0.99 ;
            RECT 36.86 1.435 37.06 2.665 ;
            RECT 64.22 0.275 64.42 2.665 ;
            RECT 81.5 0.275 81.7 2.665 ;
            RECT 23.42 1.11 23.62 1.83 ;
            RECT 51.26 0.275 51.46 1.405 ;
            RECT 48.86 0.695 49.06 1.825 ;
            RECT 116.06 0.27 116.26 0.99 ;
            RECT 8.54 0.695 8.74 2.665 ;
            RECT 47.9 0.695 48.1 1.825 ;
            RECT 64.7 1.27 64.9 1.99 ;
            RECT 117.5 0.695 117.7 2.795 ;
            RECT 17.18 2.24 17.38 3.505 ;
            RECT 96.38 1.435 96.58 3.505 ;
            RECT 113.66 1.27 113.86 1.99 ;
            RECT 116.54 1.435 116.74 2.795 ;
        LAYER Metal3 ;
            RECT 19.055 1.58 47.185 1.78 ;
            RECT 80.76 1.58 81.48 1.78 ;
            RECT 18.575 1.16 22.705 1.36 ;
            RECT 61.08 1.16 61.8 1.36 ;
            RECT 61.295 3.26 63.985 3.46 ;
            RECT 25.295 2 50.065 2.2 ;
            RECT 24.6 2.42 25.32 2.62 ;
            RECT 82.415 2.42 83.665 2.62 ;
            RECT 82.895 1.58 95.665 1.78 ;
            RECT 7.8 2 8.52 2.2 ;
            RECT 116.495 2 117.265 2.2 ;
            RECT 95.375 2.42 117.265 2.62 ;
            RECT 6.575 1.16 9.265 1.36 ;
            RECT 62.255 1.16 99.025 1.36 ;
            RECT 15.215 0.74 26.065 0.94 ;
            RECT 36.815 2.42 81.745 2.62 ;
            RECT 23.375 1.16 51.505 1.36 ;
            RECT 48.815 0.74 116.305 0.94 ;
            RECT 8.28 0.74 9 0.94 ;
            RECT 47.64 0.74 48.36 0.94 ;
            RECT 116.975 0.74 117.745 0.94 ;
            RECT 47.855 1.58 64.945 1.78 ;
            RECT 96.335 1.58 116.785 1.78 ;
            RECT 16.92 3.26 17.64 3.46 ;
            RECT 84.335 3.26 96.625 3.46 ;
        LAYER Metal4 ;
            RECT 46.895 1.58 81.265 1.78 ;
            RECT 22.415 1.16 61.585 1.36 ;
            RECT 24.815 2.42 82.705 2.62 ;
            RECT 8.015 2 116.785 2.2 ;
            RECT 8.495 0.74 117.265 0.94 ;
            RECT 17.135 3.26 84.625 3.46 ;
    END
END mcml_and3_x4_r1
END LIBRARY

