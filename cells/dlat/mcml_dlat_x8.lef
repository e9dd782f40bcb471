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
                RECT 80.54 3.215 80.74 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 81.02 3.215 81.22 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 81.98 3.215 82.18 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 82.46 3.215 82.66 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 103.58 3.215 103.78 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 104.54 3.215 104.74 4.345 ;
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
            RECT 1.425 5.875 33.205 6.085 ;
            RECT 0.915 6.91 33.715 7.12 ;
            RECT 34.415 5.875 34.845 6.085 ;
            RECT 34.515 6.445 34.675 7.12 ;
            RECT 35.025 5.875 35.185 6.705 ;
            RECT 35.535 6.445 35.695 7.12 ;
            RECT 36.045 5.875 36.205 6.705 ;
            RECT 36.555 6.445 36.715 7.12 ;
            RECT 37.065 5.875 37.225 6.705 ;
            RECT 37.575 6.445 37.735 7.12 ;
            RECT 38.085 5.875 38.245 6.705 ;
            RECT 38.595 6.445 38.755 7.12 ;
            RECT 39.105 5.875 39.265 6.705 ;
            RECT 39.615 6.445 39.775 7.12 ;
            RECT 40.125 5.875 40.285 6.705 ;
            RECT 40.635 6.445 40.795 7.12 ;
            RECT 41.145 5.875 41.305 6.705 ;
            RECT 41.655 6.445 41.815 7.12 ;
            RECT 42.165 5.875 42.325 6.705 ;
            RECT 42.675 6.445 42.835 7.12 ;
            RECT 43.185 5.875 43.345 6.705 ;
            RECT 43.695 6.445 43.855 7.12 ;
            RECT 44.205 5.875 44.365 6.705 ;
            RECT 44.715 6.445 44.875 7.12 ;
            RECT 45.225 5.875 45.385 6.705 ;
            RECT 45.735 6.445 45.895 7.12 ;
            RECT 46.245 5.875 46.405 6.705 ;
            RECT 46.755 6.445 46.915 7.12 ;
            RECT 47.265 5.875 47.425 6.705 ;
            RECT 47.775 6.445 47.935 7.12 ;
            RECT 48.285 5.875 48.445 6.705 ;
            RECT 48.795 6.445 48.955 7.12 ;
            RECT 49.305 5.875 49.465 6.705 ;
            RECT 49.815 6.445 49.975 7.12 ;
            RECT 50.325 5.875 50.485 6.705 ;
            RECT 50.835 6.445 50.995 7.12 ;
            RECT 51.345 5.875 51.505 6.705 ;
            RECT 51.855 6.445 52.015 7.12 ;
            RECT 52.365 5.875 52.525 6.705 ;
            RECT 52.875 6.445 53.035 7.12 ;
            RECT 53.385 5.875 53.545 6.705 ;
            RECT 53.895 6.445 54.055 7.12 ;
            RECT 54.405 5.875 54.565 6.705 ;
            RECT 54.915 6.445 55.075 7.12 ;
            RECT 55.425 5.875 55.585 6.705 ;
            RECT 55.935 6.445 56.095 7.12 ;
            RECT 56.445 5.875 56.605 6.705 ;
            RECT 56.955 6.445 57.115 7.12 ;
            RECT 57.465 5.875 57.625 6.705 ;
            RECT 57.975 6.445 58.135 7.12 ;
            RECT 58.485 5.875 58.645 6.705 ;
            RECT 58.995 6.445 59.155 7.12 ;
            RECT 59.505 5.875 59.665 6.705 ;
            RECT 60.015 6.445 60.175 7.12 ;
            RECT 60.525 5.875 60.685 6.705 ;
            RECT 61.035 6.445 61.195 7.12 ;
            RECT 61.545 5.875 61.705 6.705 ;
            RECT 62.055 6.445 62.215 7.12 ;
            RECT 62.565 5.875 62.725 6.705 ;
            RECT 63.075 6.445 63.235 7.12 ;
            RECT 63.585 5.875 63.745 6.705 ;
            RECT 64.095 6.445 64.255 7.12 ;
            RECT 64.605 5.875 64.765 6.705 ;
            RECT 65.115 6.445 65.275 7.12 ;
            RECT 65.625 5.875 65.785 6.705 ;
            RECT 66.135 6.445 66.295 7.12 ;
            RECT 66.645 5.875 66.805 6.705 ;
            RECT 67.155 6.445 67.315 7.12 ;
            RECT 35.025 5.875 66.805 6.085 ;
            RECT 34.515 6.91 67.315 7.12 ;
            RECT 68.015 5.875 68.445 6.085 ;
            RECT 68.115 6.415 68.275 7.12 ;
            RECT 68.625 5.875 68.785 6.675 ;
            RECT 69.135 6.415 69.295 7.12 ;
            RECT 69.645 5.875 69.805 6.675 ;
            RECT 70.155 6.415 70.315 7.12 ;
            RECT 70.665 5.875 70.825 6.675 ;
            RECT 71.175 6.415 71.335 7.12 ;
            RECT 71.685 5.875 71.845 6.675 ;
            RECT 72.195 6.415 72.355 7.12 ;
            RECT 72.705 5.875 72.865 6.675 ;
            RECT 73.215 6.415 73.375 7.12 ;
            RECT 73.725 5.875 73.885 6.675 ;
            RECT 74.235 6.415 74.395 7.12 ;
            RECT 74.745 5.875 74.905 6.675 ;
            RECT 75.255 6.415 75.415 7.12 ;
            RECT 75.765 5.875 75.925 6.675 ;
            RECT 76.275 6.415 76.435 7.12 ;
            RECT 76.785 5.875 76.945 6.675 ;
            RECT 77.295 6.415 77.455 7.12 ;
            RECT 77.805 5.875 77.965 6.675 ;
            RECT 78.315 6.415 78.475 7.12 ;
            RECT 78.825 5.875 78.985 6.675 ;
            RECT 79.335 6.415 79.495 7.12 ;
            RECT 79.845 5.875 80.005 6.675 ;
            RECT 80.355 6.415 80.515 7.12 ;
            RECT 80.865 5.875 81.025 6.675 ;
            RECT 81.375 6.415 81.535 7.12 ;
            RECT 81.885 5.875 82.045 6.675 ;
            RECT 82.395 6.415 82.555 7.12 ;
            RECT 82.905 5.875 83.065 6.675 ;
            RECT 83.415 6.415 83.575 7.12 ;
            RECT 83.925 5.875 84.085 6.675 ;
            RECT 84.435 6.415 84.595 7.12 ;
            RECT 84.945 5.875 85.105 6.675 ;
            RECT 85.455 6.415 85.615 7.12 ;
            RECT 85.965 5.875 86.125 6.675 ;
            RECT 86.475 6.415 86.635 7.12 ;
            RECT 86.985 5.875 87.145 6.675 ;
            RECT 87.495 6.415 87.655 7.12 ;
            RECT 88.005 5.875 88.165 6.675 ;
            RECT 88.515 6.415 88.675 7.12 ;
            RECT 89.025 5.875 89.185 6.675 ;
            RECT 89.535 6.415 89.695 7.12 ;
            RECT 90.045 5.875 90.205 6.675 ;
            RECT 90.555 6.415 90.715 7.12 ;
            RECT 91.065 5.875 91.225 6.675 ;
            RECT 91.575 6.415 91.735 7.12 ;
            RECT 92.085 5.875 92.245 6.675 ;
            RECT 92.595 6.415 92.755 7.12 ;
            RECT 68.625 5.875 92.245 6.085 ;
            RECT 68.115 6.91 92.755 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 2.545 4.38 2.705 5.26 ;
            RECT 3.665 4.38 3.825 5.26 ;
            RECT 4.785 4.38 4.945 5.26 ;
            RECT 1.425 5.05 4.945 5.26 ;
            RECT 93.455 5.875 93.885 6.085 ;
            RECT 93.555 6.415 93.715 7.12 ;
            RECT 94.065 5.875 94.225 6.675 ;
            RECT 94.575 6.415 94.735 7.12 ;
            RECT 95.085 5.875 95.245 6.675 ;
            RECT 95.595 6.415 95.755 7.12 ;
            RECT 96.105 5.875 96.265 6.675 ;
            RECT 96.615 6.415 96.775 7.12 ;
            RECT 97.125 5.875 97.285 6.675 ;
            RECT 97.635 6.415 97.795 7.12 ;
            RECT 98.145 5.875 98.305 6.675 ;
            RECT 98.655 6.415 98.815 7.12 ;
            RECT 99.165 5.875 99.325 6.675 ;
            RECT 99.675 6.415 99.835 7.12 ;
            RECT 100.185 5.875 100.345 6.675 ;
            RECT 100.695 6.415 100.855 7.12 ;
            RECT 101.205 5.875 101.365 6.675 ;
            RECT 101.715 6.415 101.875 7.12 ;
            RECT 102.225 5.875 102.385 6.675 ;
            RECT 102.735 6.415 102.895 7.12 ;
            RECT 103.245 5.875 103.405 6.675 ;
            RECT 103.755 6.415 103.915 7.12 ;
            RECT 104.265 5.875 104.425 6.675 ;
            RECT 104.775 6.415 104.935 7.12 ;
            RECT 105.285 5.875 105.445 6.675 ;
            RECT 105.795 6.415 105.955 7.12 ;
            RECT 106.305 5.875 106.465 6.675 ;
            RECT 106.815 6.415 106.975 7.12 ;
            RECT 107.325 5.875 107.485 6.675 ;
            RECT 107.835 6.415 107.995 7.12 ;
            RECT 108.345 5.875 108.505 6.675 ;
            RECT 108.855 6.415 109.015 7.12 ;
            RECT 109.365 5.875 109.525 6.675 ;
            RECT 109.875 6.415 110.035 7.12 ;
            RECT 110.385 5.875 110.545 6.675 ;
            RECT 110.895 6.415 111.055 7.12 ;
            RECT 111.405 5.875 111.565 6.675 ;
            RECT 111.915 6.415 112.075 7.12 ;
            RECT 112.425 5.875 112.585 6.675 ;
            RECT 112.935 6.415 113.095 7.12 ;
            RECT 113.445 5.875 113.605 6.675 ;
            RECT 113.955 6.415 114.115 7.12 ;
            RECT 114.465 5.875 114.625 6.675 ;
            RECT 114.975 6.415 115.135 7.12 ;
            RECT 115.485 5.875 115.645 6.675 ;
            RECT 115.995 6.415 116.155 7.12 ;
            RECT 116.505 5.875 116.665 6.675 ;
            RECT 117.015 6.415 117.175 7.12 ;
            RECT 117.525 5.875 117.685 6.675 ;
            RECT 118.035 6.415 118.195 7.12 ;
            RECT 94.065 5.875 117.685 6.085 ;
            RECT 93.555 6.91 118.195 7.12 ;
            RECT 6.095 5.05 6.525 5.26 ;
            RECT 6.705 4.38 6.865 5.26 ;
            RECT 7.825 4.38 7.985 5.26 ;
            RECT 8.945 4.38 9.105 5.26 ;
            RECT 10.065 4.38 10.225 5.26 ;
            RECT 6.705 5.05 10.225 5.26 ;
            RECT 89.135 1.475 89.565 1.685 ;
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
            RECT 89.985 1.475 121.765 1.685 ;
            RECT 89.475 0.44 122.275 0.65 ;
            RECT 122.735 1.475 123.165 1.685 ;
            RECT 123.075 0.44 123.235 1.115 ;
            RECT 123.585 0.855 123.745 1.685 ;
            RECT 124.095 0.44 124.255 1.115 ;
            RECT 124.605 0.855 124.765 1.685 ;
            RECT 125.115 0.44 125.275 1.115 ;
            RECT 125.625 0.855 125.785 1.685 ;
            RECT 126.135 0.44 126.295 1.115 ;
            RECT 126.645 0.855 126.805 1.685 ;
            RECT 127.155 0.44 127.315 1.115 ;
            RECT 127.665 0.855 127.825 1.685 ;
            RECT 128.175 0.44 128.335 1.115 ;
            RECT 128.685 0.855 128.845 1.685 ;
            RECT 129.195 0.44 129.355 1.115 ;
            RECT 129.705 0.855 129.865 1.685 ;
            RECT 130.215 0.44 130.375 1.115 ;
            RECT 130.725 0.855 130.885 1.685 ;
            RECT 131.235 0.44 131.395 1.115 ;
            RECT 131.745 0.855 131.905 1.685 ;
            RECT 132.255 0.44 132.415 1.115 ;
            RECT 132.765 0.855 132.925 1.685 ;
            RECT 133.275 0.44 133.435 1.115 ;
            RECT 133.785 0.855 133.945 1.685 ;
            RECT 134.295 0.44 134.455 1.115 ;
            RECT 134.805 0.855 134.965 1.685 ;
            RECT 135.315 0.44 135.475 1.115 ;
            RECT 135.825 0.855 135.985 1.685 ;
            RECT 136.335 0.44 136.495 1.115 ;
            RECT 136.845 0.855 137.005 1.685 ;
            RECT 137.355 0.44 137.515 1.115 ;
            RECT 137.865 0.855 138.025 1.685 ;
            RECT 138.375 0.44 138.535 1.115 ;
            RECT 138.885 0.855 139.045 1.685 ;
            RECT 139.395 0.44 139.555 1.115 ;
            RECT 139.905 0.855 140.065 1.685 ;
            RECT 140.415 0.44 140.575 1.115 ;
            RECT 140.925 0.855 141.085 1.685 ;
            RECT 141.435 0.44 141.595 1.115 ;
            RECT 141.945 0.855 142.105 1.685 ;
            RECT 142.455 0.44 142.615 1.115 ;
            RECT 142.965 0.855 143.125 1.685 ;
            RECT 143.475 0.44 143.635 1.115 ;
            RECT 143.985 0.855 144.145 1.685 ;
            RECT 144.495 0.44 144.655 1.115 ;
            RECT 145.005 0.855 145.165 1.685 ;
            RECT 145.515 0.44 145.675 1.115 ;
            RECT 146.025 0.855 146.185 1.685 ;
            RECT 146.535 0.44 146.695 1.115 ;
            RECT 147.045 0.855 147.205 1.685 ;
            RECT 147.555 0.44 147.715 1.115 ;
            RECT 148.065 0.855 148.225 1.685 ;
            RECT 148.575 0.44 148.735 1.115 ;
            RECT 149.085 0.855 149.245 1.685 ;
            RECT 149.595 0.44 149.755 1.115 ;
            RECT 150.105 0.855 150.265 1.685 ;
            RECT 150.615 0.44 150.775 1.115 ;
            RECT 151.125 0.855 151.285 1.685 ;
            RECT 151.635 0.44 151.795 1.115 ;
            RECT 152.145 0.855 152.305 1.685 ;
            RECT 152.655 0.44 152.815 1.115 ;
            RECT 153.165 0.855 153.325 1.685 ;
            RECT 153.675 0.44 153.835 1.115 ;
            RECT 154.185 0.855 154.345 1.685 ;
            RECT 154.695 0.44 154.855 1.115 ;
            RECT 155.205 0.855 155.365 1.685 ;
            RECT 155.715 0.44 155.875 1.115 ;
            RECT 123.585 1.475 155.365 1.685 ;
            RECT 123.075 0.44 155.875 0.65 ;
        LAYER Metal2 ;
            RECT 34.46 5.735 34.66 7.285 ;
            RECT 82.94 3.215 83.14 7.285 ;
            RECT 0.86 5.73 1.06 6.45 ;
            RECT 33.02 4.055 33.22 6.445 ;
            RECT 81.02 4.345 81.22 4.765 ;
            RECT 93.5 4.475 93.7 6.125 ;
            RECT 68.06 3.215 68.26 6.125 ;
            RECT 4.7 0.695 4.9 5.3 ;
            RECT 91.58 5.735 91.78 7.285 ;
            RECT 104.54 0.695 104.74 3.215 ;
            RECT 122.78 0.695 122.98 1.825 ;
            RECT 124.7 0.695 124.9 7.285 ;
            RECT 9.98 1.955 10.18 5.3 ;
            RECT 89.18 1.435 89.38 3.505 ;
            RECT 103.58 4.345 103.78 6.125 ;
            RECT 123.74 1.435 123.94 5.605 ;
            RECT 2.3 1.435 2.5 7.285 ;
            RECT 34.94 5.735 35.14 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 6.14 2.795 6.34 5.3 ;
            RECT 66.14 2.375 66.34 6.125 ;
            RECT 89.66 0.275 89.86 2.665 ;
            RECT 123.26 0.275 123.46 1.405 ;
            RECT 32.54 5.735 32.74 6.865 ;
            RECT 92.06 6.57 92.26 7.29 ;
            RECT 93.98 6.57 94.18 7.29 ;
        LAYER Metal3 ;
            RECT 82.415 3.26 83.185 3.46 ;
            RECT 34.415 7.04 83.185 7.24 ;
            RECT 32.975 4.1 82.225 4.3 ;
            RECT 0.815 6.2 33.265 6.4 ;
            RECT 80.975 4.52 93.745 4.72 ;
            RECT 68.015 3.26 80.785 3.46 ;
            RECT 4.655 0.74 104.785 0.94 ;
            RECT 122.735 0.74 124.945 0.94 ;
            RECT 104.495 1.58 123.025 1.78 ;
            RECT 91.535 7.04 124.945 7.24 ;
            RECT 9.935 2 89.425 2.2 ;
            RECT 89.135 3.26 103.825 3.46 ;
            RECT 103.535 5.36 123.985 5.56 ;
            RECT 2.255 5.78 35.185 5.98 ;
            RECT 89.615 1.16 123.505 1.36 ;
            RECT 66.095 2.42 89.905 2.62 ;
            RECT 32.495 6.62 94.225 6.82 ;
    END
END mcml_dlat_x8
END LIBRARY

