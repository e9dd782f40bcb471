VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_mux4_x4
    CLASS CORE  ;
    FOREIGN mcml_mux4_x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 217.44 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 191.42 3.215 191.62 4.345 ;
        END
    END D0_P
    PIN D0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 191.9 3.215 192.1 4.345 ;
        END
    END D0_N
    PIN D1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 192.86 3.215 193.06 4.345 ;
        END
    END D1_P
    PIN D1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 193.34 3.215 193.54 4.345 ;
        END
    END D1_N
    PIN D2_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 194.3 3.215 194.5 4.345 ;
        END
    END D2_P
    PIN D2_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 194.78 3.215 194.98 4.345 ;
        END
    END D2_N
    PIN D3_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 195.74 3.215 195.94 4.345 ;
        END
    END D3_P
    PIN D3_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 196.22 3.215 196.42 4.345 ;
        END
    END D3_N
    PIN S0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 197.18 3.215 197.38 4.345 ;
        END
    END S0_P
    PIN S0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 197.66 3.215 197.86 4.345 ;
        END
    END S0_N
    PIN S1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 198.62 3.215 198.82 4.345 ;
        END
    END S1_P
    PIN S1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 199.1 3.215 199.3 4.345 ;
        END
    END S1_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 200.06 3.215 200.26 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 200.54 3.215 200.74 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 217.44 0.22 ;
                RECT 0 7.34 217.44 7.78 ;
                RECT 0.09 1.865 217.35 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 217.14 0 217.35 2.075 ;
                RECT 0.09 5.485 217.35 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 217.14 5.59 217.35 7.665 ;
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
                RECT 0 3.56 217.44 4 ;
                RECT 0.865 2.92 1.025 3.78 ;
                RECT 1.985 2.92 2.145 3.78 ;
                RECT 3.105 2.92 3.265 3.78 ;
                RECT 3.745 2.92 3.905 3.78 ;
                RECT 4.865 2.92 5.025 3.78 ;
                RECT 5.985 2.92 6.145 3.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 217.44 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 217.44 3.04 ;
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
            RECT 50.735 5.875 51.165 6.085 ;
            RECT 116.355 5.875 116.785 6.085 ;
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
            RECT 83.985 5.875 84.145 6.645 ;
            RECT 84.495 6.385 84.655 7.12 ;
            RECT 85.005 5.875 85.165 6.645 ;
            RECT 85.515 6.385 85.675 7.12 ;
            RECT 86.025 5.875 86.185 6.645 ;
            RECT 86.535 6.385 86.695 7.12 ;
            RECT 87.045 5.875 87.205 6.645 ;
            RECT 87.555 6.385 87.715 7.12 ;
            RECT 88.065 5.875 88.225 6.645 ;
            RECT 88.575 6.385 88.735 7.12 ;
            RECT 89.085 5.875 89.245 6.645 ;
            RECT 89.595 6.385 89.755 7.12 ;
            RECT 90.105 5.875 90.265 6.645 ;
            RECT 90.615 6.385 90.775 7.12 ;
            RECT 91.125 5.875 91.285 6.645 ;
            RECT 91.635 6.385 91.795 7.12 ;
            RECT 92.145 5.875 92.305 6.645 ;
            RECT 92.655 6.385 92.815 7.12 ;
            RECT 93.165 5.875 93.325 6.645 ;
            RECT 93.675 6.385 93.835 7.12 ;
            RECT 94.185 5.875 94.345 6.645 ;
            RECT 94.695 6.385 94.855 7.12 ;
            RECT 95.205 5.875 95.365 6.645 ;
            RECT 95.715 6.385 95.875 7.12 ;
            RECT 96.225 5.875 96.385 6.645 ;
            RECT 96.735 6.385 96.895 7.12 ;
            RECT 97.245 5.875 97.405 6.645 ;
            RECT 97.755 6.385 97.915 7.12 ;
            RECT 98.265 5.875 98.425 6.645 ;
            RECT 98.775 6.385 98.935 7.12 ;
            RECT 99.285 5.875 99.445 6.645 ;
            RECT 99.795 6.385 99.955 7.12 ;
            RECT 100.305 5.875 100.465 6.645 ;
            RECT 100.815 6.385 100.975 7.12 ;
            RECT 101.325 5.875 101.485 6.645 ;
            RECT 101.835 6.385 101.995 7.12 ;
            RECT 102.345 5.875 102.505 6.645 ;
            RECT 102.855 6.385 103.015 7.12 ;
            RECT 103.365 5.875 103.525 6.645 ;
            RECT 103.875 6.385 104.035 7.12 ;
            RECT 104.385 5.875 104.545 6.645 ;
            RECT 104.895 6.385 105.055 7.12 ;
            RECT 105.405 5.875 105.565 6.645 ;
            RECT 105.915 6.385 106.075 7.12 ;
            RECT 106.425 5.875 106.585 6.645 ;
            RECT 106.935 6.385 107.095 7.12 ;
            RECT 107.445 5.875 107.605 6.645 ;
            RECT 107.955 6.385 108.115 7.12 ;
            RECT 108.465 5.875 108.625 6.645 ;
            RECT 108.975 6.385 109.135 7.12 ;
            RECT 109.485 5.875 109.645 6.645 ;
            RECT 109.995 6.385 110.155 7.12 ;
            RECT 110.505 5.875 110.665 6.645 ;
            RECT 111.015 6.385 111.175 7.12 ;
            RECT 111.525 5.875 111.685 6.645 ;
            RECT 112.035 6.385 112.195 7.12 ;
            RECT 112.545 5.875 112.705 6.645 ;
            RECT 113.055 6.385 113.215 7.12 ;
            RECT 113.565 5.875 113.725 6.645 ;
            RECT 114.075 6.385 114.235 7.12 ;
            RECT 114.585 5.875 114.745 6.645 ;
            RECT 115.095 6.385 115.255 7.12 ;
            RECT 115.605 5.875 115.765 6.645 ;
            RECT 116.115 6.385 116.275 7.12 ;
            RECT 51.345 5.875 83.125 6.085 ;
            RECT 83.985 5.875 115.765 6.085 ;
            RECT 50.835 6.91 116.275 7.12 ;
            RECT 111.695 1.475 112.125 1.685 ;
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
            RECT 0.815 2.3 1.245 2.51 ;
            RECT 1.425 2.3 1.585 3.18 ;
            RECT 2.545 2.3 2.705 3.18 ;
            RECT 1.425 2.3 2.705 2.51 ;
            RECT 137.135 1.475 137.565 1.685 ;
            RECT 137.235 0.44 137.395 1.14 ;
            RECT 137.745 0.88 137.905 1.685 ;
            RECT 138.255 0.44 138.415 1.14 ;
            RECT 138.765 0.88 138.925 1.685 ;
            RECT 139.275 0.44 139.435 1.14 ;
            RECT 139.785 0.88 139.945 1.685 ;
            RECT 140.295 0.44 140.455 1.14 ;
            RECT 140.805 0.88 140.965 1.685 ;
            RECT 141.315 0.44 141.475 1.14 ;
            RECT 141.825 0.88 141.985 1.685 ;
            RECT 142.335 0.44 142.495 1.14 ;
            RECT 142.845 0.88 143.005 1.685 ;
            RECT 143.355 0.44 143.515 1.14 ;
            RECT 143.865 0.88 144.025 1.685 ;
            RECT 144.375 0.44 144.535 1.14 ;
            RECT 144.885 0.88 145.045 1.685 ;
            RECT 145.395 0.44 145.555 1.14 ;
            RECT 145.905 0.88 146.065 1.685 ;
            RECT 146.415 0.44 146.575 1.14 ;
            RECT 146.925 0.88 147.085 1.685 ;
            RECT 147.435 0.44 147.595 1.14 ;
            RECT 147.945 0.88 148.105 1.685 ;
            RECT 148.455 0.44 148.615 1.14 ;
            RECT 148.965 0.88 149.125 1.685 ;
            RECT 149.475 0.44 149.635 1.14 ;
            RECT 149.985 0.88 150.145 1.685 ;
            RECT 150.495 0.44 150.655 1.14 ;
            RECT 151.005 0.88 151.165 1.685 ;
            RECT 151.515 0.44 151.675 1.14 ;
            RECT 152.025 0.88 152.185 1.685 ;
            RECT 152.535 0.44 152.695 1.14 ;
            RECT 153.045 0.88 153.205 1.685 ;
            RECT 153.555 0.44 153.715 1.14 ;
            RECT 154.065 0.88 154.225 1.685 ;
            RECT 154.575 0.44 154.735 1.14 ;
            RECT 155.085 0.88 155.245 1.685 ;
            RECT 155.595 0.44 155.755 1.14 ;
            RECT 156.105 0.88 156.265 1.685 ;
            RECT 156.615 0.44 156.775 1.14 ;
            RECT 157.125 0.88 157.285 1.685 ;
            RECT 157.635 0.44 157.795 1.14 ;
            RECT 158.145 0.88 158.305 1.685 ;
            RECT 158.655 0.44 158.815 1.14 ;
            RECT 159.165 0.88 159.325 1.685 ;
            RECT 159.675 0.44 159.835 1.14 ;
            RECT 160.185 0.88 160.345 1.685 ;
            RECT 160.695 0.44 160.855 1.14 ;
            RECT 161.205 0.88 161.365 1.685 ;
            RECT 161.715 0.44 161.875 1.14 ;
            RECT 137.745 1.475 161.365 1.685 ;
            RECT 137.235 0.44 161.875 0.65 ;
            RECT 3.695 2.3 4.125 2.51 ;
            RECT 4.305 2.3 4.465 3.18 ;
            RECT 5.425 2.3 5.585 3.18 ;
            RECT 4.305 2.3 5.585 2.51 ;
            RECT 116.975 5.875 117.405 6.085 ;
            RECT 166.275 5.875 166.705 6.085 ;
            RECT 117.075 6.42 117.235 7.12 ;
            RECT 117.585 5.875 117.745 6.68 ;
            RECT 118.095 6.42 118.255 7.12 ;
            RECT 118.605 5.875 118.765 6.68 ;
            RECT 119.115 6.42 119.275 7.12 ;
            RECT 119.625 5.875 119.785 6.68 ;
            RECT 120.135 6.42 120.295 7.12 ;
            RECT 120.645 5.875 120.805 6.68 ;
            RECT 121.155 6.42 121.315 7.12 ;
            RECT 121.665 5.875 121.825 6.68 ;
            RECT 122.175 6.42 122.335 7.12 ;
            RECT 122.685 5.875 122.845 6.68 ;
            RECT 123.195 6.42 123.355 7.12 ;
            RECT 123.705 5.875 123.865 6.68 ;
            RECT 124.215 6.42 124.375 7.12 ;
            RECT 124.725 5.875 124.885 6.68 ;
            RECT 125.235 6.42 125.395 7.12 ;
            RECT 125.745 5.875 125.905 6.68 ;
            RECT 126.255 6.42 126.415 7.12 ;
            RECT 126.765 5.875 126.925 6.68 ;
            RECT 127.275 6.42 127.435 7.12 ;
            RECT 127.785 5.875 127.945 6.68 ;
            RECT 128.295 6.42 128.455 7.12 ;
            RECT 128.805 5.875 128.965 6.68 ;
            RECT 129.315 6.42 129.475 7.12 ;
            RECT 129.825 5.875 129.985 6.68 ;
            RECT 130.335 6.42 130.495 7.12 ;
            RECT 130.845 5.875 131.005 6.68 ;
            RECT 131.355 6.42 131.515 7.12 ;
            RECT 131.865 5.875 132.025 6.68 ;
            RECT 132.375 6.42 132.535 7.12 ;
            RECT 132.885 5.875 133.045 6.68 ;
            RECT 133.395 6.42 133.555 7.12 ;
            RECT 133.905 5.875 134.065 6.68 ;
            RECT 134.415 6.42 134.575 7.12 ;
            RECT 134.925 5.875 135.085 6.68 ;
            RECT 135.435 6.42 135.595 7.12 ;
            RECT 135.945 5.875 136.105 6.68 ;
            RECT 136.455 6.42 136.615 7.12 ;
            RECT 136.965 5.875 137.125 6.68 ;
            RECT 137.475 6.42 137.635 7.12 ;
            RECT 137.985 5.875 138.145 6.68 ;
            RECT 138.495 6.42 138.655 7.12 ;
            RECT 139.005 5.875 139.165 6.68 ;
            RECT 139.515 6.42 139.675 7.12 ;
            RECT 140.025 5.875 140.185 6.68 ;
            RECT 140.535 6.42 140.695 7.12 ;
            RECT 141.045 5.875 141.205 6.68 ;
            RECT 141.555 6.42 141.715 7.12 ;
            RECT 142.065 5.875 142.225 6.68 ;
            RECT 142.575 6.42 142.735 7.12 ;
            RECT 143.085 5.875 143.245 6.68 ;
            RECT 143.595 6.42 143.755 7.12 ;
            RECT 144.105 5.875 144.265 6.68 ;
            RECT 144.615 6.42 144.775 7.12 ;
            RECT 145.125 5.875 145.285 6.68 ;
            RECT 145.635 6.42 145.795 7.12 ;
            RECT 146.145 5.875 146.305 6.68 ;
            RECT 146.655 6.42 146.815 7.12 ;
            RECT 147.165 5.875 147.325 6.68 ;
            RECT 147.675 6.42 147.835 7.12 ;
            RECT 148.185 5.875 148.345 6.68 ;
            RECT 148.695 6.42 148.855 7.12 ;
            RECT 149.205 5.875 149.365 6.68 ;
            RECT 149.715 6.42 149.875 7.12 ;
            RECT 150.225 5.875 150.385 6.68 ;
            RECT 150.735 6.42 150.895 7.12 ;
            RECT 151.245 5.875 151.405 6.68 ;
            RECT 151.755 6.42 151.915 7.12 ;
            RECT 152.265 5.875 152.425 6.68 ;
            RECT 152.775 6.42 152.935 7.12 ;
            RECT 153.285 5.875 153.445 6.68 ;
            RECT 153.795 6.42 153.955 7.12 ;
            RECT 154.305 5.875 154.465 6.68 ;
            RECT 154.815 6.42 154.975 7.12 ;
            RECT 155.325 5.875 155.485 6.68 ;
            RECT 155.835 6.42 155.995 7.12 ;
            RECT 156.345 5.875 156.505 6.68 ;
            RECT 156.855 6.42 157.015 7.12 ;
            RECT 157.365 5.875 157.525 6.68 ;
            RECT 157.875 6.42 158.035 7.12 ;
            RECT 158.385 5.875 158.545 6.68 ;
            RECT 158.895 6.42 159.055 7.12 ;
            RECT 159.405 5.875 159.565 6.68 ;
            RECT 159.915 6.42 160.075 7.12 ;
            RECT 160.425 5.875 160.585 6.68 ;
            RECT 160.935 6.42 161.095 7.12 ;
            RECT 161.445 5.875 161.605 6.68 ;
            RECT 161.955 6.42 162.115 7.12 ;
            RECT 162.465 5.875 162.625 6.68 ;
            RECT 162.975 6.42 163.135 7.12 ;
            RECT 163.485 5.875 163.645 6.68 ;
            RECT 163.995 6.42 164.155 7.12 ;
            RECT 164.505 5.875 164.665 6.68 ;
            RECT 165.015 6.42 165.175 7.12 ;
            RECT 165.525 5.875 165.685 6.68 ;
            RECT 166.035 6.42 166.195 7.12 ;
            RECT 117.585 5.875 141.205 6.085 ;
            RECT 142.065 5.875 165.685 6.085 ;
            RECT 117.075 6.91 166.195 7.12 ;
            RECT 162.575 1.475 163.005 1.685 ;
            RECT 211.875 1.475 212.305 1.685 ;
            RECT 162.675 0.44 162.835 1.14 ;
            RECT 163.185 0.88 163.345 1.685 ;
            RECT 163.695 0.44 163.855 1.14 ;
            RECT 164.205 0.88 164.365 1.685 ;
            RECT 164.715 0.44 164.875 1.14 ;
            RECT 165.225 0.88 165.385 1.685 ;
            RECT 165.735 0.44 165.895 1.14 ;
            RECT 166.245 0.88 166.405 1.685 ;
            RECT 166.755 0.44 166.915 1.14 ;
            RECT 167.265 0.88 167.425 1.685 ;
            RECT 167.775 0.44 167.935 1.14 ;
            RECT 168.285 0.88 168.445 1.685 ;
            RECT 168.795 0.44 168.955 1.14 ;
            RECT 169.305 0.88 169.465 1.685 ;
            RECT 169.815 0.44 169.975 1.14 ;
            RECT 170.325 0.88 170.485 1.685 ;
            RECT 170.835 0.44 170.995 1.14 ;
            RECT 171.345 0.88 171.505 1.685 ;
            RECT 171.855 0.44 172.015 1.14 ;
            RECT 172.365 0.88 172.525 1.685 ;
            RECT 172.875 0.44 173.035 1.14 ;
            RECT 173.385 0.88 173.545 1.685 ;
            RECT 173.895 0.44 174.055 1.14 ;
            RECT 174.405 0.88 174.565 1.685 ;
            RECT 174.915 0.44 175.075 1.14 ;
            RECT 175.425 0.88 175.585 1.685 ;
            RECT 175.935 0.44 176.095 1.14 ;
            RECT 176.445 0.88 176.605 1.685 ;
            RECT 176.955 0.44 177.115 1.14 ;
            RECT 177.465 0.88 177.625 1.685 ;
            RECT 177.975 0.44 178.135 1.14 ;
            RECT 178.485 0.88 178.645 1.685 ;
            RECT 178.995 0.44 179.155 1.14 ;
            RECT 179.505 0.88 179.665 1.685 ;
            RECT 180.015 0.44 180.175 1.14 ;
            RECT 180.525 0.88 180.685 1.685 ;
            RECT 181.035 0.44 181.195 1.14 ;
            RECT 181.545 0.88 181.705 1.685 ;
            RECT 182.055 0.44 182.215 1.14 ;
            RECT 182.565 0.88 182.725 1.685 ;
            RECT 183.075 0.44 183.235 1.14 ;
            RECT 183.585 0.88 183.745 1.685 ;
            RECT 184.095 0.44 184.255 1.14 ;
            RECT 184.605 0.88 184.765 1.685 ;
            RECT 185.115 0.44 185.275 1.14 ;
            RECT 185.625 0.88 185.785 1.685 ;
            RECT 186.135 0.44 186.295 1.14 ;
            RECT 186.645 0.88 186.805 1.685 ;
            RECT 187.155 0.44 187.315 1.14 ;
            RECT 187.665 0.88 187.825 1.685 ;
            RECT 188.175 0.44 188.335 1.14 ;
            RECT 188.685 0.88 188.845 1.685 ;
            RECT 189.195 0.44 189.355 1.14 ;
            RECT 189.705 0.88 189.865 1.685 ;
            RECT 190.215 0.44 190.375 1.14 ;
            RECT 190.725 0.88 190.885 1.685 ;
            RECT 191.235 0.44 191.395 1.14 ;
            RECT 191.745 0.88 191.905 1.685 ;
            RECT 192.255 0.44 192.415 1.14 ;
            RECT 192.765 0.88 192.925 1.685 ;
            RECT 193.275 0.44 193.435 1.14 ;
            RECT 193.785 0.88 193.945 1.685 ;
            RECT 194.295 0.44 194.455 1.14 ;
            RECT 194.805 0.88 194.965 1.685 ;
            RECT 195.315 0.44 195.475 1.14 ;
            RECT 195.825 0.88 195.985 1.685 ;
            RECT 196.335 0.44 196.495 1.14 ;
            RECT 196.845 0.88 197.005 1.685 ;
            RECT 197.355 0.44 197.515 1.14 ;
            RECT 197.865 0.88 198.025 1.685 ;
            RECT 198.375 0.44 198.535 1.14 ;
            RECT 198.885 0.88 199.045 1.685 ;
            RECT 199.395 0.44 199.555 1.14 ;
            RECT 199.905 0.88 200.065 1.685 ;
            RECT 200.415 0.44 200.575 1.14 ;
            RECT 200.925 0.88 201.085 1.685 ;
            RECT 201.435 0.44 201.595 1.14 ;
            RECT 201.945 0.88 202.105 1.685 ;
            RECT 202.455 0.44 202.615 1.14 ;
            RECT 202.965 0.88 203.125 1.685 ;
            RECT 203.475 0.44 203.635 1.14 ;
            RECT 203.985 0.88 204.145 1.685 ;
            RECT 204.495 0.44 204.655 1.14 ;
            RECT 205.005 0.88 205.165 1.685 ;
            RECT 205.515 0.44 205.675 1.14 ;
            RECT 206.025 0.88 206.185 1.685 ;
            RECT 206.535 0.44 206.695 1.14 ;
            RECT 207.045 0.88 207.205 1.685 ;
            RECT 207.555 0.44 207.715 1.14 ;
            RECT 208.065 0.88 208.225 1.685 ;
            RECT 208.575 0.44 208.735 1.14 ;
            RECT 209.085 0.88 209.245 1.685 ;
            RECT 209.595 0.44 209.755 1.14 ;
            RECT 210.105 0.88 210.265 1.685 ;
            RECT 210.615 0.44 210.775 1.14 ;
            RECT 211.125 0.88 211.285 1.685 ;
            RECT 211.635 0.44 211.795 1.14 ;
            RECT 163.185 1.475 186.805 1.685 ;
            RECT 187.665 1.475 211.285 1.685 ;
            RECT 162.675 0.44 211.795 0.65 ;
            RECT 166.895 5.875 167.325 6.085 ;
            RECT 216.195 5.875 216.625 6.085 ;
            RECT 166.995 6.42 167.155 7.12 ;
            RECT 167.505 5.875 167.665 6.68 ;
            RECT 168.015 6.42 168.175 7.12 ;
            RECT 168.525 5.875 168.685 6.68 ;
            RECT 169.035 6.42 169.195 7.12 ;
            RECT 169.545 5.875 169.705 6.68 ;
            RECT 170.055 6.42 170.215 7.12 ;
            RECT 170.565 5.875 170.725 6.68 ;
            RECT 171.075 6.42 171.235 7.12 ;
            RECT 171.585 5.875 171.745 6.68 ;
            RECT 172.095 6.42 172.255 7.12 ;
            RECT 172.605 5.875 172.765 6.68 ;
            RECT 173.115 6.42 173.275 7.12 ;
            RECT 173.625 5.875 173.785 6.68 ;
            RECT 174.135 6.42 174.295 7.12 ;
            RECT 174.645 5.875 174.805 6.68 ;
            RECT 175.155 6.42 175.315 7.12 ;
            RECT 175.665 5.875 175.825 6.68 ;
            RECT 176.175 6.42 176.335 7.12 ;
            RECT 176.685 5.875 176.845 6.68 ;
            RECT 177.195 6.42 177.355 7.12 ;
            RECT 177.705 5.875 177.865 6.68 ;
            RECT 178.215 6.42 178.375 7.12 ;
            RECT 178.725 5.875 178.885 6.68 ;
            RECT 179.235 6.42 179.395 7.12 ;
            RECT 179.745 5.875 179.905 6.68 ;
            RECT 180.255 6.42 180.415 7.12 ;
            RECT 180.765 5.875 180.925 6.68 ;
            RECT 181.275 6.42 181.435 7.12 ;
            RECT 181.785 5.875 181.945 6.68 ;
            RECT 182.295 6.42 182.455 7.12 ;
            RECT 182.805 5.875 182.965 6.68 ;
            RECT 183.315 6.42 183.475 7.12 ;
            RECT 183.825 5.875 183.985 6.68 ;
            RECT 184.335 6.42 184.495 7.12 ;
            RECT 184.845 5.875 185.005 6.68 ;
            RECT 185.355 6.42 185.515 7.12 ;
            RECT 185.865 5.875 186.025 6.68 ;
            RECT 186.375 6.42 186.535 7.12 ;
            RECT 186.885 5.875 187.045 6.68 ;
            RECT 187.395 6.42 187.555 7.12 ;
            RECT 187.905 5.875 188.065 6.68 ;
            RECT 188.415 6.42 188.575 7.12 ;
            RECT 188.925 5.875 189.085 6.68 ;
            RECT 189.435 6.42 189.595 7.12 ;
            RECT 189.945 5.875 190.105 6.68 ;
            RECT 190.455 6.42 190.615 7.12 ;
            RECT 190.965 5.875 191.125 6.68 ;
            RECT 191.475 6.42 191.635 7.12 ;
            RECT 191.985 5.875 192.145 6.68 ;
            RECT 192.495 6.42 192.655 7.12 ;
            RECT 193.005 5.875 193.165 6.68 ;
            RECT 193.515 6.42 193.675 7.12 ;
            RECT 194.025 5.875 194.185 6.68 ;
            RECT 194.535 6.42 194.695 7.12 ;
            RECT 195.045 5.875 195.205 6.68 ;
            RECT 195.555 6.42 195.715 7.12 ;
            RECT 196.065 5.875 196.225 6.68 ;
            RECT 196.575 6.42 196.735 7.12 ;
            RECT 197.085 5.875 197.245 6.68 ;
            RECT 197.595 6.42 197.755 7.12 ;
            RECT 198.105 5.875 198.265 6.68 ;
            RECT 198.615 6.42 198.775 7.12 ;
            RECT 199.125 5.875 199.285 6.68 ;
            RECT 199.635 6.42 199.795 7.12 ;
            RECT 200.145 5.875 200.305 6.68 ;
            RECT 200.655 6.42 200.815 7.12 ;
            RECT 201.165 5.875 201.325 6.68 ;
            RECT 201.675 6.42 201.835 7.12 ;
            RECT 202.185 5.875 202.345 6.68 ;
            RECT 202.695 6.42 202.855 7.12 ;
            RECT 203.205 5.875 203.365 6.68 ;
            RECT 203.715 6.42 203.875 7.12 ;
            RECT 204.225 5.875 204.385 6.68 ;
            RECT 204.735 6.42 204.895 7.12 ;
            RECT 205.245 5.875 205.405 6.68 ;
            RECT 205.755 6.42 205.915 7.12 ;
            RECT 206.265 5.875 206.425 6.68 ;
            RECT 206.775 6.42 206.935 7.12 ;
            RECT 207.285 5.875 207.445 6.68 ;
            RECT 207.795 6.42 207.955 7.12 ;
            RECT 208.305 5.875 208.465 6.68 ;
            RECT 208.815 6.42 208.975 7.12 ;
            RECT 209.325 5.875 209.485 6.68 ;
            RECT 209.835 6.42 209.995 7.12 ;
            RECT 210.345 5.875 210.505 6.68 ;
            RECT 210.855 6.42 211.015 7.12 ;
            RECT 211.365 5.875 211.525 6.68 ;
            RECT 211.875 6.42 212.035 7.12 ;
            RECT 212.385 5.875 212.545 6.68 ;
            RECT 212.895 6.42 213.055 7.12 ;
            RECT 213.405 5.875 213.565 6.68 ;
            RECT 213.915 6.42 214.075 7.12 ;
            RECT 214.425 5.875 214.585 6.68 ;
            RECT 214.935 6.42 215.095 7.12 ;
            RECT 215.445 5.875 215.605 6.68 ;
            RECT 215.955 6.42 216.115 7.12 ;
            RECT 167.505 5.875 191.125 6.085 ;
            RECT 191.985 5.875 215.605 6.085 ;
            RECT 166.995 6.91 216.115 7.12 ;
        LAYER Metal2 ;
            RECT 191.9 4.345 192.1 5.185 ;
            RECT 216.38 4.895 216.58 6.125 ;
            RECT 166.94 4.475 167.14 6.125 ;
            RECT 191.42 4.345 191.62 4.765 ;
            RECT 193.34 1.535 193.54 3.215 ;
            RECT 212.06 1.27 212.26 1.99 ;
            RECT 162.62 1.435 162.82 2.245 ;
            RECT 192.86 1.955 193.06 3.215 ;
            RECT 166.46 3.635 166.66 6.125 ;
            RECT 117.02 3.215 117.22 6.125 ;
            RECT 137.18 1.435 137.38 2.665 ;
            RECT 196.22 2.375 196.42 3.215 ;
            RECT 111.74 1.11 111.94 1.83 ;
            RECT 195.74 1.115 195.94 3.215 ;
            RECT 111.26 1.27 111.46 1.99 ;
            RECT 116.54 1.535 116.74 6.125 ;
            RECT 197.66 4.345 197.86 6.025 ;
            RECT 45.5 1.435 45.7 5.605 ;
            RECT 50.78 5.315 50.98 6.125 ;
            RECT 197.18 4.345 197.38 5.605 ;
            RECT 50.3 5.73 50.5 6.45 ;
            RECT 199.1 4.345 199.3 6.445 ;
            RECT 0.86 5.735 1.06 6.865 ;
            RECT 198.62 4.345 198.82 6.865 ;
            RECT 2.78 1.435 2.98 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.26 1.06 3.085 ;
            RECT 3.74 2.26 3.94 3.085 ;
            RECT 115.1 4.895 115.3 6.125 ;
            RECT 167.42 4.895 167.62 7.285 ;
            RECT 82.46 3.635 82.66 6.125 ;
            RECT 163.1 0.275 163.3 3.925 ;
            RECT 109.82 1.435 110.02 4.765 ;
            RECT 117.5 4.475 117.7 7.285 ;
            RECT 77.18 0.695 77.38 1.825 ;
            RECT 135.74 0.27 135.94 0.99 ;
            RECT 137.66 0.27 137.86 0.99 ;
            RECT 48.86 5.57 49.06 6.29 ;
            RECT 51.26 5.735 51.46 7.285 ;
            RECT 24.38 1.955 24.58 6.125 ;
            RECT 45.98 0.275 46.18 2.245 ;
            RECT 2.3 2.26 2.5 4.345 ;
            RECT 135.26 1.435 135.46 4.345 ;
            RECT 140.54 4.055 140.74 6.125 ;
            RECT 186.14 1.435 186.34 4.345 ;
            RECT 190.46 4.055 190.66 6.125 ;
            RECT 0.38 1.115 0.58 7.285 ;
            RECT 4.7 1.115 4.9 2.665 ;
            RECT 160.7 0.695 160.9 1.825 ;
            RECT 165.02 5.735 165.22 7.285 ;
            RECT 200.06 0.695 200.26 3.215 ;
            RECT 201.5 1.955 201.7 7.285 ;
        LAYER Metal3 ;
            RECT 191.855 4.94 216.625 5.14 ;
            RECT 166.895 4.52 191.665 4.72 ;
            RECT 193.295 1.58 212.305 1.78 ;
            RECT 162.575 2 193.105 2.2 ;
            RECT 166.415 3.68 195.025 3.88 ;
            RECT 116.975 3.26 194.545 3.46 ;
            RECT 137.135 2.42 196.465 2.62 ;
            RECT 111.695 1.16 195.985 1.36 ;
            RECT 111.215 1.58 116.785 1.78 ;
            RECT 116.495 5.78 197.905 5.98 ;
            RECT 45.455 5.36 197.425 5.56 ;
            RECT 50.255 6.2 199.345 6.4 ;
            RECT 0.815 6.62 198.865 6.82 ;
            RECT 115.055 4.94 167.665 5.14 ;
            RECT 82.415 3.68 163.345 3.88 ;
            RECT 109.775 4.52 117.745 4.72 ;
            RECT 77.135 0.74 137.905 0.94 ;
            RECT 48.815 5.78 51.505 5.98 ;
            RECT 24.335 2 46.225 2.2 ;
            RECT 2.255 4.1 200.785 4.3 ;
            RECT 160.655 0.74 200.305 0.94 ;
            RECT 0.335 1.16 4.945 1.36 ;
            RECT 200.015 2 201.745 2.2 ;
            RECT 0.335 7.04 201.745 7.24 ;
    END
END mcml_mux4_x4
END LIBRARY

