VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_dlat_x8
    CLASS CORE  ;
    FOREIGN mcml_dlat_x8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 156.96 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 79.58 3.215 79.78 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 80.06 3.215 80.26 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 81.02 3.215 81.22 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 81.5 3.215 81.7 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 103.1 3.215 103.3 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 104.06 3.215 104.26 4.345 ;
        END
    END Q_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 156.96 0.22 ;
                RECT 0 7.34 156.96 7.78 ;
                RECT 0.09 1.865 156.87 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 156.66 0 156.87 2.075 ;
                RECT 0.09 5.485 156.87 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 156.66 5.59 156.87 7.665 ;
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
                RECT 0 3.56 156.96 4 ;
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
                RECT 0 0.32 156.96 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 156.96 3.04 ;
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
            RECT 0.915 6.445 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.705 ;
            RECT 1.935 6.445 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.705 ;
            RECT 2.955 6.445 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.705 ;
            RECT 3.975 6.445 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.705 ;
            RECT 4.995 6.445 5.155 7.12 ;
            RECT 5.505 5.875 5.665 6.705 ;
            RECT 6.015 6.445 6.175 7.12 ;
            RECT 6.525 5.875 6.685 6.705 ;
            RECT 7.035 6.445 7.195 7.12 ;
            RECT 7.545 5.875 7.705 6.705 ;
            RECT 8.055 6.445 8.215 7.12 ;
            RECT 8.565 5.875 8.725 6.705 ;
            RECT 9.075 6.445 9.235 7.12 ;
            RECT 9.585 5.875 9.745 6.705 ;
            RECT 10.095 6.445 10.255 7.12 ;
            RECT 10.605 5.875 10.765 6.705 ;
            RECT 11.115 6.445 11.275 7.12 ;
            RECT 11.625 5.875 11.785 6.705 ;
            RECT 12.135 6.445 12.295 7.12 ;
            RECT 12.645 5.875 12.805 6.705 ;
            RECT 13.155 6.445 13.315 7.12 ;
            RECT 13.665 5.875 13.825 6.705 ;
            RECT 14.175 6.445 14.335 7.12 ;
            RECT 14.685 5.875 14.845 6.705 ;
            RECT 15.195 6.445 15.355 7.12 ;
            RECT 15.705 5.875 15.865 6.705 ;
            RECT 16.215 6.445 16.375 7.12 ;
            RECT 16.725 5.875 16.885 6.705 ;
            RECT 17.235 6.445 17.395 7.12 ;
            RECT 17.745 5.875 17.905 6.705 ;
            RECT 18.255 6.445 18.415 7.12 ;
            RECT 18.765 5.875 18.925 6.705 ;
            RECT 19.275 6.445 19.435 7.12 ;
            RECT 19.785 5.875 19.945 6.705 ;
            RECT 20.295 6.445 20.455 7.12 ;
            RECT 20.805 5.875 20.965 6.705 ;
            RECT 21.315 6.445 21.475 7.12 ;
            RECT 21.825 5.875 21.985 6.705 ;
            RECT 22.335 6.445 22.495 7.12 ;
            RECT 22.845 5.875 23.005 6.705 ;
            RECT 23.355 6.445 23.515 7.12 ;
            RECT 23.865 5.875 24.025 6.705 ;
            RECT 24.375 6.445 24.535 7.12 ;
            RECT 24.885 5.875 25.045 6.705 ;
            RECT 25.395 6.445 25.555 7.12 ;
            RECT 25.905 5.875 26.065 6.705 ;
            RECT 26.415 6.445 26.575 7.12 ;
            RECT 26.925 5.875 27.085 6.705 ;
            RECT 27.435 6.445 27.595 7.12 ;
            RECT 27.945 5.875 28.105 6.705 ;
            RECT 28.455 6.445 28.615 7.12 ;
            RECT 28.965 5.875 29.125 6.705 ;
            RECT 29.475 6.445 29.635 7.12 ;
            RECT 29.985 5.875 30.145 6.705 ;
            RECT 30.495 6.445 30.655 7.12 ;
            RECT 31.005 5.875 31.165 6.705 ;
            RECT 31.515 6.445 31.675 7.12 ;
            RECT 32.025 5.875 32.185 6.705 ;
            RECT 32.535 6.445 32.695 7.12 ;
            RECT 33.045 5.875 33.205 6.705 ;
            RECT 33.555 6.445 33.715 7.12 ;
            RECT 34.065 5.875 34.225 6.705 ;
            RECT 34.575 6.445 34.735 7.12 ;
            RECT 35.085 5.875 35.245 6.705 ;
            RECT 35.595 6.445 35.755 7.12 ;
            RECT 36.105 5.875 36.265 6.705 ;
            RECT 36.615 6.445 36.775 7.12 ;
            RECT 37.125 5.875 37.285 6.705 ;
            RECT 37.635 6.445 37.795 7.12 ;
            RECT 38.145 5.875 38.305 6.705 ;
            RECT 38.655 6.445 38.815 7.12 ;
            RECT 39.165 5.875 39.325 6.705 ;
            RECT 39.675 6.445 39.835 7.12 ;
            RECT 40.185 5.875 40.345 6.705 ;
            RECT 40.695 6.445 40.855 7.12 ;
            RECT 41.205 5.875 41.365 6.705 ;
            RECT 41.715 6.445 41.875 7.12 ;
            RECT 42.225 5.875 42.385 6.705 ;
            RECT 42.735 6.445 42.895 7.12 ;
            RECT 43.245 5.875 43.405 6.705 ;
            RECT 43.755 6.445 43.915 7.12 ;
            RECT 44.265 5.875 44.425 6.705 ;
            RECT 44.775 6.445 44.935 7.12 ;
            RECT 45.285 5.875 45.445 6.705 ;
            RECT 45.795 6.445 45.955 7.12 ;
            RECT 46.305 5.875 46.465 6.705 ;
            RECT 46.815 6.445 46.975 7.12 ;
            RECT 47.325 5.875 47.485 6.705 ;
            RECT 47.835 6.445 47.995 7.12 ;
            RECT 48.345 5.875 48.505 6.705 ;
            RECT 48.855 6.445 49.015 7.12 ;
            RECT 49.365 5.875 49.525 6.705 ;
            RECT 49.875 6.445 50.035 7.12 ;
            RECT 50.385 5.875 50.545 6.705 ;
            RECT 50.895 6.445 51.055 7.12 ;
            RECT 51.405 5.875 51.565 6.705 ;
            RECT 51.915 6.445 52.075 7.12 ;
            RECT 52.425 5.875 52.585 6.705 ;
            RECT 52.935 6.445 53.095 7.12 ;
            RECT 53.445 5.875 53.605 6.705 ;
            RECT 53.955 6.445 54.115 7.12 ;
            RECT 54.465 5.875 54.625 6.705 ;
            RECT 54.975 6.445 55.135 7.12 ;
            RECT 55.485 5.875 55.645 6.705 ;
            RECT 55.995 6.445 56.155 7.12 ;
            RECT 56.505 5.875 56.665 6.705 ;
            RECT 57.015 6.445 57.175 7.12 ;
            RECT 57.525 5.875 57.685 6.705 ;
            RECT 58.035 6.445 58.195 7.12 ;
            RECT 58.545 5.875 58.705 6.705 ;
            RECT 59.055 6.445 59.215 7.12 ;
            RECT 59.565 5.875 59.725 6.705 ;
            RECT 60.075 6.445 60.235 7.12 ;
            RECT 60.585 5.875 60.745 6.705 ;
            RECT 61.095 6.445 61.255 7.12 ;
            RECT 61.605 5.875 61.765 6.705 ;
            RECT 62.115 6.445 62.275 7.12 ;
            RECT 62.625 5.875 62.785 6.705 ;
            RECT 63.135 6.445 63.295 7.12 ;
            RECT 63.645 5.875 63.805 6.705 ;
            RECT 64.155 6.445 64.315 7.12 ;
            RECT 64.665 5.875 64.825 6.705 ;
            RECT 65.175 6.445 65.335 7.12 ;
            RECT 65.685 5.875 65.845 6.705 ;
            RECT 66.195 6.445 66.355 7.12 ;
            RECT 1.425 5.875 33.205 6.085 ;
            RECT 34.065 5.875 65.845 6.085 ;
            RECT 0.915 6.91 66.355 7.12 ;
            RECT 67.055 5.875 67.485 6.085 ;
            RECT 67.155 6.415 67.315 7.12 ;
            RECT 67.665 5.875 67.825 6.675 ;
            RECT 68.175 6.415 68.335 7.12 ;
            RECT 68.685 5.875 68.845 6.675 ;
            RECT 69.195 6.415 69.355 7.12 ;
            RECT 69.705 5.875 69.865 6.675 ;
            RECT 70.215 6.415 70.375 7.12 ;
            RECT 70.725 5.875 70.885 6.675 ;
            RECT 71.235 6.415 71.395 7.12 ;
            RECT 71.745 5.875 71.905 6.675 ;
            RECT 72.255 6.415 72.415 7.12 ;
            RECT 72.765 5.875 72.925 6.675 ;
            RECT 73.275 6.415 73.435 7.12 ;
            RECT 73.785 5.875 73.945 6.675 ;
            RECT 74.295 6.415 74.455 7.12 ;
            RECT 74.805 5.875 74.965 6.675 ;
            RECT 75.315 6.415 75.475 7.12 ;
            RECT 75.825 5.875 75.985 6.675 ;
            RECT 76.335 6.415 76.495 7.12 ;
            RECT 76.845 5.875 77.005 6.675 ;
            RECT 77.355 6.415 77.515 7.12 ;
            RECT 77.865 5.875 78.025 6.675 ;
            RECT 78.375 6.415 78.535 7.12 ;
            RECT 78.885 5.875 79.045 6.675 ;
            RECT 79.395 6.415 79.555 7.12 ;
            RECT 79.905 5.875 80.065 6.675 ;
            RECT 80.415 6.415 80.575 7.12 ;
            RECT 80.925 5.875 81.085 6.675 ;
            RECT 81.435 6.415 81.595 7.12 ;
            RECT 81.945 5.875 82.105 6.675 ;
            RECT 82.455 6.415 82.615 7.12 ;
            RECT 82.965 5.875 83.125 6.675 ;
            RECT 83.475 6.415 83.635 7.12 ;
            RECT 83.985 5.875 84.145 6.675 ;
            RECT 84.495 6.415 84.655 7.12 ;
            RECT 85.005 5.875 85.165 6.675 ;
            RECT 85.515 6.415 85.675 7.12 ;
            RECT 86.025 5.875 86.185 6.675 ;
            RECT 86.535 6.415 86.695 7.12 ;
            RECT 87.045 5.875 87.205 6.675 ;
            RECT 87.555 6.415 87.715 7.12 ;
            RECT 88.065 5.875 88.225 6.675 ;
            RECT 88.575 6.415 88.735 7.12 ;
            RECT 89.085 5.875 89.245 6.675 ;
            RECT 89.595 6.415 89.755 7.12 ;
            RECT 90.105 5.875 90.265 6.675 ;
            RECT 90.615 6.415 90.775 7.12 ;
            RECT 91.125 5.875 91.285 6.675 ;
            RECT 91.635 6.415 91.795 7.12 ;
            RECT 67.665 5.875 91.285 6.085 ;
            RECT 67.155 6.91 91.795 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 2.545 4.38 2.705 5.26 ;
            RECT 3.665 4.38 3.825 5.26 ;
            RECT 4.785 4.38 4.945 5.26 ;
            RECT 1.425 5.05 4.945 5.26 ;
            RECT 92.495 5.875 92.925 6.085 ;
            RECT 92.595 6.415 92.755 7.12 ;
            RECT 93.105 5.875 93.265 6.675 ;
            RECT 93.615 6.415 93.775 7.12 ;
            RECT 94.125 5.875 94.285 6.675 ;
            RECT 94.635 6.415 94.795 7.12 ;
            RECT 95.145 5.875 95.305 6.675 ;
            RECT 95.655 6.415 95.815 7.12 ;
            RECT 96.165 5.875 96.325 6.675 ;
            RECT 96.675 6.415 96.835 7.12 ;
            RECT 97.185 5.875 97.345 6.675 ;
            RECT 97.695 6.415 97.855 7.12 ;
            RECT 98.205 5.875 98.365 6.675 ;
            RECT 98.715 6.415 98.875 7.12 ;
            RECT 99.225 5.875 99.385 6.675 ;
            RECT 99.735 6.415 99.895 7.12 ;
            RECT 100.245 5.875 100.405 6.675 ;
            RECT 100.755 6.415 100.915 7.12 ;
            RECT 101.265 5.875 101.425 6.675 ;
            RECT 101.775 6.415 101.935 7.12 ;
            RECT 102.285 5.875 102.445 6.675 ;
            RECT 102.795 6.415 102.955 7.12 ;
            RECT 103.305 5.875 103.465 6.675 ;
            RECT 103.815 6.415 103.975 7.12 ;
            RECT 104.325 5.875 104.485 6.675 ;
            RECT 104.835 6.415 104.995 7.12 ;
            RECT 105.345 5.875 105.505 6.675 ;
            RECT 105.855 6.415 106.015 7.12 ;
            RECT 106.365 5.875 106.525 6.675 ;
            RECT 106.875 6.415 107.035 7.12 ;
            RECT 107.385 5.875 107.545 6.675 ;
            RECT 107.895 6.415 108.055 7.12 ;
            RECT 108.405 5.875 108.565 6.675 ;
            RECT 108.915 6.415 109.075 7.12 ;
            RECT 109.425 5.875 109.585 6.675 ;
            RECT 109.935 6.415 110.095 7.12 ;
            RECT 110.445 5.875 110.605 6.675 ;
            RECT 110.955 6.415 111.115 7.12 ;
            RECT 111.465 5.875 111.625 6.675 ;
            RECT 111.975 6.415 112.135 7.12 ;
            RECT 112.485 5.875 112.645 6.675 ;
            RECT 112.995 6.415 113.155 7.12 ;
            RECT 113.505 5.875 113.665 6.675 ;
            RECT 114.015 6.415 114.175 7.12 ;
            RECT 114.525 5.875 114.685 6.675 ;
            RECT 115.035 6.415 115.195 7.12 ;
            RECT 115.545 5.875 115.705 6.675 ;
            RECT 116.055 6.415 116.215 7.12 ;
            RECT 116.565 5.875 116.725 6.675 ;
            RECT 117.075 6.415 117.235 7.12 ;
            RECT 93.105 5.875 116.725 6.085 ;
            RECT 92.595 6.91 117.235 7.12 ;
            RECT 6.095 5.05 6.525 5.26 ;
            RECT 6.705 4.38 6.865 5.26 ;
            RECT 7.825 4.38 7.985 5.26 ;
            RECT 8.945 4.38 9.105 5.26 ;
            RECT 10.065 4.38 10.225 5.26 ;
            RECT 6.705 5.05 10.225 5.26 ;
            RECT 89.135 1.475 89.565 1.685 ;
            RECT 155.235 1.475 155.665 1.685 ;
            RECT 89.475 0.44 89.635 1.115 ;
            RECT 89.985 0.855 90.145 1.685 ;
            RECT 90.495 0.44 90.655 1.115 ;
            RECT 91.005 0.855 91.165 1.685 ;
            RECT 91.515 0.44 91.675 1.115 ;
            RECT 92.025 0.855 92.185 1.685 ;
            RECT 92.535 0.44 92.695 1.115 ;
            RECT 93.045 0.855 93.205 1.685 ;
            RECT 93.555 0.44 93.715 1.115 ;
            RECT 94.065 0.855 94.225 1.685 ;
            RECT 94.575 0.44 94.735 1.115 ;
            RECT 95.085 0.855 95.245 1.685 ;
            RECT 95.595 0.44 95.755 1.115 ;
            RECT 96.105 0.855 96.265 1.685 ;
            RECT 96.615 0.44 96.775 1.115 ;
            RECT 97.125 0.855 97.285 1.685 ;
            RECT 97.635 0.44 97.795 1.115 ;
            RECT 98.145 0.855 98.305 1.685 ;
            RECT 98.655 0.44 98.815 1.115 ;
            RECT 99.165 0.855 99.325 1.685 ;
            RECT 99.675 0.44 99.835 1.115 ;
            RECT 100.185 0.855 100.345 1.685 ;
            RECT 100.695 0.44 100.855 1.115 ;
            RECT 101.205 0.855 101.365 1.685 ;
            RECT 101.715 0.44 101.875 1.115 ;
            RECT 102.225 0.855 102.385 1.685 ;
            RECT 102.735 0.44 102.895 1.115 ;
            RECT 103.245 0.855 103.405 1.685 ;
            RECT 103.755 0.44 103.915 1.115 ;
            RECT 104.265 0.855 104.425 1.685 ;
            RECT 104.775 0.44 104.935 1.115 ;
            RECT 105.285 0.855 105.445 1.685 ;
            RECT 105.795 0.44 105.955 1.115 ;
            RECT 106.305 0.855 106.465 1.685 ;
            RECT 106.815 0.44 106.975 1.115 ;
            RECT 107.325 0.855 107.485 1.685 ;
            RECT 107.835 0.44 107.995 1.115 ;
            RECT 108.345 0.855 108.505 1.685 ;
            RECT 108.855 0.44 109.015 1.115 ;
            RECT 109.365 0.855 109.525 1.685 ;
            RECT 109.875 0.44 110.035 1.115 ;
            RECT 110.385 0.855 110.545 1.685 ;
            RECT 110.895 0.44 111.055 1.115 ;
            RECT 111.405 0.855 111.565 1.685 ;
            RECT 111.915 0.44 112.075 1.115 ;
            RECT 112.425 0.855 112.585 1.685 ;
            RECT 112.935 0.44 113.095 1.115 ;
            RECT 113.445 0.855 113.605 1.685 ;
            RECT 113.955 0.44 114.115 1.115 ;
            RECT 114.465 0.855 114.625 1.685 ;
            RECT 114.975 0.44 115.135 1.115 ;
            RECT 115.485 0.855 115.645 1.685 ;
            RECT 115.995 0.44 116.155 1.115 ;
            RECT 116.505 0.855 116.665 1.685 ;
            RECT 117.015 0.44 117.175 1.115 ;
            RECT 117.525 0.855 117.685 1.685 ;
            RECT 118.035 0.44 118.195 1.115 ;
            RECT 118.545 0.855 118.705 1.685 ;
            RECT 119.055 0.44 119.215 1.115 ;
            RECT 119.565 0.855 119.725 1.685 ;
            RECT 120.075 0.44 120.235 1.115 ;
            RECT 120.585 0.855 120.745 1.685 ;
            RECT 121.095 0.44 121.255 1.115 ;
            RECT 121.605 0.855 121.765 1.685 ;
            RECT 122.115 0.44 122.275 1.115 ;
            RECT 122.625 0.855 122.785 1.685 ;
            RECT 123.135 0.44 123.295 1.115 ;
            RECT 123.645 0.855 123.805 1.685 ;
            RECT 124.155 0.44 124.315 1.115 ;
            RECT 124.665 0.855 124.825 1.685 ;
            RECT 125.175 0.44 125.335 1.115 ;
            RECT 125.685 0.855 125.845 1.685 ;
            RECT 126.195 0.44 126.355 1.115 ;
            RECT 126.705 0.855 126.865 1.685 ;
            RECT 127.215 0.44 127.375 1.115 ;
            RECT 127.725 0.855 127.885 1.685 ;
            RECT 128.235 0.44 128.395 1.115 ;
            RECT 128.745 0.855 128.905 1.685 ;
            RECT 129.255 0.44 129.415 1.115 ;
            RECT 129.765 0.855 129.925 1.685 ;
            RECT 130.275 0.44 130.435 1.115 ;
            RECT 130.785 0.855 130.945 1.685 ;
            RECT 131.295 0.44 131.455 1.115 ;
            RECT 131.805 0.855 131.965 1.685 ;
            RECT 132.315 0.44 132.475 1.115 ;
            RECT 132.825 0.855 132.985 1.685 ;
            RECT 133.335 0.44 133.495 1.115 ;
            RECT 133.845 0.855 134.005 1.685 ;
            RECT 134.355 0.44 134.515 1.115 ;
            RECT 134.865 0.855 135.025 1.685 ;
            RECT 135.375 0.44 135.535 1.115 ;
            RECT 135.885 0.855 136.045 1.685 ;
            RECT 136.395 0.44 136.555 1.115 ;
            RECT 136.905 0.855 137.065 1.685 ;
            RECT 137.415 0.44 137.575 1.115 ;
            RECT 137.925 0.855 138.085 1.685 ;
            RECT 138.435 0.44 138.595 1.115 ;
            RECT 138.945 0.855 139.105 1.685 ;
            RECT 139.455 0.44 139.615 1.115 ;
            RECT 139.965 0.855 140.125 1.685 ;
            RECT 140.475 0.44 140.635 1.115 ;
            RECT 140.985 0.855 141.145 1.685 ;
            RECT 141.495 0.44 141.655 1.115 ;
            RECT 142.005 0.855 142.165 1.685 ;
            RECT 142.515 0.44 142.675 1.115 ;
            RECT 143.025 0.855 143.185 1.685 ;
            RECT 143.535 0.44 143.695 1.115 ;
            RECT 144.045 0.855 144.205 1.685 ;
            RECT 144.555 0.44 144.715 1.115 ;
            RECT 145.065 0.855 145.225 1.685 ;
            RECT 145.575 0.44 145.735 1.115 ;
            RECT 146.085 0.855 146.245 1.685 ;
            RECT 146.595 0.44 146.755 1.115 ;
            RECT 147.105 0.855 147.265 1.685 ;
            RECT 147.615 0.44 147.775 1.115 ;
            RECT 148.125 0.855 148.285 1.685 ;
            RECT 148.635 0.44 148.795 1.115 ;
            RECT 149.145 0.855 149.305 1.685 ;
            RECT 149.655 0.44 149.815 1.115 ;
            RECT 150.165 0.855 150.325 1.685 ;
            RECT 150.675 0.44 150.835 1.115 ;
            RECT 151.185 0.855 151.345 1.685 ;
            RECT 151.695 0.44 151.855 1.115 ;
            RECT 152.205 0.855 152.365 1.685 ;
            RECT 152.715 0.44 152.875 1.115 ;
            RECT 153.225 0.855 153.385 1.685 ;
            RECT 153.735 0.44 153.895 1.115 ;
            RECT 154.245 0.855 154.405 1.685 ;
            RECT 154.755 0.44 154.915 1.115 ;
            RECT 89.985 1.475 121.765 1.685 ;
            RECT 122.625 1.475 154.405 1.685 ;
            RECT 89.475 0.44 154.915 0.65 ;
        LAYER Metal2 ;
            RECT 66.62 5.735 66.82 7.285 ;
            RECT 81.98 3.215 82.18 7.285 ;
            RECT 0.86 5.73 1.06 6.45 ;
            RECT 33.02 4.055 33.22 6.445 ;
            RECT 80.06 4.345 80.26 4.765 ;
            RECT 92.54 4.475 92.74 6.125 ;
            RECT 67.1 3.215 67.3 6.125 ;
            RECT 4.7 0.695 4.9 5.3 ;
            RECT 90.62 5.735 90.82 7.285 ;
            RECT 104.06 0.695 104.26 3.215 ;
            RECT 123.74 0.695 123.94 7.285 ;
            RECT 155.42 1.435 155.62 3.505 ;
            RECT 9.98 1.955 10.18 5.3 ;
            RECT 89.18 1.435 89.38 3.505 ;
            RECT 103.1 4.345 103.3 6.125 ;
            RECT 122.78 1.435 122.98 5.605 ;
            RECT 2.3 1.435 2.5 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 6.14 2.795 6.34 5.3 ;
            RECT 65.18 2.375 65.38 6.125 ;
            RECT 89.66 0.275 89.86 2.665 ;
            RECT 32.54 5.735 32.74 6.865 ;
            RECT 91.1 6.57 91.3 7.29 ;
            RECT 93.02 6.57 93.22 7.29 ;
        LAYER Metal3 ;
            RECT 81.455 3.26 82.225 3.46 ;
            RECT 66.575 7.04 82.225 7.24 ;
            RECT 32.975 4.1 81.265 4.3 ;
            RECT 0.815 6.2 33.265 6.4 ;
            RECT 80.015 4.52 92.785 4.72 ;
            RECT 67.055 3.26 79.825 3.46 ;
            RECT 4.655 0.74 123.985 0.94 ;
            RECT 123.695 3.26 155.665 3.46 ;
            RECT 90.575 7.04 123.985 7.24 ;
            RECT 9.935 2 89.425 2.2 ;
            RECT 89.135 3.26 103.345 3.46 ;
            RECT 103.055 5.36 123.025 5.56 ;
            RECT 65.135 2.42 89.905 2.62 ;
            RECT 32.495 6.62 93.265 6.82 ;
    END
END mcml_dlat_x8
END LIBRARY

