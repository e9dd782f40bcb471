VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_and2_x8
    CLASS CORE  ;
    FOREIGN mcml_and2_x8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 119.52 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 19.58 3.215 19.78 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 20.06 3.215 20.26 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 59.42 3.215 59.62 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 59.9 3.215 60.1 4.345 ;
        END
    END B_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 99.26 3.215 99.46 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 99.74 3.215 99.94 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 119.52 0.22 ;
                RECT 0 7.34 119.52 7.78 ;
                RECT 0.09 1.865 119.43 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 119.22 0 119.43 2.075 ;
                RECT 0.09 5.485 119.43 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 119.22 5.59 119.43 7.665 ;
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
                RECT 47.445 0 47.605 0.86 ;
                RECT 50.205 0 50.365 0.86 ;
                RECT 52.965 0 53.125 0.86 ;
                RECT 55.725 0 55.885 0.86 ;
                RECT 58.485 0 58.645 0.86 ;
                RECT 61.245 0 61.405 0.86 ;
                RECT 64.005 0 64.165 0.86 ;
                RECT 66.765 0 66.925 0.86 ;
                RECT 69.525 0 69.685 0.86 ;
                RECT 72.285 0 72.445 0.86 ;
                RECT 75.045 0 75.205 0.86 ;
                RECT 77.805 0 77.965 0.86 ;
                RECT 80.565 0 80.725 0.86 ;
                RECT 83.325 0 83.485 0.86 ;
                RECT 86.085 0 86.245 0.86 ;
                RECT 88.845 0 89.005 0.86 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 119.52 4 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 1.985 3.78 2.145 4.64 ;
                RECT 3.105 3.78 3.265 4.64 ;
                RECT 4.225 3.78 4.385 4.64 ;
                RECT 5.345 3.78 5.505 4.64 ;
                RECT 6.145 3.78 6.305 4.64 ;
                RECT 7.265 3.78 7.425 4.64 ;
                RECT 8.385 3.78 8.545 4.64 ;
                RECT 9.505 3.78 9.665 4.64 ;
                RECT 10.625 3.78 10.785 4.64 ;
                RECT 89.615 1.475 90.045 1.685 ;
            LAYER Metal2 ;
                RECT 89.66 1.435 89.86 3.925 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 119.52 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 119.52 3.04 ;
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
            RECT 46.065 0.6 46.225 1.685 ;
            RECT 48.825 0.6 48.985 1.685 ;
            RECT 51.585 0.6 51.745 1.685 ;
            RECT 54.345 0.6 54.505 1.685 ;
            RECT 57.105 0.6 57.265 1.685 ;
            RECT 59.865 0.6 60.025 1.685 ;
            RECT 62.625 0.6 62.785 1.685 ;
            RECT 65.385 0.6 65.545 1.685 ;
            RECT 68.145 0.6 68.305 1.685 ;
            RECT 70.905 0.6 71.065 1.685 ;
            RECT 73.665 0.6 73.825 1.685 ;
            RECT 76.425 0.6 76.585 1.685 ;
            RECT 79.185 0.6 79.345 1.685 ;
            RECT 81.945 0.6 82.105 1.685 ;
            RECT 84.705 0.6 84.865 1.685 ;
            RECT 87.465 0.6 87.625 1.685 ;
            RECT 1.905 1.475 87.625 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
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
            RECT 1.425 5.875 33.205 6.085 ;
            RECT 0.915 6.91 33.715 7.12 ;
            RECT 34.415 5.875 34.845 6.085 ;
            RECT 34.515 6.41 34.675 7.12 ;
            RECT 35.025 5.875 35.185 6.67 ;
            RECT 35.535 6.41 35.695 7.12 ;
            RECT 36.045 5.875 36.205 6.67 ;
            RECT 36.555 6.41 36.715 7.12 ;
            RECT 37.065 5.875 37.225 6.67 ;
            RECT 37.575 6.41 37.735 7.12 ;
            RECT 38.085 5.875 38.245 6.67 ;
            RECT 38.595 6.41 38.755 7.12 ;
            RECT 39.105 5.875 39.265 6.67 ;
            RECT 39.615 6.41 39.775 7.12 ;
            RECT 40.125 5.875 40.285 6.67 ;
            RECT 40.635 6.41 40.795 7.12 ;
            RECT 41.145 5.875 41.305 6.67 ;
            RECT 41.655 6.41 41.815 7.12 ;
            RECT 42.165 5.875 42.325 6.67 ;
            RECT 42.675 6.41 42.835 7.12 ;
            RECT 43.185 5.875 43.345 6.67 ;
            RECT 43.695 6.41 43.855 7.12 ;
            RECT 44.205 5.875 44.365 6.67 ;
            RECT 44.715 6.41 44.875 7.12 ;
            RECT 45.225 5.875 45.385 6.67 ;
            RECT 45.735 6.41 45.895 7.12 ;
            RECT 46.245 5.875 46.405 6.67 ;
            RECT 46.755 6.41 46.915 7.12 ;
            RECT 47.265 5.875 47.425 6.67 ;
            RECT 47.775 6.41 47.935 7.12 ;
            RECT 48.285 5.875 48.445 6.67 ;
            RECT 48.795 6.41 48.955 7.12 ;
            RECT 49.305 5.875 49.465 6.67 ;
            RECT 49.815 6.41 49.975 7.12 ;
            RECT 50.325 5.875 50.485 6.67 ;
            RECT 50.835 6.41 50.995 7.12 ;
            RECT 51.345 5.875 51.505 6.67 ;
            RECT 51.855 6.41 52.015 7.12 ;
            RECT 52.365 5.875 52.525 6.67 ;
            RECT 52.875 6.41 53.035 7.12 ;
            RECT 53.385 5.875 53.545 6.67 ;
            RECT 53.895 6.41 54.055 7.12 ;
            RECT 54.405 5.875 54.565 6.67 ;
            RECT 54.915 6.41 55.075 7.12 ;
            RECT 55.425 5.875 55.585 6.67 ;
            RECT 55.935 6.41 56.095 7.12 ;
            RECT 56.445 5.875 56.605 6.67 ;
            RECT 56.955 6.41 57.115 7.12 ;
            RECT 57.465 5.875 57.625 6.67 ;
            RECT 57.975 6.41 58.135 7.12 ;
            RECT 58.485 5.875 58.645 6.67 ;
            RECT 58.995 6.41 59.155 7.12 ;
            RECT 59.505 5.875 59.665 6.67 ;
            RECT 60.015 6.41 60.175 7.12 ;
            RECT 60.525 5.875 60.685 6.67 ;
            RECT 61.035 6.41 61.195 7.12 ;
            RECT 61.545 5.875 61.705 6.67 ;
            RECT 62.055 6.41 62.215 7.12 ;
            RECT 62.565 5.875 62.725 6.67 ;
            RECT 63.075 6.41 63.235 7.12 ;
            RECT 63.585 5.875 63.745 6.67 ;
            RECT 64.095 6.41 64.255 7.12 ;
            RECT 64.605 5.875 64.765 6.67 ;
            RECT 65.115 6.41 65.275 7.12 ;
            RECT 65.625 5.875 65.785 6.67 ;
            RECT 66.135 6.41 66.295 7.12 ;
            RECT 66.645 5.875 66.805 6.67 ;
            RECT 67.155 6.41 67.315 7.12 ;
            RECT 35.025 5.875 66.805 6.085 ;
            RECT 34.515 6.91 67.315 7.12 ;
            RECT 68.015 5.875 68.445 6.085 ;
            RECT 68.115 6.43 68.275 7.12 ;
            RECT 68.625 5.875 68.785 6.69 ;
            RECT 69.135 6.43 69.295 7.12 ;
            RECT 69.645 5.875 69.805 6.69 ;
            RECT 70.155 6.43 70.315 7.12 ;
            RECT 70.665 5.875 70.825 6.69 ;
            RECT 71.175 6.43 71.335 7.12 ;
            RECT 71.685 5.875 71.845 6.69 ;
            RECT 72.195 6.43 72.355 7.12 ;
            RECT 72.705 5.875 72.865 6.69 ;
            RECT 73.215 6.43 73.375 7.12 ;
            RECT 73.725 5.875 73.885 6.69 ;
            RECT 74.235 6.43 74.395 7.12 ;
            RECT 74.745 5.875 74.905 6.69 ;
            RECT 75.255 6.43 75.415 7.12 ;
            RECT 75.765 5.875 75.925 6.69 ;
            RECT 76.275 6.43 76.435 7.12 ;
            RECT 76.785 5.875 76.945 6.69 ;
            RECT 77.295 6.43 77.455 7.12 ;
            RECT 77.805 5.875 77.965 6.69 ;
            RECT 78.315 6.43 78.475 7.12 ;
            RECT 78.825 5.875 78.985 6.69 ;
            RECT 79.335 6.43 79.495 7.12 ;
            RECT 79.845 5.875 80.005 6.69 ;
            RECT 80.355 6.43 80.515 7.12 ;
            RECT 80.865 5.875 81.025 6.69 ;
            RECT 81.375 6.43 81.535 7.12 ;
            RECT 81.885 5.875 82.045 6.69 ;
            RECT 82.395 6.43 82.555 7.12 ;
            RECT 82.905 5.875 83.065 6.69 ;
            RECT 83.415 6.43 83.575 7.12 ;
            RECT 83.925 5.875 84.085 6.69 ;
            RECT 84.435 6.43 84.595 7.12 ;
            RECT 84.945 5.875 85.105 6.69 ;
            RECT 85.455 6.43 85.615 7.12 ;
            RECT 85.965 5.875 86.125 6.69 ;
            RECT 86.475 6.43 86.635 7.12 ;
            RECT 86.985 5.875 87.145 6.69 ;
            RECT 87.495 6.43 87.655 7.12 ;
            RECT 88.005 5.875 88.165 6.69 ;
            RECT 88.515 6.43 88.675 7.12 ;
            RECT 89.025 5.875 89.185 6.69 ;
            RECT 89.535 6.43 89.695 7.12 ;
            RECT 90.045 5.875 90.205 6.69 ;
            RECT 90.555 6.43 90.715 7.12 ;
            RECT 91.065 5.875 91.225 6.69 ;
            RECT 91.575 6.43 91.735 7.12 ;
            RECT 92.085 5.875 92.245 6.69 ;
            RECT 92.595 6.43 92.755 7.12 ;
            RECT 68.625 5.875 92.245 6.085 ;
            RECT 68.115 6.91 92.755 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 2.545 4.38 2.705 5.26 ;
            RECT 3.665 4.38 3.825 5.26 ;
            RECT 4.785 4.38 4.945 5.26 ;
            RECT 1.425 5.05 4.945 5.26 ;
            RECT 93.455 5.875 93.885 6.085 ;
            RECT 93.555 6.43 93.715 7.12 ;
            RECT 94.065 5.875 94.225 6.69 ;
            RECT 94.575 6.43 94.735 7.12 ;
            RECT 95.085 5.875 95.245 6.69 ;
            RECT 95.595 6.43 95.755 7.12 ;
            RECT 96.105 5.875 96.265 6.69 ;
            RECT 96.615 6.43 96.775 7.12 ;
            RECT 97.125 5.875 97.285 6.69 ;
            RECT 97.635 6.43 97.795 7.12 ;
            RECT 98.145 5.875 98.305 6.69 ;
            RECT 98.655 6.43 98.815 7.12 ;
            RECT 99.165 5.875 99.325 6.69 ;
            RECT 99.675 6.43 99.835 7.12 ;
            RECT 100.185 5.875 100.345 6.69 ;
            RECT 100.695 6.43 100.855 7.12 ;
            RECT 101.205 5.875 101.365 6.69 ;
            RECT 101.715 6.43 101.875 7.12 ;
            RECT 102.225 5.875 102.385 6.69 ;
            RECT 102.735 6.43 102.895 7.12 ;
            RECT 103.245 5.875 103.405 6.69 ;
            RECT 103.755 6.43 103.915 7.12 ;
            RECT 104.265 5.875 104.425 6.69 ;
            RECT 104.775 6.43 104.935 7.12 ;
            RECT 105.285 5.875 105.445 6.69 ;
            RECT 105.795 6.43 105.955 7.12 ;
            RECT 106.305 5.875 106.465 6.69 ;
            RECT 106.815 6.43 106.975 7.12 ;
            RECT 107.325 5.875 107.485 6.69 ;
            RECT 107.835 6.43 107.995 7.12 ;
            RECT 108.345 5.875 108.505 6.69 ;
            RECT 108.855 6.43 109.015 7.12 ;
            RECT 109.365 5.875 109.525 6.69 ;
            RECT 109.875 6.43 110.035 7.12 ;
            RECT 110.385 5.875 110.545 6.69 ;
            RECT 110.895 6.43 111.055 7.12 ;
            RECT 111.405 5.875 111.565 6.69 ;
            RECT 111.915 6.43 112.075 7.12 ;
            RECT 112.425 5.875 112.585 6.69 ;
            RECT 112.935 6.43 113.095 7.12 ;
            RECT 113.445 5.875 113.605 6.69 ;
            RECT 113.955 6.43 114.115 7.12 ;
            RECT 114.465 5.875 114.625 6.69 ;
            RECT 114.975 6.43 115.135 7.12 ;
            RECT 115.485 5.875 115.645 6.69 ;
            RECT 115.995 6.43 116.155 7.12 ;
            RECT 116.505 5.875 116.665 6.69 ;
            RECT 117.015 6.43 117.175 7.12 ;
            RECT 117.525 5.875 117.685 6.69 ;
            RECT 118.035 6.43 118.195 7.12 ;
            RECT 94.065 5.875 117.685 6.085 ;
            RECT 93.555 6.91 118.195 7.12 ;
            RECT 6.095 5.05 6.525 5.26 ;
            RECT 6.705 4.38 6.865 5.26 ;
            RECT 7.825 4.38 7.985 5.26 ;
            RECT 8.945 4.38 9.105 5.26 ;
            RECT 10.065 4.38 10.225 5.26 ;
            RECT 6.705 5.05 10.225 5.26 ;
            RECT 89.715 0.44 89.875 1.13 ;
            RECT 90.225 0.87 90.385 1.685 ;
            RECT 90.735 0.44 90.895 1.13 ;
            RECT 91.245 0.87 91.405 1.685 ;
            RECT 91.755 0.44 91.915 1.13 ;
            RECT 92.265 0.87 92.425 1.685 ;
            RECT 92.775 0.44 92.935 1.13 ;
            RECT 93.285 0.87 93.445 1.685 ;
            RECT 93.795 0.44 93.955 1.13 ;
            RECT 94.305 0.87 94.465 1.685 ;
            RECT 94.815 0.44 94.975 1.13 ;
            RECT 95.325 0.87 95.485 1.685 ;
            RECT 95.835 0.44 95.995 1.13 ;
            RECT 96.345 0.87 96.505 1.685 ;
            RECT 96.855 0.44 97.015 1.13 ;
            RECT 97.365 0.87 97.525 1.685 ;
            RECT 97.875 0.44 98.035 1.13 ;
            RECT 98.385 0.87 98.545 1.685 ;
            RECT 98.895 0.44 99.055 1.13 ;
            RECT 99.405 0.87 99.565 1.685 ;
            RECT 99.915 0.44 100.075 1.13 ;
            RECT 100.425 0.87 100.585 1.685 ;
            RECT 100.935 0.44 101.095 1.13 ;
            RECT 101.445 0.87 101.605 1.685 ;
            RECT 101.955 0.44 102.115 1.13 ;
            RECT 102.465 0.87 102.625 1.685 ;
            RECT 102.975 0.44 103.135 1.13 ;
            RECT 103.485 0.87 103.645 1.685 ;
            RECT 103.995 0.44 104.155 1.13 ;
            RECT 104.505 0.87 104.665 1.685 ;
            RECT 105.015 0.44 105.175 1.13 ;
            RECT 105.525 0.87 105.685 1.685 ;
            RECT 106.035 0.44 106.195 1.13 ;
            RECT 106.545 0.87 106.705 1.685 ;
            RECT 107.055 0.44 107.215 1.13 ;
            RECT 107.565 0.87 107.725 1.685 ;
            RECT 108.075 0.44 108.235 1.13 ;
            RECT 108.585 0.87 108.745 1.685 ;
            RECT 109.095 0.44 109.255 1.13 ;
            RECT 109.605 0.87 109.765 1.685 ;
            RECT 110.115 0.44 110.275 1.13 ;
            RECT 110.625 0.87 110.785 1.685 ;
            RECT 111.135 0.44 111.295 1.13 ;
            RECT 111.645 0.87 111.805 1.685 ;
            RECT 112.155 0.44 112.315 1.13 ;
            RECT 112.665 0.87 112.825 1.685 ;
            RECT 113.175 0.44 113.335 1.13 ;
            RECT 113.685 0.87 113.845 1.685 ;
            RECT 114.195 0.44 114.355 1.13 ;
            RECT 90.225 1.475 113.845 1.685 ;
            RECT 89.715 0.44 114.355 0.65 ;
        LAYER Metal2 ;
            RECT 93.5 4.055 93.7 6.125 ;
            RECT 19.1 3.215 19.3 5.605 ;
            RECT 68.06 5.315 68.26 6.125 ;
            RECT 34.46 5.57 34.66 6.29 ;
            RECT 60.38 3.215 60.58 6.025 ;
            RECT 0.38 3.635 0.58 6.025 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 5.66 3.635 5.86 6.025 ;
            RECT 33.02 4.475 33.22 6.025 ;
            RECT 59.42 4.345 59.62 4.765 ;
            RECT 32.06 1.435 32.26 7.285 ;
            RECT 34.94 6.155 35.14 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 6.14 2.795 6.34 5.3 ;
            RECT 32.54 5.735 32.74 6.865 ;
            RECT 92.06 6.57 92.26 7.29 ;
            RECT 93.98 6.57 94.18 7.29 ;
            RECT 66.14 5.57 66.34 6.29 ;
            RECT 90.14 0.275 90.34 6.025 ;
            RECT 4.7 4.895 4.9 7.285 ;
            RECT 91.58 5.735 91.78 7.285 ;
            RECT 99.74 4.345 99.94 7.285 ;
            RECT 9.98 1.955 10.18 5.3 ;
            RECT 98.78 3.215 98.98 6.125 ;
            RECT 99.26 1.435 99.46 3.215 ;
        LAYER Metal3 ;
            RECT 20.015 4.1 93.745 4.3 ;
            RECT 19.055 3.26 19.825 3.46 ;
            RECT 19.055 5.36 68.305 5.56 ;
            RECT 59.855 3.26 60.625 3.46 ;
            RECT 34.415 5.78 60.625 5.98 ;
            RECT 0.335 3.68 5.905 3.88 ;
            RECT 32.975 4.52 59.665 4.72 ;
            RECT 0.335 5.78 1.105 5.98 ;
            RECT 5.615 5.78 33.265 5.98 ;
            RECT 32.015 6.2 35.185 6.4 ;
            RECT 32.495 6.62 94.225 6.82 ;
            RECT 66.095 5.78 90.385 5.98 ;
            RECT 4.655 7.04 99.985 7.24 ;
            RECT 9.935 2 99.505 2.2 ;
            RECT 98.735 3.26 99.505 3.46 ;
    END
END mcml_and2_x8
END LIBRARY

