VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_mux4_x2
    CLASS CORE  ;
    FOREIGN mcml_mux4_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 112.32 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 97.34 3.215 97.54 4.345 ;
        END
    END D0_P
    PIN D0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 97.82 3.215 98.02 4.345 ;
        END
    END D0_N
    PIN D1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 98.78 3.215 98.98 4.345 ;
        END
    END D1_P
    PIN D1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 99.26 3.215 99.46 4.345 ;
        END
    END D1_N
    PIN D2_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 100.22 3.215 100.42 4.345 ;
        END
    END D2_P
    PIN D2_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 100.7 3.215 100.9 4.345 ;
        END
    END D2_N
    PIN D3_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 101.66 3.215 101.86 4.345 ;
        END
    END D3_P
    PIN D3_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 102.14 3.215 102.34 4.345 ;
        END
    END D3_N
    PIN S0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 103.1 3.215 103.3 4.345 ;
        END
    END S0_P
    PIN S0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 103.58 3.215 103.78 4.345 ;
        END
    END S0_N
    PIN S1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 104.54 3.215 104.74 4.345 ;
        END
    END S1_P
    PIN S1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 105.02 3.215 105.22 4.345 ;
        END
    END S1_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 105.98 3.215 106.18 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 106.46 3.215 106.66 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 112.32 0.22 ;
                RECT 0 7.34 112.32 7.78 ;
                RECT 0.09 1.865 112.23 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 112.02 0 112.23 2.075 ;
                RECT 0.09 5.485 112.23 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 112.02 5.59 112.23 7.665 ;
                RECT 0.525 0 0.685 0.86 ;
                RECT 3.285 0 3.445 0.86 ;
                RECT 6.045 0 6.205 0.86 ;
                RECT 8.805 0 8.965 0.86 ;
                RECT 11.565 0 11.725 0.86 ;
                RECT 14.325 0 14.485 0.86 ;
                RECT 17.085 0 17.245 0.86 ;
                RECT 19.845 0 20.005 0.86 ;
                RECT 22.605 0 22.765 0.86 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 112.32 4 ;
                RECT 0.865 2.92 1.025 3.78 ;
                RECT 1.985 2.92 2.145 3.78 ;
                RECT 2.785 2.92 2.945 3.78 ;
                RECT 3.905 2.92 4.065 3.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 112.32 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 112.32 3.04 ;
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
            RECT 1.905 1.475 21.385 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 25.635 5.875 26.065 6.085 ;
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
            RECT 1.425 5.875 12.805 6.085 ;
            RECT 13.665 5.875 25.045 6.085 ;
            RECT 0.915 6.91 25.555 7.12 ;
            RECT 23.375 1.475 23.805 1.685 ;
            RECT 56.355 1.475 56.785 1.685 ;
            RECT 23.475 0.44 23.635 1.175 ;
            RECT 23.985 0.915 24.145 1.685 ;
            RECT 24.495 0.44 24.655 1.175 ;
            RECT 25.005 0.915 25.165 1.685 ;
            RECT 25.515 0.44 25.675 1.175 ;
            RECT 26.025 0.915 26.185 1.685 ;
            RECT 26.535 0.44 26.695 1.175 ;
            RECT 27.045 0.915 27.205 1.685 ;
            RECT 27.555 0.44 27.715 1.175 ;
            RECT 28.065 0.915 28.225 1.685 ;
            RECT 28.575 0.44 28.735 1.175 ;
            RECT 29.085 0.915 29.245 1.685 ;
            RECT 29.595 0.44 29.755 1.175 ;
            RECT 30.105 0.915 30.265 1.685 ;
            RECT 30.615 0.44 30.775 1.175 ;
            RECT 31.125 0.915 31.285 1.685 ;
            RECT 31.635 0.44 31.795 1.175 ;
            RECT 32.145 0.915 32.305 1.685 ;
            RECT 32.655 0.44 32.815 1.175 ;
            RECT 33.165 0.915 33.325 1.685 ;
            RECT 33.675 0.44 33.835 1.175 ;
            RECT 34.185 0.915 34.345 1.685 ;
            RECT 34.695 0.44 34.855 1.175 ;
            RECT 35.205 0.915 35.365 1.685 ;
            RECT 35.715 0.44 35.875 1.175 ;
            RECT 36.225 0.915 36.385 1.685 ;
            RECT 36.735 0.44 36.895 1.175 ;
            RECT 37.245 0.915 37.405 1.685 ;
            RECT 37.755 0.44 37.915 1.175 ;
            RECT 38.265 0.915 38.425 1.685 ;
            RECT 38.775 0.44 38.935 1.175 ;
            RECT 39.285 0.915 39.445 1.685 ;
            RECT 39.795 0.44 39.955 1.175 ;
            RECT 40.305 0.915 40.465 1.685 ;
            RECT 40.815 0.44 40.975 1.175 ;
            RECT 41.325 0.915 41.485 1.685 ;
            RECT 41.835 0.44 41.995 1.175 ;
            RECT 42.345 0.915 42.505 1.685 ;
            RECT 42.855 0.44 43.015 1.175 ;
            RECT 43.365 0.915 43.525 1.685 ;
            RECT 43.875 0.44 44.035 1.175 ;
            RECT 44.385 0.915 44.545 1.685 ;
            RECT 44.895 0.44 45.055 1.175 ;
            RECT 45.405 0.915 45.565 1.685 ;
            RECT 45.915 0.44 46.075 1.175 ;
            RECT 46.425 0.915 46.585 1.685 ;
            RECT 46.935 0.44 47.095 1.175 ;
            RECT 47.445 0.915 47.605 1.685 ;
            RECT 47.955 0.44 48.115 1.175 ;
            RECT 48.465 0.915 48.625 1.685 ;
            RECT 48.975 0.44 49.135 1.175 ;
            RECT 49.485 0.915 49.645 1.685 ;
            RECT 49.995 0.44 50.155 1.175 ;
            RECT 50.505 0.915 50.665 1.685 ;
            RECT 51.015 0.44 51.175 1.175 ;
            RECT 51.525 0.915 51.685 1.685 ;
            RECT 52.035 0.44 52.195 1.175 ;
            RECT 52.545 0.915 52.705 1.685 ;
            RECT 53.055 0.44 53.215 1.175 ;
            RECT 53.565 0.915 53.725 1.685 ;
            RECT 54.075 0.44 54.235 1.175 ;
            RECT 54.585 0.915 54.745 1.685 ;
            RECT 55.095 0.44 55.255 1.175 ;
            RECT 55.605 0.915 55.765 1.685 ;
            RECT 56.115 0.44 56.275 1.175 ;
            RECT 23.985 1.475 39.445 1.685 ;
            RECT 40.305 1.475 55.765 1.685 ;
            RECT 23.475 0.44 56.275 0.65 ;
            RECT 26.255 5.875 26.685 6.085 ;
            RECT 59.235 5.875 59.665 6.085 ;
            RECT 26.355 6.385 26.515 7.12 ;
            RECT 26.865 5.875 27.025 6.645 ;
            RECT 27.375 6.385 27.535 7.12 ;
            RECT 27.885 5.875 28.045 6.645 ;
            RECT 28.395 6.385 28.555 7.12 ;
            RECT 28.905 5.875 29.065 6.645 ;
            RECT 29.415 6.385 29.575 7.12 ;
            RECT 29.925 5.875 30.085 6.645 ;
            RECT 30.435 6.385 30.595 7.12 ;
            RECT 30.945 5.875 31.105 6.645 ;
            RECT 31.455 6.385 31.615 7.12 ;
            RECT 31.965 5.875 32.125 6.645 ;
            RECT 32.475 6.385 32.635 7.12 ;
            RECT 32.985 5.875 33.145 6.645 ;
            RECT 33.495 6.385 33.655 7.12 ;
            RECT 34.005 5.875 34.165 6.645 ;
            RECT 34.515 6.385 34.675 7.12 ;
            RECT 35.025 5.875 35.185 6.645 ;
            RECT 35.535 6.385 35.695 7.12 ;
            RECT 36.045 5.875 36.205 6.645 ;
            RECT 36.555 6.385 36.715 7.12 ;
            RECT 37.065 5.875 37.225 6.645 ;
            RECT 37.575 6.385 37.735 7.12 ;
            RECT 38.085 5.875 38.245 6.645 ;
            RECT 38.595 6.385 38.755 7.12 ;
            RECT 39.105 5.875 39.265 6.645 ;
            RECT 39.615 6.385 39.775 7.12 ;
            RECT 40.125 5.875 40.285 6.645 ;
            RECT 40.635 6.385 40.795 7.12 ;
            RECT 41.145 5.875 41.305 6.645 ;
            RECT 41.655 6.385 41.815 7.12 ;
            RECT 42.165 5.875 42.325 6.645 ;
            RECT 42.675 6.385 42.835 7.12 ;
            RECT 43.185 5.875 43.345 6.645 ;
            RECT 43.695 6.385 43.855 7.12 ;
            RECT 44.205 5.875 44.365 6.645 ;
            RECT 44.715 6.385 44.875 7.12 ;
            RECT 45.225 5.875 45.385 6.645 ;
            RECT 45.735 6.385 45.895 7.12 ;
            RECT 46.245 5.875 46.405 6.645 ;
            RECT 46.755 6.385 46.915 7.12 ;
            RECT 47.265 5.875 47.425 6.645 ;
            RECT 47.775 6.385 47.935 7.12 ;
            RECT 48.285 5.875 48.445 6.645 ;
            RECT 48.795 6.385 48.955 7.12 ;
            RECT 49.305 5.875 49.465 6.645 ;
            RECT 49.815 6.385 49.975 7.12 ;
            RECT 50.325 5.875 50.485 6.645 ;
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
            RECT 26.865 5.875 42.325 6.085 ;
            RECT 43.185 5.875 58.645 6.085 ;
            RECT 26.355 6.91 59.155 7.12 ;
            RECT 56.975 1.475 57.405 1.685 ;
            RECT 57.075 0.44 57.235 1.14 ;
            RECT 57.585 0.88 57.745 1.685 ;
            RECT 58.095 0.44 58.255 1.14 ;
            RECT 58.605 0.88 58.765 1.685 ;
            RECT 59.115 0.44 59.275 1.14 ;
            RECT 59.625 0.88 59.785 1.685 ;
            RECT 60.135 0.44 60.295 1.14 ;
            RECT 60.645 0.88 60.805 1.685 ;
            RECT 61.155 0.44 61.315 1.14 ;
            RECT 61.665 0.88 61.825 1.685 ;
            RECT 62.175 0.44 62.335 1.14 ;
            RECT 62.685 0.88 62.845 1.685 ;
            RECT 63.195 0.44 63.355 1.14 ;
            RECT 63.705 0.88 63.865 1.685 ;
            RECT 64.215 0.44 64.375 1.14 ;
            RECT 64.725 0.88 64.885 1.685 ;
            RECT 65.235 0.44 65.395 1.14 ;
            RECT 65.745 0.88 65.905 1.685 ;
            RECT 66.255 0.44 66.415 1.14 ;
            RECT 66.765 0.88 66.925 1.685 ;
            RECT 67.275 0.44 67.435 1.14 ;
            RECT 67.785 0.88 67.945 1.685 ;
            RECT 68.295 0.44 68.455 1.14 ;
            RECT 68.805 0.88 68.965 1.685 ;
            RECT 69.315 0.44 69.475 1.14 ;
            RECT 57.585 1.475 68.965 1.685 ;
            RECT 57.075 0.44 69.475 0.65 ;
            RECT 0.815 2.3 1.245 2.51 ;
            RECT 1.425 2.3 1.585 3.18 ;
            RECT 1.425 2.3 2.065 2.51 ;
            RECT 69.935 1.475 70.365 1.685 ;
            RECT 70.035 0.44 70.195 1.14 ;
            RECT 70.545 0.88 70.705 1.685 ;
            RECT 71.055 0.44 71.215 1.14 ;
            RECT 71.565 0.88 71.725 1.685 ;
            RECT 72.075 0.44 72.235 1.14 ;
            RECT 72.585 0.88 72.745 1.685 ;
            RECT 73.095 0.44 73.255 1.14 ;
            RECT 73.605 0.88 73.765 1.685 ;
            RECT 74.115 0.44 74.275 1.14 ;
            RECT 74.625 0.88 74.785 1.685 ;
            RECT 75.135 0.44 75.295 1.14 ;
            RECT 75.645 0.88 75.805 1.685 ;
            RECT 76.155 0.44 76.315 1.14 ;
            RECT 76.665 0.88 76.825 1.685 ;
            RECT 77.175 0.44 77.335 1.14 ;
            RECT 77.685 0.88 77.845 1.685 ;
            RECT 78.195 0.44 78.355 1.14 ;
            RECT 78.705 0.88 78.865 1.685 ;
            RECT 79.215 0.44 79.375 1.14 ;
            RECT 79.725 0.88 79.885 1.685 ;
            RECT 80.235 0.44 80.395 1.14 ;
            RECT 80.745 0.88 80.905 1.685 ;
            RECT 81.255 0.44 81.415 1.14 ;
            RECT 81.765 0.88 81.925 1.685 ;
            RECT 82.275 0.44 82.435 1.14 ;
            RECT 70.545 1.475 81.925 1.685 ;
            RECT 70.035 0.44 82.435 0.65 ;
            RECT 2.735 2.3 3.165 2.51 ;
            RECT 3.345 2.3 3.505 3.18 ;
            RECT 3.345 2.3 3.985 2.51 ;
            RECT 59.855 5.875 60.285 6.085 ;
            RECT 84.675 5.875 85.105 6.085 ;
            RECT 59.955 6.42 60.115 7.12 ;
            RECT 60.465 5.875 60.625 6.68 ;
            RECT 60.975 6.42 61.135 7.12 ;
            RECT 61.485 5.875 61.645 6.68 ;
            RECT 61.995 6.42 62.155 7.12 ;
            RECT 62.505 5.875 62.665 6.68 ;
            RECT 63.015 6.42 63.175 7.12 ;
            RECT 63.525 5.875 63.685 6.68 ;
            RECT 64.035 6.42 64.195 7.12 ;
            RECT 64.545 5.875 64.705 6.68 ;
            RECT 65.055 6.42 65.215 7.12 ;
            RECT 65.565 5.875 65.725 6.68 ;
            RECT 66.075 6.42 66.235 7.12 ;
            RECT 66.585 5.875 66.745 6.68 ;
            RECT 67.095 6.42 67.255 7.12 ;
            RECT 67.605 5.875 67.765 6.68 ;
            RECT 68.115 6.42 68.275 7.12 ;
            RECT 68.625 5.875 68.785 6.68 ;
            RECT 69.135 6.42 69.295 7.12 ;
            RECT 69.645 5.875 69.805 6.68 ;
            RECT 70.155 6.42 70.315 7.12 ;
            RECT 70.665 5.875 70.825 6.68 ;
            RECT 71.175 6.42 71.335 7.12 ;
            RECT 71.685 5.875 71.845 6.68 ;
            RECT 72.195 6.42 72.355 7.12 ;
            RECT 72.705 5.875 72.865 6.68 ;
            RECT 73.215 6.42 73.375 7.12 ;
            RECT 73.725 5.875 73.885 6.68 ;
            RECT 74.235 6.42 74.395 7.12 ;
            RECT 74.745 5.875 74.905 6.68 ;
            RECT 75.255 6.42 75.415 7.12 ;
            RECT 75.765 5.875 75.925 6.68 ;
            RECT 76.275 6.42 76.435 7.12 ;
            RECT 76.785 5.875 76.945 6.68 ;
            RECT 77.295 6.42 77.455 7.12 ;
            RECT 77.805 5.875 77.965 6.68 ;
            RECT 78.315 6.42 78.475 7.12 ;
            RECT 78.825 5.875 78.985 6.68 ;
            RECT 79.335 6.42 79.495 7.12 ;
            RECT 79.845 5.875 80.005 6.68 ;
            RECT 80.355 6.42 80.515 7.12 ;
            RECT 80.865 5.875 81.025 6.68 ;
            RECT 81.375 6.42 81.535 7.12 ;
            RECT 81.885 5.875 82.045 6.68 ;
            RECT 82.395 6.42 82.555 7.12 ;
            RECT 82.905 5.875 83.065 6.68 ;
            RECT 83.415 6.42 83.575 7.12 ;
            RECT 83.925 5.875 84.085 6.68 ;
            RECT 84.435 6.42 84.595 7.12 ;
            RECT 60.465 5.875 71.845 6.085 ;
            RECT 72.705 5.875 84.085 6.085 ;
            RECT 59.955 6.91 84.595 7.12 ;
            RECT 82.895 1.475 83.325 1.685 ;
            RECT 107.715 1.475 108.145 1.685 ;
            RECT 82.995 0.44 83.155 1.14 ;
            RECT 83.505 0.88 83.665 1.685 ;
            RECT 84.015 0.44 84.175 1.14 ;
            RECT 84.525 0.88 84.685 1.685 ;
            RECT 85.035 0.44 85.195 1.14 ;
            RECT 85.545 0.88 85.705 1.685 ;
            RECT 86.055 0.44 86.215 1.14 ;
            RECT 86.565 0.88 86.725 1.685 ;
            RECT 87.075 0.44 87.235 1.14 ;
            RECT 87.585 0.88 87.745 1.685 ;
            RECT 88.095 0.44 88.255 1.14 ;
            RECT 88.605 0.88 88.765 1.685 ;
            RECT 89.115 0.44 89.275 1.14 ;
            RECT 89.625 0.88 89.785 1.685 ;
            RECT 90.135 0.44 90.295 1.14 ;
            RECT 90.645 0.88 90.805 1.685 ;
            RECT 91.155 0.44 91.315 1.14 ;
            RECT 91.665 0.88 91.825 1.685 ;
            RECT 92.175 0.44 92.335 1.14 ;
            RECT 92.685 0.88 92.845 1.685 ;
            RECT 93.195 0.44 93.355 1.14 ;
            RECT 93.705 0.88 93.865 1.685 ;
            RECT 94.215 0.44 94.375 1.14 ;
            RECT 94.725 0.88 94.885 1.685 ;
            RECT 95.235 0.44 95.395 1.14 ;
            RECT 95.745 0.88 95.905 1.685 ;
            RECT 96.255 0.44 96.415 1.14 ;
            RECT 96.765 0.88 96.925 1.685 ;
            RECT 97.275 0.44 97.435 1.14 ;
            RECT 97.785 0.88 97.945 1.685 ;
            RECT 98.295 0.44 98.455 1.14 ;
            RECT 98.805 0.88 98.965 1.685 ;
            RECT 99.315 0.44 99.475 1.14 ;
            RECT 99.825 0.88 99.985 1.685 ;
            RECT 100.335 0.44 100.495 1.14 ;
            RECT 100.845 0.88 101.005 1.685 ;
            RECT 101.355 0.44 101.515 1.14 ;
            RECT 101.865 0.88 102.025 1.685 ;
            RECT 102.375 0.44 102.535 1.14 ;
            RECT 102.885 0.88 103.045 1.685 ;
            RECT 103.395 0.44 103.555 1.14 ;
            RECT 103.905 0.88 104.065 1.685 ;
            RECT 104.415 0.44 104.575 1.14 ;
            RECT 104.925 0.88 105.085 1.685 ;
            RECT 105.435 0.44 105.595 1.14 ;
            RECT 105.945 0.88 106.105 1.685 ;
            RECT 106.455 0.44 106.615 1.14 ;
            RECT 106.965 0.88 107.125 1.685 ;
            RECT 107.475 0.44 107.635 1.14 ;
            RECT 83.505 1.475 94.885 1.685 ;
            RECT 95.745 1.475 107.125 1.685 ;
            RECT 82.995 0.44 107.635 0.65 ;
            RECT 85.295 5.875 85.725 6.085 ;
            RECT 110.115 5.875 110.545 6.085 ;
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
            RECT 85.905 5.875 97.285 6.085 ;
            RECT 98.145 5.875 109.525 6.085 ;
            RECT 85.395 6.91 110.035 7.12 ;
        LAYER Metal2 ;
            RECT 97.82 4.345 98.02 5.185 ;
            RECT 110.3 4.895 110.5 6.125 ;
            RECT 85.34 4.475 85.54 6.125 ;
            RECT 97.34 4.345 97.54 4.765 ;
            RECT 99.26 1.535 99.46 3.215 ;
            RECT 107.9 1.27 108.1 1.99 ;
            RECT 82.94 1.435 83.14 2.245 ;
            RECT 98.78 1.955 98.98 3.215 ;
            RECT 84.86 3.635 85.06 6.125 ;
            RECT 59.9 3.215 60.1 6.125 ;
            RECT 69.98 1.435 70.18 2.665 ;
            RECT 102.14 2.375 102.34 3.215 ;
            RECT 57.02 1.11 57.22 1.83 ;
            RECT 101.66 1.115 101.86 3.215 ;
            RECT 56.54 1.27 56.74 1.99 ;
            RECT 59.42 1.535 59.62 6.125 ;
            RECT 103.58 4.345 103.78 6.025 ;
            RECT 23.42 1.435 23.62 5.605 ;
            RECT 26.3 5.315 26.5 6.125 ;
            RECT 103.1 4.345 103.3 5.605 ;
            RECT 25.82 5.73 26.02 6.45 ;
            RECT 105.02 4.345 105.22 6.445 ;
            RECT 0.86 5.735 1.06 6.865 ;
            RECT 104.54 4.345 104.74 6.865 ;
            RECT 2.3 1.435 2.5 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.26 1.06 3.085 ;
            RECT 2.78 2.26 2.98 3.085 ;
            RECT 57.98 4.895 58.18 6.125 ;
            RECT 85.82 4.895 86.02 7.285 ;
            RECT 41.66 3.635 41.86 6.125 ;
            RECT 83.42 0.275 83.62 3.925 ;
            RECT 55.1 1.435 55.3 4.765 ;
            RECT 60.38 4.475 60.58 7.285 ;
            RECT 38.78 0.695 38.98 1.825 ;
            RECT 69.02 0.27 69.22 0.99 ;
            RECT 70.46 0.27 70.66 0.99 ;
            RECT 24.38 5.57 24.58 6.29 ;
            RECT 26.78 5.735 26.98 7.285 ;
            RECT 12.38 1.955 12.58 6.125 ;
            RECT 23.9 0.275 24.1 2.245 ;
            RECT 1.82 2.26 2.02 4.345 ;
            RECT 68.54 1.435 68.74 4.345 ;
            RECT 71.42 4.055 71.62 6.125 ;
            RECT 94.46 1.435 94.66 4.345 ;
            RECT 96.86 4.055 97.06 6.125 ;
            RECT 0.38 1.115 0.58 7.285 ;
            RECT 3.74 1.115 3.94 2.665 ;
            RECT 81.5 0.695 81.7 1.825 ;
            RECT 83.42 5.735 83.62 7.285 ;
            RECT 105.98 0.695 106.18 3.215 ;
            RECT 107.42 1.955 107.62 7.285 ;
        LAYER Metal3 ;
            RECT 97.775 4.94 110.545 5.14 ;
            RECT 85.295 4.52 97.585 4.72 ;
            RECT 99.215 1.58 108.145 1.78 ;
            RECT 82.895 2 99.025 2.2 ;
            RECT 84.815 3.68 100.945 3.88 ;
            RECT 59.855 3.26 100.465 3.46 ;
            RECT 69.935 2.42 102.385 2.62 ;
            RECT 56.975 1.16 101.905 1.36 ;
            RECT 56.495 1.58 59.665 1.78 ;
            RECT 59.375 5.78 103.825 5.98 ;
            RECT 23.375 5.36 103.345 5.56 ;
            RECT 25.775 6.2 105.265 6.4 ;
            RECT 0.815 6.62 104.785 6.82 ;
            RECT 57.935 4.94 86.065 5.14 ;
            RECT 41.615 3.68 83.665 3.88 ;
            RECT 55.055 4.52 60.625 4.72 ;
            RECT 38.735 0.74 70.705 0.94 ;
            RECT 24.335 5.78 27.025 5.98 ;
            RECT 12.335 2 24.145 2.2 ;
            RECT 1.775 4.1 106.705 4.3 ;
            RECT 81.455 0.74 106.225 0.94 ;
            RECT 0.335 1.16 3.985 1.36 ;
            RECT 105.935 2 107.665 2.2 ;
            RECT 0.335 7.04 107.665 7.24 ;
    END
END mcml_mux4_x2
END LIBRARY

