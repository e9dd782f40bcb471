VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_dff_x4
    CLASS CORE  ;
    FOREIGN mcml_dff_x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 155.52 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 74.3 3.215 74.5 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 74.78 3.215 74.98 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 75.74 3.215 75.94 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 76.22 3.215 76.42 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 119.42 3.215 119.62 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 120.38 3.215 120.58 4.345 ;
        END
    END Q_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 155.52 0.22 ;
                RECT 0 7.34 155.52 7.78 ;
                RECT 0.09 1.865 155.43 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 155.22 0 155.43 2.075 ;
                RECT 0.09 5.485 155.43 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 155.22 5.59 155.43 7.665 ;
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
                RECT 45.645 0 45.805 0.86 ;
                RECT 48.405 0 48.565 0.86 ;
                RECT 51.165 0 51.325 0.86 ;
                RECT 53.925 0 54.085 0.86 ;
                RECT 56.685 0 56.845 0.86 ;
                RECT 59.445 0 59.605 0.86 ;
                RECT 62.205 0 62.365 0.86 ;
                RECT 64.965 0 65.125 0.86 ;
                RECT 67.725 0 67.885 0.86 ;
                RECT 70.485 0 70.645 0.86 ;
                RECT 73.245 0 73.405 0.86 ;
                RECT 76.005 0 76.165 0.86 ;
                RECT 78.765 0 78.925 0.86 ;
                RECT 81.525 0 81.685 0.86 ;
                RECT 84.285 0 84.445 0.86 ;
                RECT 87.045 0 87.205 0.86 ;
                RECT 89.805 0 89.965 0.86 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 155.52 4 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 1.985 3.78 2.145 4.64 ;
                RECT 3.105 3.78 3.265 4.64 ;
                RECT 3.745 3.78 3.905 4.64 ;
                RECT 4.865 3.78 5.025 4.64 ;
                RECT 5.985 3.78 6.145 4.64 ;
                RECT 6.625 3.78 6.785 4.64 ;
                RECT 7.745 3.78 7.905 4.64 ;
                RECT 8.865 3.78 9.025 4.64 ;
                RECT 9.505 3.78 9.665 4.64 ;
                RECT 10.625 3.78 10.785 4.64 ;
                RECT 11.745 3.78 11.905 4.64 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 155.52 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 155.52 3.04 ;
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
            RECT 46.415 1.475 46.845 1.685 ;
            RECT 47.025 0.6 47.185 1.685 ;
            RECT 49.785 0.6 49.945 1.685 ;
            RECT 52.545 0.6 52.705 1.685 ;
            RECT 55.305 0.6 55.465 1.685 ;
            RECT 58.065 0.6 58.225 1.685 ;
            RECT 60.825 0.6 60.985 1.685 ;
            RECT 63.585 0.6 63.745 1.685 ;
            RECT 66.345 0.6 66.505 1.685 ;
            RECT 69.105 0.6 69.265 1.685 ;
            RECT 71.865 0.6 72.025 1.685 ;
            RECT 74.625 0.6 74.785 1.685 ;
            RECT 77.385 0.6 77.545 1.685 ;
            RECT 80.145 0.6 80.305 1.685 ;
            RECT 82.905 0.6 83.065 1.685 ;
            RECT 85.665 0.6 85.825 1.685 ;
            RECT 88.425 0.6 88.585 1.685 ;
            RECT 47.025 1.475 88.585 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 33.795 5.875 34.225 6.085 ;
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
            RECT 1.425 5.875 16.885 6.085 ;
            RECT 17.745 5.875 33.205 6.085 ;
            RECT 0.915 6.91 33.715 7.12 ;
            RECT 34.415 5.875 34.845 6.085 ;
            RECT 67.395 5.875 67.825 6.085 ;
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
            RECT 35.025 5.875 50.485 6.085 ;
            RECT 51.345 5.875 66.805 6.085 ;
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
            RECT 68.625 5.875 80.005 6.085 ;
            RECT 68.115 6.91 80.515 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 2.545 4.38 2.705 5.26 ;
            RECT 1.425 5.05 2.705 5.26 ;
            RECT 80.975 5.875 81.405 6.085 ;
            RECT 81.075 6.415 81.235 7.12 ;
            RECT 81.585 5.875 81.745 6.675 ;
            RECT 82.095 6.415 82.255 7.12 ;
            RECT 82.605 5.875 82.765 6.675 ;
            RECT 83.115 6.415 83.275 7.12 ;
            RECT 83.625 5.875 83.785 6.675 ;
            RECT 84.135 6.415 84.295 7.12 ;
            RECT 84.645 5.875 84.805 6.675 ;
            RECT 85.155 6.415 85.315 7.12 ;
            RECT 85.665 5.875 85.825 6.675 ;
            RECT 86.175 6.415 86.335 7.12 ;
            RECT 86.685 5.875 86.845 6.675 ;
            RECT 87.195 6.415 87.355 7.12 ;
            RECT 87.705 5.875 87.865 6.675 ;
            RECT 88.215 6.415 88.375 7.12 ;
            RECT 88.725 5.875 88.885 6.675 ;
            RECT 89.235 6.415 89.395 7.12 ;
            RECT 89.745 5.875 89.905 6.675 ;
            RECT 90.255 6.415 90.415 7.12 ;
            RECT 90.765 5.875 90.925 6.675 ;
            RECT 91.275 6.415 91.435 7.12 ;
            RECT 91.785 5.875 91.945 6.675 ;
            RECT 92.295 6.415 92.455 7.12 ;
            RECT 92.805 5.875 92.965 6.675 ;
            RECT 93.315 6.415 93.475 7.12 ;
            RECT 81.585 5.875 92.965 6.085 ;
            RECT 81.075 6.91 93.475 7.12 ;
            RECT 3.695 5.05 4.125 5.26 ;
            RECT 4.305 4.38 4.465 5.26 ;
            RECT 5.425 4.38 5.585 5.26 ;
            RECT 4.305 5.05 5.585 5.26 ;
            RECT 90.095 1.475 90.525 1.685 ;
            RECT 123.555 1.475 123.985 1.685 ;
            RECT 90.435 0.44 90.595 1.115 ;
            RECT 90.945 0.855 91.105 1.685 ;
            RECT 91.455 0.44 91.615 1.115 ;
            RECT 91.965 0.855 92.125 1.685 ;
            RECT 92.475 0.44 92.635 1.115 ;
            RECT 92.985 0.855 93.145 1.685 ;
            RECT 93.495 0.44 93.655 1.115 ;
            RECT 94.005 0.855 94.165 1.685 ;
            RECT 94.515 0.44 94.675 1.115 ;
            RECT 95.025 0.855 95.185 1.685 ;
            RECT 95.535 0.44 95.695 1.115 ;
            RECT 96.045 0.855 96.205 1.685 ;
            RECT 96.555 0.44 96.715 1.115 ;
            RECT 97.065 0.855 97.225 1.685 ;
            RECT 97.575 0.44 97.735 1.115 ;
            RECT 98.085 0.855 98.245 1.685 ;
            RECT 98.595 0.44 98.755 1.115 ;
            RECT 99.105 0.855 99.265 1.685 ;
            RECT 99.615 0.44 99.775 1.115 ;
            RECT 100.125 0.855 100.285 1.685 ;
            RECT 100.635 0.44 100.795 1.115 ;
            RECT 101.145 0.855 101.305 1.685 ;
            RECT 101.655 0.44 101.815 1.115 ;
            RECT 102.165 0.855 102.325 1.685 ;
            RECT 102.675 0.44 102.835 1.115 ;
            RECT 103.185 0.855 103.345 1.685 ;
            RECT 103.695 0.44 103.855 1.115 ;
            RECT 104.205 0.855 104.365 1.685 ;
            RECT 104.715 0.44 104.875 1.115 ;
            RECT 105.225 0.855 105.385 1.685 ;
            RECT 105.735 0.44 105.895 1.115 ;
            RECT 106.245 0.855 106.405 1.685 ;
            RECT 106.755 0.44 106.915 1.115 ;
            RECT 107.265 0.855 107.425 1.685 ;
            RECT 107.775 0.44 107.935 1.115 ;
            RECT 108.285 0.855 108.445 1.685 ;
            RECT 108.795 0.44 108.955 1.115 ;
            RECT 109.305 0.855 109.465 1.685 ;
            RECT 109.815 0.44 109.975 1.115 ;
            RECT 110.325 0.855 110.485 1.685 ;
            RECT 110.835 0.44 110.995 1.115 ;
            RECT 111.345 0.855 111.505 1.685 ;
            RECT 111.855 0.44 112.015 1.115 ;
            RECT 112.365 0.855 112.525 1.685 ;
            RECT 112.875 0.44 113.035 1.115 ;
            RECT 113.385 0.855 113.545 1.685 ;
            RECT 113.895 0.44 114.055 1.115 ;
            RECT 114.405 0.855 114.565 1.685 ;
            RECT 114.915 0.44 115.075 1.115 ;
            RECT 115.425 0.855 115.585 1.685 ;
            RECT 115.935 0.44 116.095 1.115 ;
            RECT 116.445 0.855 116.605 1.685 ;
            RECT 116.955 0.44 117.115 1.115 ;
            RECT 117.465 0.855 117.625 1.685 ;
            RECT 117.975 0.44 118.135 1.115 ;
            RECT 118.485 0.855 118.645 1.685 ;
            RECT 118.995 0.44 119.155 1.115 ;
            RECT 119.505 0.855 119.665 1.685 ;
            RECT 120.015 0.44 120.175 1.115 ;
            RECT 120.525 0.855 120.685 1.685 ;
            RECT 121.035 0.44 121.195 1.115 ;
            RECT 121.545 0.855 121.705 1.685 ;
            RECT 122.055 0.44 122.215 1.115 ;
            RECT 122.565 0.855 122.725 1.685 ;
            RECT 123.075 0.44 123.235 1.115 ;
            RECT 90.945 1.475 106.405 1.685 ;
            RECT 107.265 1.475 122.725 1.685 ;
            RECT 90.435 0.44 123.235 0.65 ;
            RECT 93.935 5.875 94.365 6.085 ;
            RECT 94.035 6.415 94.195 7.12 ;
            RECT 94.545 5.875 94.705 6.675 ;
            RECT 95.055 6.415 95.215 7.12 ;
            RECT 95.565 5.875 95.725 6.675 ;
            RECT 96.075 6.415 96.235 7.12 ;
            RECT 96.585 5.875 96.745 6.675 ;
            RECT 97.095 6.415 97.255 7.12 ;
            RECT 97.605 5.875 97.765 6.675 ;
            RECT 98.115 6.415 98.275 7.12 ;
            RECT 98.625 5.875 98.785 6.675 ;
            RECT 99.135 6.415 99.295 7.12 ;
            RECT 99.645 5.875 99.805 6.675 ;
            RECT 100.155 6.415 100.315 7.12 ;
            RECT 100.665 5.875 100.825 6.675 ;
            RECT 101.175 6.415 101.335 7.12 ;
            RECT 101.685 5.875 101.845 6.675 ;
            RECT 102.195 6.415 102.355 7.12 ;
            RECT 102.705 5.875 102.865 6.675 ;
            RECT 103.215 6.415 103.375 7.12 ;
            RECT 103.725 5.875 103.885 6.675 ;
            RECT 104.235 6.415 104.395 7.12 ;
            RECT 104.745 5.875 104.905 6.675 ;
            RECT 105.255 6.415 105.415 7.12 ;
            RECT 105.765 5.875 105.925 6.675 ;
            RECT 106.275 6.415 106.435 7.12 ;
            RECT 94.545 5.875 105.925 6.085 ;
            RECT 94.035 6.91 106.435 7.12 ;
            RECT 6.575 5.05 7.005 5.26 ;
            RECT 7.185 4.38 7.345 5.26 ;
            RECT 8.305 4.38 8.465 5.26 ;
            RECT 7.185 5.05 8.465 5.26 ;
            RECT 106.895 5.875 107.325 6.085 ;
            RECT 106.995 6.415 107.155 7.12 ;
            RECT 107.505 5.875 107.665 6.675 ;
            RECT 108.015 6.415 108.175 7.12 ;
            RECT 108.525 5.875 108.685 6.675 ;
            RECT 109.035 6.415 109.195 7.12 ;
            RECT 109.545 5.875 109.705 6.675 ;
            RECT 110.055 6.415 110.215 7.12 ;
            RECT 110.565 5.875 110.725 6.675 ;
            RECT 111.075 6.415 111.235 7.12 ;
            RECT 111.585 5.875 111.745 6.675 ;
            RECT 112.095 6.415 112.255 7.12 ;
            RECT 112.605 5.875 112.765 6.675 ;
            RECT 113.115 6.415 113.275 7.12 ;
            RECT 113.625 5.875 113.785 6.675 ;
            RECT 114.135 6.415 114.295 7.12 ;
            RECT 114.645 5.875 114.805 6.675 ;
            RECT 115.155 6.415 115.315 7.12 ;
            RECT 115.665 5.875 115.825 6.675 ;
            RECT 116.175 6.415 116.335 7.12 ;
            RECT 116.685 5.875 116.845 6.675 ;
            RECT 117.195 6.415 117.355 7.12 ;
            RECT 117.705 5.875 117.865 6.675 ;
            RECT 118.215 6.415 118.375 7.12 ;
            RECT 118.725 5.875 118.885 6.675 ;
            RECT 119.235 6.415 119.395 7.12 ;
            RECT 107.505 5.875 118.885 6.085 ;
            RECT 106.995 6.91 119.395 7.12 ;
            RECT 9.455 5.05 9.885 5.26 ;
            RECT 10.065 4.38 10.225 5.26 ;
            RECT 11.185 4.38 11.345 5.26 ;
            RECT 10.065 5.05 11.345 5.26 ;
            RECT 119.855 5.875 120.285 6.085 ;
            RECT 153.315 5.875 153.745 6.085 ;
            RECT 120.195 6.445 120.355 7.12 ;
            RECT 120.705 5.875 120.865 6.705 ;
            RECT 121.215 6.445 121.375 7.12 ;
            RECT 121.725 5.875 121.885 6.705 ;
            RECT 122.235 6.445 122.395 7.12 ;
            RECT 122.745 5.875 122.905 6.705 ;
            RECT 123.255 6.445 123.415 7.12 ;
            RECT 123.765 5.875 123.925 6.705 ;
            RECT 124.275 6.445 124.435 7.12 ;
            RECT 124.785 5.875 124.945 6.705 ;
            RECT 125.295 6.445 125.455 7.12 ;
            RECT 125.805 5.875 125.965 6.705 ;
            RECT 126.315 6.445 126.475 7.12 ;
            RECT 126.825 5.875 126.985 6.705 ;
            RECT 127.335 6.445 127.495 7.12 ;
            RECT 127.845 5.875 128.005 6.705 ;
            RECT 128.355 6.445 128.515 7.12 ;
            RECT 128.865 5.875 129.025 6.705 ;
            RECT 129.375 6.445 129.535 7.12 ;
            RECT 129.885 5.875 130.045 6.705 ;
            RECT 130.395 6.445 130.555 7.12 ;
            RECT 130.905 5.875 131.065 6.705 ;
            RECT 131.415 6.445 131.575 7.12 ;
            RECT 131.925 5.875 132.085 6.705 ;
            RECT 132.435 6.445 132.595 7.12 ;
            RECT 132.945 5.875 133.105 6.705 ;
            RECT 133.455 6.445 133.615 7.12 ;
            RECT 133.965 5.875 134.125 6.705 ;
            RECT 134.475 6.445 134.635 7.12 ;
            RECT 134.985 5.875 135.145 6.705 ;
            RECT 135.495 6.445 135.655 7.12 ;
            RECT 136.005 5.875 136.165 6.705 ;
            RECT 136.515 6.445 136.675 7.12 ;
            RECT 137.025 5.875 137.185 6.705 ;
            RECT 137.535 6.445 137.695 7.12 ;
            RECT 138.045 5.875 138.205 6.705 ;
            RECT 138.555 6.445 138.715 7.12 ;
            RECT 139.065 5.875 139.225 6.705 ;
            RECT 139.575 6.445 139.735 7.12 ;
            RECT 140.085 5.875 140.245 6.705 ;
            RECT 140.595 6.445 140.755 7.12 ;
            RECT 141.105 5.875 141.265 6.705 ;
            RECT 141.615 6.445 141.775 7.12 ;
            RECT 142.125 5.875 142.285 6.705 ;
            RECT 142.635 6.445 142.795 7.12 ;
            RECT 143.145 5.875 143.305 6.705 ;
            RECT 143.655 6.445 143.815 7.12 ;
            RECT 144.165 5.875 144.325 6.705 ;
            RECT 144.675 6.445 144.835 7.12 ;
            RECT 145.185 5.875 145.345 6.705 ;
            RECT 145.695 6.445 145.855 7.12 ;
            RECT 146.205 5.875 146.365 6.705 ;
            RECT 146.715 6.445 146.875 7.12 ;
            RECT 147.225 5.875 147.385 6.705 ;
            RECT 147.735 6.445 147.895 7.12 ;
            RECT 148.245 5.875 148.405 6.705 ;
            RECT 148.755 6.445 148.915 7.12 ;
            RECT 149.265 5.875 149.425 6.705 ;
            RECT 149.775 6.445 149.935 7.12 ;
            RECT 150.285 5.875 150.445 6.705 ;
            RECT 150.795 6.445 150.955 7.12 ;
            RECT 151.305 5.875 151.465 6.705 ;
            RECT 151.815 6.445 151.975 7.12 ;
            RECT 152.325 5.875 152.485 6.705 ;
            RECT 152.835 6.445 152.995 7.12 ;
            RECT 120.705 5.875 136.165 6.085 ;
            RECT 137.025 5.875 152.485 6.085 ;
            RECT 120.195 6.91 152.995 7.12 ;
        LAYER Metal2 ;
            RECT 33.98 5.57 34.18 6.29 ;
            RECT 67.58 5.57 67.78 6.29 ;
            RECT 76.22 4.345 76.42 6.025 ;
            RECT 0.86 5.73 1.06 6.45 ;
            RECT 34.46 5.315 34.66 6.445 ;
            RECT 75.74 4.345 75.94 5.605 ;
            RECT 81.02 4.055 81.22 6.125 ;
            RECT 68.06 5.73 68.26 6.45 ;
            RECT 74.3 4.345 74.5 6.445 ;
            RECT 16.22 1.955 16.42 6.125 ;
            RECT 90.62 0.275 90.82 2.245 ;
            RECT 66.14 2.375 66.34 6.125 ;
            RECT 121.34 2.375 121.54 7.285 ;
            RECT 2.3 3.215 2.5 5.3 ;
            RECT 79.58 3.215 79.78 6.125 ;
            RECT 105.98 1.435 106.18 3.505 ;
            RECT 106.94 3.215 107.14 6.125 ;
            RECT 123.74 1.435 123.94 3.505 ;
            RECT 5.18 4.735 5.38 5.46 ;
            RECT 33.5 4.895 33.7 7.285 ;
            RECT 90.14 0.695 90.34 1.825 ;
            RECT 92.54 5.57 92.74 6.29 ;
            RECT 93.98 5.735 94.18 7.285 ;
            RECT 107.42 0.695 107.62 1.825 ;
            RECT 119.42 5.315 119.62 7.285 ;
            RECT 124.7 0.695 124.9 5.605 ;
            RECT 8.06 3.635 8.26 5.3 ;
            RECT 105.5 1.955 105.7 6.125 ;
            RECT 120.38 1.955 120.58 3.215 ;
            RECT 120.38 4.345 120.58 4.765 ;
            RECT 120.86 4.475 121.06 6.125 ;
            RECT 153.5 4.475 153.7 6.125 ;
            RECT 10.94 4.895 11.14 6.865 ;
            RECT 118.46 3.635 118.66 6.125 ;
            RECT 119.9 5.735 120.1 6.865 ;
            RECT 120.38 6.57 120.58 7.29 ;
            RECT 137.18 5.735 137.38 7.285 ;
            RECT 2.78 1.435 2.98 7.285 ;
            RECT 47.42 1.435 47.62 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 46.46 0.275 46.66 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 3.74 2.795 3.94 5.3 ;
            RECT 6.62 2.795 6.82 5.3 ;
            RECT 9.5 2.795 9.7 5.3 ;
            RECT 32.54 4.475 32.74 6.125 ;
            RECT 80.06 4.475 80.26 7.285 ;
            RECT 81.5 6.155 81.7 7.285 ;
            RECT 49.82 4.895 50.02 6.125 ;
            RECT 105.98 4.895 106.18 7.285 ;
            RECT 107.42 6.155 107.62 7.285 ;
        LAYER Metal3 ;
            RECT 33.935 5.78 76.465 5.98 ;
            RECT 34.415 5.36 75.985 5.56 ;
            RECT 0.815 6.2 34.705 6.4 ;
            RECT 74.735 4.1 81.265 4.3 ;
            RECT 68.015 6.2 74.545 6.4 ;
            RECT 16.175 2 90.865 2.2 ;
            RECT 66.095 2.42 121.585 2.62 ;
            RECT 2.255 3.26 123.985 3.46 ;
            RECT 90.095 0.74 124.945 0.94 ;
            RECT 5.135 4.94 33.745 5.14 ;
            RECT 119.375 5.36 124.945 5.56 ;
            RECT 92.495 5.78 94.225 5.98 ;
            RECT 33.455 7.04 119.665 7.24 ;
            RECT 105.455 2 120.625 2.2 ;
            RECT 8.015 3.68 105.745 3.88 ;
            RECT 120.335 4.52 153.745 4.72 ;
            RECT 118.415 3.68 119.665 3.88 ;
            RECT 118.415 5.78 120.145 5.98 ;
            RECT 10.895 6.62 120.625 6.82 ;
            RECT 120.335 7.04 137.425 7.24 ;
            RECT 32.495 4.52 80.305 4.72 ;
            RECT 80.015 6.2 81.745 6.4 ;
            RECT 49.775 4.94 106.225 5.14 ;
            RECT 105.935 6.2 107.665 6.4 ;
    END
END mcml_dff_x4
END LIBRARY

