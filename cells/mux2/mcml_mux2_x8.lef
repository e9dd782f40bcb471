VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_mux2_x8
    CLASS CORE  ;
    FOREIGN mcml_mux2_x8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 141.12 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.38 3.215 0.58 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.86 3.215 1.06 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.82 3.215 2.02 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.3 3.215 2.5 4.345 ;
        END
    END B_N
    PIN S_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.26 3.215 3.46 4.345 ;
        END
    END S_P
    PIN S_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.74 3.215 3.94 4.345 ;
        END
    END S_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 4.7 3.215 4.9 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.18 3.215 5.38 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 141.12 0.22 ;
                RECT 0 7.34 141.12 7.78 ;
                RECT 0.09 1.865 141.03 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 140.82 0 141.03 2.075 ;
                RECT 0.09 5.485 141.03 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 140.82 5.59 141.03 7.665 ;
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
                RECT 0 3.56 141.12 4 ;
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
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 141.12 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 141.12 3.04 ;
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
            RECT 66.435 5.875 66.865 6.085 ;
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
            RECT 34.065 5.875 34.225 6.67 ;
            RECT 34.575 6.41 34.735 7.12 ;
            RECT 35.085 5.875 35.245 6.67 ;
            RECT 35.595 6.41 35.755 7.12 ;
            RECT 36.105 5.875 36.265 6.67 ;
            RECT 36.615 6.41 36.775 7.12 ;
            RECT 37.125 5.875 37.285 6.67 ;
            RECT 37.635 6.41 37.795 7.12 ;
            RECT 38.145 5.875 38.305 6.67 ;
            RECT 38.655 6.41 38.815 7.12 ;
            RECT 39.165 5.875 39.325 6.67 ;
            RECT 39.675 6.41 39.835 7.12 ;
            RECT 40.185 5.875 40.345 6.67 ;
            RECT 40.695 6.41 40.855 7.12 ;
            RECT 41.205 5.875 41.365 6.67 ;
            RECT 41.715 6.41 41.875 7.12 ;
            RECT 42.225 5.875 42.385 6.67 ;
            RECT 42.735 6.41 42.895 7.12 ;
            RECT 43.245 5.875 43.405 6.67 ;
            RECT 43.755 6.41 43.915 7.12 ;
            RECT 44.265 5.875 44.425 6.67 ;
            RECT 44.775 6.41 44.935 7.12 ;
            RECT 45.285 5.875 45.445 6.67 ;
            RECT 45.795 6.41 45.955 7.12 ;
            RECT 46.305 5.875 46.465 6.67 ;
            RECT 46.815 6.41 46.975 7.12 ;
            RECT 47.325 5.875 47.485 6.67 ;
            RECT 47.835 6.41 47.995 7.12 ;
            RECT 48.345 5.875 48.505 6.67 ;
            RECT 48.855 6.41 49.015 7.12 ;
            RECT 49.365 5.875 49.525 6.67 ;
            RECT 49.875 6.41 50.035 7.12 ;
            RECT 50.385 5.875 50.545 6.67 ;
            RECT 50.895 6.41 51.055 7.12 ;
            RECT 51.405 5.875 51.565 6.67 ;
            RECT 51.915 6.41 52.075 7.12 ;
            RECT 52.425 5.875 52.585 6.67 ;
            RECT 52.935 6.41 53.095 7.12 ;
            RECT 53.445 5.875 53.605 6.67 ;
            RECT 53.955 6.41 54.115 7.12 ;
            RECT 54.465 5.875 54.625 6.67 ;
            RECT 54.975 6.41 55.135 7.12 ;
            RECT 55.485 5.875 55.645 6.67 ;
            RECT 55.995 6.41 56.155 7.12 ;
            RECT 56.505 5.875 56.665 6.67 ;
            RECT 57.015 6.41 57.175 7.12 ;
            RECT 57.525 5.875 57.685 6.67 ;
            RECT 58.035 6.41 58.195 7.12 ;
            RECT 58.545 5.875 58.705 6.67 ;
            RECT 59.055 6.41 59.215 7.12 ;
            RECT 59.565 5.875 59.725 6.67 ;
            RECT 60.075 6.41 60.235 7.12 ;
            RECT 60.585 5.875 60.745 6.67 ;
            RECT 61.095 6.41 61.255 7.12 ;
            RECT 61.605 5.875 61.765 6.67 ;
            RECT 62.115 6.41 62.275 7.12 ;
            RECT 62.625 5.875 62.785 6.67 ;
            RECT 63.135 6.41 63.295 7.12 ;
            RECT 63.645 5.875 63.805 6.67 ;
            RECT 64.155 6.41 64.315 7.12 ;
            RECT 64.665 5.875 64.825 6.67 ;
            RECT 65.175 6.41 65.335 7.12 ;
            RECT 65.685 5.875 65.845 6.67 ;
            RECT 66.195 6.41 66.355 7.12 ;
            RECT 1.425 5.875 33.205 6.085 ;
            RECT 34.065 5.875 65.845 6.085 ;
            RECT 0.915 6.91 66.355 7.12 ;
            RECT 67.055 5.875 67.485 6.085 ;
            RECT 67.155 6.43 67.315 7.12 ;
            RECT 67.665 5.875 67.825 6.69 ;
            RECT 68.175 6.43 68.335 7.12 ;
            RECT 68.685 5.875 68.845 6.69 ;
            RECT 69.195 6.43 69.355 7.12 ;
            RECT 69.705 5.875 69.865 6.69 ;
            RECT 70.215 6.43 70.375 7.12 ;
            RECT 70.725 5.875 70.885 6.69 ;
            RECT 71.235 6.43 71.395 7.12 ;
            RECT 71.745 5.875 71.905 6.69 ;
            RECT 72.255 6.43 72.415 7.12 ;
            RECT 72.765 5.875 72.925 6.69 ;
            RECT 73.275 6.43 73.435 7.12 ;
            RECT 73.785 5.875 73.945 6.69 ;
            RECT 74.295 6.43 74.455 7.12 ;
            RECT 74.805 5.875 74.965 6.69 ;
            RECT 75.315 6.43 75.475 7.12 ;
            RECT 75.825 5.875 75.985 6.69 ;
            RECT 76.335 6.43 76.495 7.12 ;
            RECT 76.845 5.875 77.005 6.69 ;
            RECT 77.355 6.43 77.515 7.12 ;
            RECT 77.865 5.875 78.025 6.69 ;
            RECT 78.375 6.43 78.535 7.12 ;
            RECT 78.885 5.875 79.045 6.69 ;
            RECT 79.395 6.43 79.555 7.12 ;
            RECT 79.905 5.875 80.065 6.69 ;
            RECT 80.415 6.43 80.575 7.12 ;
            RECT 80.925 5.875 81.085 6.69 ;
            RECT 81.435 6.43 81.595 7.12 ;
            RECT 81.945 5.875 82.105 6.69 ;
            RECT 82.455 6.43 82.615 7.12 ;
            RECT 82.965 5.875 83.125 6.69 ;
            RECT 83.475 6.43 83.635 7.12 ;
            RECT 83.985 5.875 84.145 6.69 ;
            RECT 84.495 6.43 84.655 7.12 ;
            RECT 85.005 5.875 85.165 6.69 ;
            RECT 85.515 6.43 85.675 7.12 ;
            RECT 86.025 5.875 86.185 6.69 ;
            RECT 86.535 6.43 86.695 7.12 ;
            RECT 87.045 5.875 87.205 6.69 ;
            RECT 87.555 6.43 87.715 7.12 ;
            RECT 88.065 5.875 88.225 6.69 ;
            RECT 88.575 6.43 88.735 7.12 ;
            RECT 89.085 5.875 89.245 6.69 ;
            RECT 89.595 6.43 89.755 7.12 ;
            RECT 90.105 5.875 90.265 6.69 ;
            RECT 90.615 6.43 90.775 7.12 ;
            RECT 91.125 5.875 91.285 6.69 ;
            RECT 91.635 6.43 91.795 7.12 ;
            RECT 67.665 5.875 91.285 6.085 ;
            RECT 67.155 6.91 91.795 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 2.545 4.38 2.705 5.26 ;
            RECT 3.665 4.38 3.825 5.26 ;
            RECT 4.785 4.38 4.945 5.26 ;
            RECT 1.425 5.05 4.945 5.26 ;
            RECT 92.495 5.875 92.925 6.085 ;
            RECT 92.595 6.43 92.755 7.12 ;
            RECT 93.105 5.875 93.265 6.69 ;
            RECT 93.615 6.43 93.775 7.12 ;
            RECT 94.125 5.875 94.285 6.69 ;
            RECT 94.635 6.43 94.795 7.12 ;
            RECT 95.145 5.875 95.305 6.69 ;
            RECT 95.655 6.43 95.815 7.12 ;
            RECT 96.165 5.875 96.325 6.69 ;
            RECT 96.675 6.43 96.835 7.12 ;
            RECT 97.185 5.875 97.345 6.69 ;
            RECT 97.695 6.43 97.855 7.12 ;
            RECT 98.205 5.875 98.365 6.69 ;
            RECT 98.715 6.43 98.875 7.12 ;
            RECT 99.225 5.875 99.385 6.69 ;
            RECT 99.735 6.43 99.895 7.12 ;
            RECT 100.245 5.875 100.405 6.69 ;
            RECT 100.755 6.43 100.915 7.12 ;
            RECT 101.265 5.875 101.425 6.69 ;
            RECT 101.775 6.43 101.935 7.12 ;
            RECT 102.285 5.875 102.445 6.69 ;
            RECT 102.795 6.43 102.955 7.12 ;
            RECT 103.305 5.875 103.465 6.69 ;
            RECT 103.815 6.43 103.975 7.12 ;
            RECT 104.325 5.875 104.485 6.69 ;
            RECT 104.835 6.43 104.995 7.12 ;
            RECT 105.345 5.875 105.505 6.69 ;
            RECT 105.855 6.43 106.015 7.12 ;
            RECT 106.365 5.875 106.525 6.69 ;
            RECT 106.875 6.43 107.035 7.12 ;
            RECT 107.385 5.875 107.545 6.69 ;
            RECT 107.895 6.43 108.055 7.12 ;
            RECT 108.405 5.875 108.565 6.69 ;
            RECT 108.915 6.43 109.075 7.12 ;
            RECT 109.425 5.875 109.585 6.69 ;
            RECT 109.935 6.43 110.095 7.12 ;
            RECT 110.445 5.875 110.605 6.69 ;
            RECT 110.955 6.43 111.115 7.12 ;
            RECT 111.465 5.875 111.625 6.69 ;
            RECT 111.975 6.43 112.135 7.12 ;
            RECT 112.485 5.875 112.645 6.69 ;
            RECT 112.995 6.43 113.155 7.12 ;
            RECT 113.505 5.875 113.665 6.69 ;
            RECT 114.015 6.43 114.175 7.12 ;
            RECT 114.525 5.875 114.685 6.69 ;
            RECT 115.035 6.43 115.195 7.12 ;
            RECT 115.545 5.875 115.705 6.69 ;
            RECT 116.055 6.43 116.215 7.12 ;
            RECT 116.565 5.875 116.725 6.69 ;
            RECT 117.075 6.43 117.235 7.12 ;
            RECT 93.105 5.875 116.725 6.085 ;
            RECT 92.595 6.91 117.235 7.12 ;
            RECT 6.095 5.05 6.525 5.26 ;
            RECT 6.705 4.38 6.865 5.26 ;
            RECT 7.825 4.38 7.985 5.26 ;
            RECT 8.945 4.38 9.105 5.26 ;
            RECT 10.065 4.38 10.225 5.26 ;
            RECT 6.705 5.05 10.225 5.26 ;
            RECT 89.615 1.475 90.045 1.685 ;
            RECT 138.915 1.475 139.345 1.685 ;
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
            RECT 114.705 0.87 114.865 1.685 ;
            RECT 115.215 0.44 115.375 1.13 ;
            RECT 115.725 0.87 115.885 1.685 ;
            RECT 116.235 0.44 116.395 1.13 ;
            RECT 116.745 0.87 116.905 1.685 ;
            RECT 117.255 0.44 117.415 1.13 ;
            RECT 117.765 0.87 117.925 1.685 ;
            RECT 118.275 0.44 118.435 1.13 ;
            RECT 118.785 0.87 118.945 1.685 ;
            RECT 119.295 0.44 119.455 1.13 ;
            RECT 119.805 0.87 119.965 1.685 ;
            RECT 120.315 0.44 120.475 1.13 ;
            RECT 120.825 0.87 120.985 1.685 ;
            RECT 121.335 0.44 121.495 1.13 ;
            RECT 121.845 0.87 122.005 1.685 ;
            RECT 122.355 0.44 122.515 1.13 ;
            RECT 122.865 0.87 123.025 1.685 ;
            RECT 123.375 0.44 123.535 1.13 ;
            RECT 123.885 0.87 124.045 1.685 ;
            RECT 124.395 0.44 124.555 1.13 ;
            RECT 124.905 0.87 125.065 1.685 ;
            RECT 125.415 0.44 125.575 1.13 ;
            RECT 125.925 0.87 126.085 1.685 ;
            RECT 126.435 0.44 126.595 1.13 ;
            RECT 126.945 0.87 127.105 1.685 ;
            RECT 127.455 0.44 127.615 1.13 ;
            RECT 127.965 0.87 128.125 1.685 ;
            RECT 128.475 0.44 128.635 1.13 ;
            RECT 128.985 0.87 129.145 1.685 ;
            RECT 129.495 0.44 129.655 1.13 ;
            RECT 130.005 0.87 130.165 1.685 ;
            RECT 130.515 0.44 130.675 1.13 ;
            RECT 131.025 0.87 131.185 1.685 ;
            RECT 131.535 0.44 131.695 1.13 ;
            RECT 132.045 0.87 132.205 1.685 ;
            RECT 132.555 0.44 132.715 1.13 ;
            RECT 133.065 0.87 133.225 1.685 ;
            RECT 133.575 0.44 133.735 1.13 ;
            RECT 134.085 0.87 134.245 1.685 ;
            RECT 134.595 0.44 134.755 1.13 ;
            RECT 135.105 0.87 135.265 1.685 ;
            RECT 135.615 0.44 135.775 1.13 ;
            RECT 136.125 0.87 136.285 1.685 ;
            RECT 136.635 0.44 136.795 1.13 ;
            RECT 137.145 0.87 137.305 1.685 ;
            RECT 137.655 0.44 137.815 1.13 ;
            RECT 138.165 0.87 138.325 1.685 ;
            RECT 138.675 0.44 138.835 1.13 ;
            RECT 90.225 1.475 113.845 1.685 ;
            RECT 114.705 1.475 138.325 1.685 ;
            RECT 89.715 0.44 138.835 0.65 ;
        LAYER Metal2 ;
            RECT 139.1 1.435 139.3 3.505 ;
            RECT 0.38 4.345 0.58 4.765 ;
            RECT 89.66 0.695 89.86 1.825 ;
            RECT 140.06 0.695 140.26 4.765 ;
            RECT 2.3 2.375 2.5 3.215 ;
            RECT 92.54 2.375 92.74 6.125 ;
            RECT 1.82 4.345 2.02 5.605 ;
            RECT 67.1 5.315 67.3 6.125 ;
            RECT 3.74 1.535 3.94 3.215 ;
            RECT 66.62 1.535 66.82 6.125 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 1.34 4.055 1.54 6.025 ;
            RECT 4.22 1.435 4.42 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 4.58 1.06 5.3 ;
            RECT 6.14 2.795 6.34 5.3 ;
            RECT 65.18 3.635 65.38 6.125 ;
            RECT 90.14 0.275 90.34 3.925 ;
            RECT 32.54 5.57 32.74 6.29 ;
            RECT 91.1 5.735 91.3 7.285 ;
            RECT 93.02 6.715 93.22 7.44 ;
            RECT 2.78 1.955 2.98 6.445 ;
            RECT 5.18 1.955 5.38 3.215 ;
            RECT 68.06 5.73 68.26 6.45 ;
            RECT 90.62 1.435 90.82 2.245 ;
            RECT 7.1 4.055 7.3 5.3 ;
            RECT 93.5 4.055 93.7 6.125 ;
            RECT 115.1 1.435 115.3 4.345 ;
        LAYER Metal3 ;
            RECT 0.815 3.26 139.345 3.46 ;
            RECT 89.615 0.74 140.305 0.94 ;
            RECT 0.335 4.52 140.305 4.72 ;
            RECT 2.255 2.42 92.785 2.62 ;
            RECT 1.775 5.36 67.345 5.56 ;
            RECT 3.695 1.58 66.865 1.78 ;
            RECT 1.295 4.1 3.505 4.3 ;
            RECT 0.815 5.78 1.585 5.98 ;
            RECT 0.815 4.94 6.385 5.14 ;
            RECT 65.135 3.68 90.385 3.88 ;
            RECT 32.495 5.78 91.345 5.98 ;
            RECT 91.055 7.04 93.265 7.24 ;
            RECT 2.735 2 90.865 2.2 ;
            RECT 2.735 6.2 68.305 6.4 ;
            RECT 4.655 4.1 115.345 4.3 ;
    END
END mcml_mux2_x8
END LIBRARY

