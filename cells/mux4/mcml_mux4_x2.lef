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
    SIZE 113.76 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.38 3.215 0.58 4.345 ;
        END
    END D0_P
    PIN D0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.86 3.215 1.06 4.345 ;
        END
    END D0_N
    PIN D1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.82 3.215 2.02 4.345 ;
        END
    END D1_P
    PIN D1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.3 3.215 2.5 4.345 ;
        END
    END D1_N
    PIN D2_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.26 3.215 3.46 4.345 ;
        END
    END D2_P
    PIN D2_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.74 3.215 3.94 4.345 ;
        END
    END D2_N
    PIN D3_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 4.7 3.215 4.9 4.345 ;
        END
    END D3_P
    PIN D3_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.18 3.215 5.38 4.345 ;
        END
    END D3_N
    PIN S0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.14 3.215 6.34 4.345 ;
        END
    END S0_P
    PIN S0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.62 3.215 6.82 4.345 ;
        END
    END S0_N
    PIN S1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 7.58 3.215 7.78 4.345 ;
        END
    END S1_P
    PIN S1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 8.06 3.215 8.26 4.345 ;
        END
    END S1_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.02 3.215 9.22 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.5 3.215 9.7 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 113.76 0.22 ;
                RECT 0 7.34 113.76 7.78 ;
                RECT 0.09 1.865 113.67 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 113.46 0 113.67 2.075 ;
                RECT 0.09 5.485 113.67 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 113.46 5.59 113.67 7.665 ;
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
                RECT 0 3.56 113.76 4 ;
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
                RECT 0 0.32 113.76 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 113.76 3.04 ;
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
            RECT 1.425 5.875 12.805 6.085 ;
            RECT 0.915 6.91 13.315 7.12 ;
            RECT 13.775 5.875 14.205 6.085 ;
            RECT 13.875 6.44 14.035 7.12 ;
            RECT 14.385 5.875 14.545 6.7 ;
            RECT 14.895 6.44 15.055 7.12 ;
            RECT 15.405 5.875 15.565 6.7 ;
            RECT 15.915 6.44 16.075 7.12 ;
            RECT 16.425 5.875 16.585 6.7 ;
            RECT 16.935 6.44 17.095 7.12 ;
            RECT 17.445 5.875 17.605 6.7 ;
            RECT 17.955 6.44 18.115 7.12 ;
            RECT 18.465 5.875 18.625 6.7 ;
            RECT 18.975 6.44 19.135 7.12 ;
            RECT 19.485 5.875 19.645 6.7 ;
            RECT 19.995 6.44 20.155 7.12 ;
            RECT 20.505 5.875 20.665 6.7 ;
            RECT 21.015 6.44 21.175 7.12 ;
            RECT 21.525 5.875 21.685 6.7 ;
            RECT 22.035 6.44 22.195 7.12 ;
            RECT 22.545 5.875 22.705 6.7 ;
            RECT 23.055 6.44 23.215 7.12 ;
            RECT 23.565 5.875 23.725 6.7 ;
            RECT 24.075 6.44 24.235 7.12 ;
            RECT 24.585 5.875 24.745 6.7 ;
            RECT 25.095 6.44 25.255 7.12 ;
            RECT 25.605 5.875 25.765 6.7 ;
            RECT 26.115 6.44 26.275 7.12 ;
            RECT 14.385 5.875 25.765 6.085 ;
            RECT 13.875 6.91 26.275 7.12 ;
            RECT 23.375 1.475 23.805 1.685 ;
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
            RECT 23.985 1.475 39.445 1.685 ;
            RECT 23.475 0.44 39.955 0.65 ;
            RECT 40.655 1.475 41.085 1.685 ;
            RECT 40.755 0.44 40.915 1.175 ;
            RECT 41.265 0.915 41.425 1.685 ;
            RECT 41.775 0.44 41.935 1.175 ;
            RECT 42.285 0.915 42.445 1.685 ;
            RECT 42.795 0.44 42.955 1.175 ;
            RECT 43.305 0.915 43.465 1.685 ;
            RECT 43.815 0.44 43.975 1.175 ;
            RECT 44.325 0.915 44.485 1.685 ;
            RECT 44.835 0.44 44.995 1.175 ;
            RECT 45.345 0.915 45.505 1.685 ;
            RECT 45.855 0.44 46.015 1.175 ;
            RECT 46.365 0.915 46.525 1.685 ;
            RECT 46.875 0.44 47.035 1.175 ;
            RECT 47.385 0.915 47.545 1.685 ;
            RECT 47.895 0.44 48.055 1.175 ;
            RECT 48.405 0.915 48.565 1.685 ;
            RECT 48.915 0.44 49.075 1.175 ;
            RECT 49.425 0.915 49.585 1.685 ;
            RECT 49.935 0.44 50.095 1.175 ;
            RECT 50.445 0.915 50.605 1.685 ;
            RECT 50.955 0.44 51.115 1.175 ;
            RECT 51.465 0.915 51.625 1.685 ;
            RECT 51.975 0.44 52.135 1.175 ;
            RECT 52.485 0.915 52.645 1.685 ;
            RECT 52.995 0.44 53.155 1.175 ;
            RECT 53.505 0.915 53.665 1.685 ;
            RECT 54.015 0.44 54.175 1.175 ;
            RECT 54.525 0.915 54.685 1.685 ;
            RECT 55.035 0.44 55.195 1.175 ;
            RECT 55.545 0.915 55.705 1.685 ;
            RECT 56.055 0.44 56.215 1.175 ;
            RECT 56.565 0.915 56.725 1.685 ;
            RECT 57.075 0.44 57.235 1.175 ;
            RECT 41.265 1.475 56.725 1.685 ;
            RECT 40.755 0.44 57.235 0.65 ;
            RECT 26.735 5.875 27.165 6.085 ;
            RECT 26.835 6.385 26.995 7.12 ;
            RECT 27.345 5.875 27.505 6.645 ;
            RECT 27.855 6.385 28.015 7.12 ;
            RECT 28.365 5.875 28.525 6.645 ;
            RECT 28.875 6.385 29.035 7.12 ;
            RECT 29.385 5.875 29.545 6.645 ;
            RECT 29.895 6.385 30.055 7.12 ;
            RECT 30.405 5.875 30.565 6.645 ;
            RECT 30.915 6.385 31.075 7.12 ;
            RECT 31.425 5.875 31.585 6.645 ;
            RECT 31.935 6.385 32.095 7.12 ;
            RECT 32.445 5.875 32.605 6.645 ;
            RECT 32.955 6.385 33.115 7.12 ;
            RECT 33.465 5.875 33.625 6.645 ;
            RECT 33.975 6.385 34.135 7.12 ;
            RECT 34.485 5.875 34.645 6.645 ;
            RECT 34.995 6.385 35.155 7.12 ;
            RECT 35.505 5.875 35.665 6.645 ;
            RECT 36.015 6.385 36.175 7.12 ;
            RECT 36.525 5.875 36.685 6.645 ;
            RECT 37.035 6.385 37.195 7.12 ;
            RECT 37.545 5.875 37.705 6.645 ;
            RECT 38.055 6.385 38.215 7.12 ;
            RECT 38.565 5.875 38.725 6.645 ;
            RECT 39.075 6.385 39.235 7.12 ;
            RECT 39.585 5.875 39.745 6.645 ;
            RECT 40.095 6.385 40.255 7.12 ;
            RECT 40.605 5.875 40.765 6.645 ;
            RECT 41.115 6.385 41.275 7.12 ;
            RECT 41.625 5.875 41.785 6.645 ;
            RECT 42.135 6.385 42.295 7.12 ;
            RECT 42.645 5.875 42.805 6.645 ;
            RECT 43.155 6.385 43.315 7.12 ;
            RECT 27.345 5.875 42.805 6.085 ;
            RECT 26.835 6.91 43.315 7.12 ;
            RECT 44.015 5.875 44.445 6.085 ;
            RECT 44.115 6.385 44.275 7.12 ;
            RECT 44.625 5.875 44.785 6.645 ;
            RECT 45.135 6.385 45.295 7.12 ;
            RECT 45.645 5.875 45.805 6.645 ;
            RECT 46.155 6.385 46.315 7.12 ;
            RECT 46.665 5.875 46.825 6.645 ;
            RECT 47.175 6.385 47.335 7.12 ;
            RECT 47.685 5.875 47.845 6.645 ;
            RECT 48.195 6.385 48.355 7.12 ;
            RECT 48.705 5.875 48.865 6.645 ;
            RECT 49.215 6.385 49.375 7.12 ;
            RECT 49.725 5.875 49.885 6.645 ;
            RECT 50.235 6.385 50.395 7.12 ;
            RECT 50.745 5.875 50.905 6.645 ;
            RECT 51.255 6.385 51.415 7.12 ;
            RECT 51.765 5.875 51.925 6.645 ;
            RECT 52.275 6.385 52.435 7.12 ;
            RECT 52.785 5.875 52.945 6.645 ;
            RECT 53.295 6.385 53.455 7.12 ;
            RECT 53.805 5.875 53.965 6.645 ;
            RECT 54.315 6.385 54.475 7.12 ;
            RECT 54.825 5.875 54.985 6.645 ;
            RECT 55.335 6.385 55.495 7.12 ;
            RECT 55.845 5.875 56.005 6.645 ;
            RECT 56.355 6.385 56.515 7.12 ;
            RECT 56.865 5.875 57.025 6.645 ;
            RECT 57.375 6.385 57.535 7.12 ;
            RECT 57.885 5.875 58.045 6.645 ;
            RECT 58.395 6.385 58.555 7.12 ;
            RECT 58.905 5.875 59.065 6.645 ;
            RECT 59.415 6.385 59.575 7.12 ;
            RECT 59.925 5.875 60.085 6.645 ;
            RECT 60.435 6.385 60.595 7.12 ;
            RECT 44.625 5.875 60.085 6.085 ;
            RECT 44.115 6.91 60.595 7.12 ;
            RECT 57.935 1.475 58.365 1.685 ;
            RECT 58.035 0.44 58.195 1.14 ;
            RECT 58.545 0.88 58.705 1.685 ;
            RECT 59.055 0.44 59.215 1.14 ;
            RECT 59.565 0.88 59.725 1.685 ;
            RECT 60.075 0.44 60.235 1.14 ;
            RECT 60.585 0.88 60.745 1.685 ;
            RECT 61.095 0.44 61.255 1.14 ;
            RECT 61.605 0.88 61.765 1.685 ;
            RECT 62.115 0.44 62.275 1.14 ;
            RECT 62.625 0.88 62.785 1.685 ;
            RECT 63.135 0.44 63.295 1.14 ;
            RECT 63.645 0.88 63.805 1.685 ;
            RECT 64.155 0.44 64.315 1.14 ;
            RECT 64.665 0.88 64.825 1.685 ;
            RECT 65.175 0.44 65.335 1.14 ;
            RECT 65.685 0.88 65.845 1.685 ;
            RECT 66.195 0.44 66.355 1.14 ;
            RECT 66.705 0.88 66.865 1.685 ;
            RECT 67.215 0.44 67.375 1.14 ;
            RECT 67.725 0.88 67.885 1.685 ;
            RECT 68.235 0.44 68.395 1.14 ;
            RECT 68.745 0.88 68.905 1.685 ;
            RECT 69.255 0.44 69.415 1.14 ;
            RECT 69.765 0.88 69.925 1.685 ;
            RECT 70.275 0.44 70.435 1.14 ;
            RECT 58.545 1.475 69.925 1.685 ;
            RECT 58.035 0.44 70.435 0.65 ;
            RECT 0.815 2.3 1.245 2.51 ;
            RECT 1.425 2.3 1.585 3.18 ;
            RECT 1.425 2.3 2.065 2.51 ;
            RECT 70.895 1.475 71.325 1.685 ;
            RECT 70.995 0.44 71.155 1.14 ;
            RECT 71.505 0.88 71.665 1.685 ;
            RECT 72.015 0.44 72.175 1.14 ;
            RECT 72.525 0.88 72.685 1.685 ;
            RECT 73.035 0.44 73.195 1.14 ;
            RECT 73.545 0.88 73.705 1.685 ;
            RECT 74.055 0.44 74.215 1.14 ;
            RECT 74.565 0.88 74.725 1.685 ;
            RECT 75.075 0.44 75.235 1.14 ;
            RECT 75.585 0.88 75.745 1.685 ;
            RECT 76.095 0.44 76.255 1.14 ;
            RECT 76.605 0.88 76.765 1.685 ;
            RECT 77.115 0.44 77.275 1.14 ;
            RECT 77.625 0.88 77.785 1.685 ;
            RECT 78.135 0.44 78.295 1.14 ;
            RECT 78.645 0.88 78.805 1.685 ;
            RECT 79.155 0.44 79.315 1.14 ;
            RECT 79.665 0.88 79.825 1.685 ;
            RECT 80.175 0.44 80.335 1.14 ;
            RECT 80.685 0.88 80.845 1.685 ;
            RECT 81.195 0.44 81.355 1.14 ;
            RECT 81.705 0.88 81.865 1.685 ;
            RECT 82.215 0.44 82.375 1.14 ;
            RECT 82.725 0.88 82.885 1.685 ;
            RECT 83.235 0.44 83.395 1.14 ;
            RECT 71.505 1.475 82.885 1.685 ;
            RECT 70.995 0.44 83.395 0.65 ;
            RECT 2.735 2.3 3.165 2.51 ;
            RECT 3.345 2.3 3.505 3.18 ;
            RECT 3.345 2.3 3.985 2.51 ;
            RECT 61.295 5.875 61.725 6.085 ;
            RECT 61.395 6.42 61.555 7.12 ;
            RECT 61.905 5.875 62.065 6.68 ;
            RECT 62.415 6.42 62.575 7.12 ;
            RECT 62.925 5.875 63.085 6.68 ;
            RECT 63.435 6.42 63.595 7.12 ;
            RECT 63.945 5.875 64.105 6.68 ;
            RECT 64.455 6.42 64.615 7.12 ;
            RECT 64.965 5.875 65.125 6.68 ;
            RECT 65.475 6.42 65.635 7.12 ;
            RECT 65.985 5.875 66.145 6.68 ;
            RECT 66.495 6.42 66.655 7.12 ;
            RECT 67.005 5.875 67.165 6.68 ;
            RECT 67.515 6.42 67.675 7.12 ;
            RECT 68.025 5.875 68.185 6.68 ;
            RECT 68.535 6.42 68.695 7.12 ;
            RECT 69.045 5.875 69.205 6.68 ;
            RECT 69.555 6.42 69.715 7.12 ;
            RECT 70.065 5.875 70.225 6.68 ;
            RECT 70.575 6.42 70.735 7.12 ;
            RECT 71.085 5.875 71.245 6.68 ;
            RECT 71.595 6.42 71.755 7.12 ;
            RECT 72.105 5.875 72.265 6.68 ;
            RECT 72.615 6.42 72.775 7.12 ;
            RECT 73.125 5.875 73.285 6.68 ;
            RECT 73.635 6.42 73.795 7.12 ;
            RECT 61.905 5.875 73.285 6.085 ;
            RECT 61.395 6.91 73.795 7.12 ;
            RECT 74.255 5.875 74.685 6.085 ;
            RECT 74.355 6.42 74.515 7.12 ;
            RECT 74.865 5.875 75.025 6.68 ;
            RECT 75.375 6.42 75.535 7.12 ;
            RECT 75.885 5.875 76.045 6.68 ;
            RECT 76.395 6.42 76.555 7.12 ;
            RECT 76.905 5.875 77.065 6.68 ;
            RECT 77.415 6.42 77.575 7.12 ;
            RECT 77.925 5.875 78.085 6.68 ;
            RECT 78.435 6.42 78.595 7.12 ;
            RECT 78.945 5.875 79.105 6.68 ;
            RECT 79.455 6.42 79.615 7.12 ;
            RECT 79.965 5.875 80.125 6.68 ;
            RECT 80.475 6.42 80.635 7.12 ;
            RECT 80.985 5.875 81.145 6.68 ;
            RECT 81.495 6.42 81.655 7.12 ;
            RECT 82.005 5.875 82.165 6.68 ;
            RECT 82.515 6.42 82.675 7.12 ;
            RECT 83.025 5.875 83.185 6.68 ;
            RECT 83.535 6.42 83.695 7.12 ;
            RECT 84.045 5.875 84.205 6.68 ;
            RECT 84.555 6.42 84.715 7.12 ;
            RECT 85.065 5.875 85.225 6.68 ;
            RECT 85.575 6.42 85.735 7.12 ;
            RECT 86.085 5.875 86.245 6.68 ;
            RECT 86.595 6.42 86.755 7.12 ;
            RECT 74.865 5.875 86.245 6.085 ;
            RECT 74.355 6.91 86.755 7.12 ;
            RECT 83.855 1.475 84.285 1.685 ;
            RECT 83.955 0.44 84.115 1.14 ;
            RECT 84.465 0.88 84.625 1.685 ;
            RECT 84.975 0.44 85.135 1.14 ;
            RECT 85.485 0.88 85.645 1.685 ;
            RECT 85.995 0.44 86.155 1.14 ;
            RECT 86.505 0.88 86.665 1.685 ;
            RECT 87.015 0.44 87.175 1.14 ;
            RECT 87.525 0.88 87.685 1.685 ;
            RECT 88.035 0.44 88.195 1.14 ;
            RECT 88.545 0.88 88.705 1.685 ;
            RECT 89.055 0.44 89.215 1.14 ;
            RECT 89.565 0.88 89.725 1.685 ;
            RECT 90.075 0.44 90.235 1.14 ;
            RECT 90.585 0.88 90.745 1.685 ;
            RECT 91.095 0.44 91.255 1.14 ;
            RECT 91.605 0.88 91.765 1.685 ;
            RECT 92.115 0.44 92.275 1.14 ;
            RECT 92.625 0.88 92.785 1.685 ;
            RECT 93.135 0.44 93.295 1.14 ;
            RECT 93.645 0.88 93.805 1.685 ;
            RECT 94.155 0.44 94.315 1.14 ;
            RECT 94.665 0.88 94.825 1.685 ;
            RECT 95.175 0.44 95.335 1.14 ;
            RECT 95.685 0.88 95.845 1.685 ;
            RECT 96.195 0.44 96.355 1.14 ;
            RECT 84.465 1.475 95.845 1.685 ;
            RECT 83.955 0.44 96.355 0.65 ;
            RECT 96.815 1.475 97.245 1.685 ;
            RECT 96.915 0.44 97.075 1.14 ;
            RECT 97.425 0.88 97.585 1.685 ;
            RECT 97.935 0.44 98.095 1.14 ;
            RECT 98.445 0.88 98.605 1.685 ;
            RECT 98.955 0.44 99.115 1.14 ;
            RECT 99.465 0.88 99.625 1.685 ;
            RECT 99.975 0.44 100.135 1.14 ;
            RECT 100.485 0.88 100.645 1.685 ;
            RECT 100.995 0.44 101.155 1.14 ;
            RECT 101.505 0.88 101.665 1.685 ;
            RECT 102.015 0.44 102.175 1.14 ;
            RECT 102.525 0.88 102.685 1.685 ;
            RECT 103.035 0.44 103.195 1.14 ;
            RECT 103.545 0.88 103.705 1.685 ;
            RECT 104.055 0.44 104.215 1.14 ;
            RECT 104.565 0.88 104.725 1.685 ;
            RECT 105.075 0.44 105.235 1.14 ;
            RECT 105.585 0.88 105.745 1.685 ;
            RECT 106.095 0.44 106.255 1.14 ;
            RECT 106.605 0.88 106.765 1.685 ;
            RECT 107.115 0.44 107.275 1.14 ;
            RECT 107.625 0.88 107.785 1.685 ;
            RECT 108.135 0.44 108.295 1.14 ;
            RECT 108.645 0.88 108.805 1.685 ;
            RECT 109.155 0.44 109.315 1.14 ;
            RECT 97.425 1.475 108.805 1.685 ;
            RECT 96.915 0.44 109.315 0.65 ;
            RECT 87.215 5.875 87.645 6.085 ;
            RECT 87.315 6.42 87.475 7.12 ;
            RECT 87.825 5.875 87.985 6.68 ;
            RECT 88.335 6.42 88.495 7.12 ;
            RECT 88.845 5.875 89.005 6.68 ;
            RECT 89.355 6.42 89.515 7.12 ;
            RECT 89.865 5.875 90.025 6.68 ;
            RECT 90.375 6.42 90.535 7.12 ;
            RECT 90.885 5.875 91.045 6.68 ;
            RECT 91.395 6.42 91.555 7.12 ;
            RECT 91.905 5.875 92.065 6.68 ;
            RECT 92.415 6.42 92.575 7.12 ;
            RECT 92.925 5.875 93.085 6.68 ;
            RECT 93.435 6.42 93.595 7.12 ;
            RECT 93.945 5.875 94.105 6.68 ;
            RECT 94.455 6.42 94.615 7.12 ;
            RECT 94.965 5.875 95.125 6.68 ;
            RECT 95.475 6.42 95.635 7.12 ;
            RECT 95.985 5.875 96.145 6.68 ;
            RECT 96.495 6.42 96.655 7.12 ;
            RECT 97.005 5.875 97.165 6.68 ;
            RECT 97.515 6.42 97.675 7.12 ;
            RECT 98.025 5.875 98.185 6.68 ;
            RECT 98.535 6.42 98.695 7.12 ;
            RECT 99.045 5.875 99.205 6.68 ;
            RECT 99.555 6.42 99.715 7.12 ;
            RECT 87.825 5.875 99.205 6.085 ;
            RECT 87.315 6.91 99.715 7.12 ;
            RECT 100.175 5.875 100.605 6.085 ;
            RECT 100.275 6.42 100.435 7.12 ;
            RECT 100.785 5.875 100.945 6.68 ;
            RECT 101.295 6.42 101.455 7.12 ;
            RECT 101.805 5.875 101.965 6.68 ;
            RECT 102.315 6.42 102.475 7.12 ;
            RECT 102.825 5.875 102.985 6.68 ;
            RECT 103.335 6.42 103.495 7.12 ;
            RECT 103.845 5.875 104.005 6.68 ;
            RECT 104.355 6.42 104.515 7.12 ;
            RECT 104.865 5.875 105.025 6.68 ;
            RECT 105.375 6.42 105.535 7.12 ;
            RECT 105.885 5.875 106.045 6.68 ;
            RECT 106.395 6.42 106.555 7.12 ;
            RECT 106.905 5.875 107.065 6.68 ;
            RECT 107.415 6.42 107.575 7.12 ;
            RECT 107.925 5.875 108.085 6.68 ;
            RECT 108.435 6.42 108.595 7.12 ;
            RECT 108.945 5.875 109.105 6.68 ;
            RECT 109.455 6.42 109.615 7.12 ;
            RECT 109.965 5.875 110.125 6.68 ;
            RECT 110.475 6.42 110.635 7.12 ;
            RECT 110.985 5.875 111.145 6.68 ;
            RECT 111.495 6.42 111.655 7.12 ;
            RECT 112.005 5.875 112.165 6.68 ;
            RECT 112.515 6.42 112.675 7.12 ;
            RECT 100.785 5.875 112.165 6.085 ;
            RECT 100.275 6.91 112.675 7.12 ;
        LAYER Metal2 ;
            RECT 0.86 4.345 1.06 5.185 ;
            RECT 100.22 4.895 100.42 6.125 ;
            RECT 0.38 4.345 0.58 4.765 ;
            RECT 87.26 4.475 87.46 6.125 ;
            RECT 96.86 1.435 97.06 3.925 ;
            RECT 11.42 3.215 11.62 4.345 ;
            RECT 83.9 1.435 84.1 4.345 ;
            RECT 3.74 4.345 3.94 6.025 ;
            RECT 41.18 2.375 41.38 6.025 ;
            RECT 74.3 2.375 74.5 6.125 ;
            RECT 3.26 1.535 3.46 3.215 ;
            RECT 37.82 1.535 38.02 3.505 ;
            RECT 61.34 3.215 61.54 6.125 ;
            RECT 5.18 4.345 5.38 6.445 ;
            RECT 55.1 1.955 55.3 6.445 ;
            RECT 70.94 1.435 71.14 2.245 ;
            RECT 4.7 4.345 4.9 6.865 ;
            RECT 24.38 6.57 24.58 7.29 ;
            RECT 57.98 1.435 58.18 7.285 ;
            RECT 6.62 1.955 6.82 3.215 ;
            RECT 40.7 1.435 40.9 2.245 ;
            RECT 44.06 1.955 44.26 6.125 ;
            RECT 6.14 2.375 6.34 3.215 ;
            RECT 23.42 1.435 23.62 2.665 ;
            RECT 26.78 2.375 26.98 6.125 ;
            RECT 8.06 0.695 8.26 3.215 ;
            RECT 13.82 0.695 14.02 6.125 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 1.34 5.31 1.54 6.03 ;
            RECT 7.58 4.345 7.78 5.605 ;
            RECT 12.86 1.435 13.06 7.285 ;
            RECT 14.3 6.715 14.5 7.44 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.1 1.06 2.825 ;
            RECT 2.78 2.26 2.98 3.085 ;
            RECT 59.42 5.735 59.62 6.865 ;
            RECT 99.26 6.57 99.46 7.29 ;
            RECT 100.7 6.57 100.9 7.29 ;
            RECT 42.14 5.57 42.34 6.29 ;
            RECT 95.9 0.275 96.1 6.025 ;
            RECT 97.34 0.27 97.54 0.99 ;
            RECT 56.06 1.435 56.26 6.445 ;
            RECT 73.34 6.155 73.54 7.285 ;
            RECT 74.78 6.155 74.98 7.285 ;
            RECT 38.78 1.27 38.98 1.99 ;
            RECT 69.98 0.275 70.18 1.825 ;
            RECT 71.42 0.27 71.62 0.99 ;
            RECT 25.34 5.735 25.54 6.865 ;
            RECT 27.26 6.57 27.46 7.29 ;
            RECT 44.54 6.57 44.74 7.29 ;
            RECT 12.38 3.215 12.58 6.125 ;
            RECT 23.9 0.275 24.1 3.505 ;
            RECT 41.18 0.27 41.38 0.99 ;
            RECT 1.82 1.115 2.02 2.665 ;
            RECT 9.5 1.115 9.7 3.215 ;
            RECT 58.94 1.11 59.14 1.83 ;
            RECT 62.3 1.115 62.5 6.125 ;
            RECT 84.86 1.435 85.06 3.505 ;
            RECT 88.22 3.215 88.42 6.125 ;
            RECT 3.74 2.1 3.94 2.825 ;
            RECT 4.22 2.375 4.42 4.345 ;
            RECT 8.54 4.055 8.74 5.605 ;
            RECT 60.86 5.315 61.06 7.285 ;
            RECT 75.26 5.735 75.46 7.285 ;
            RECT 82.46 0.695 82.66 1.825 ;
            RECT 89.18 0.695 89.38 7.285 ;
            RECT 101.18 1.435 101.38 7.285 ;
        LAYER Metal3 ;
            RECT 0.815 4.94 100.465 5.14 ;
            RECT 0.335 4.52 87.505 4.72 ;
            RECT 2.255 3.68 97.105 3.88 ;
            RECT 1.775 3.26 11.665 3.46 ;
            RECT 11.375 4.1 84.145 4.3 ;
            RECT 41.135 2.42 74.545 2.62 ;
            RECT 3.695 5.78 41.425 5.98 ;
            RECT 3.215 1.58 38.065 1.78 ;
            RECT 37.775 3.26 61.585 3.46 ;
            RECT 55.055 2 71.185 2.2 ;
            RECT 5.135 6.2 55.345 6.4 ;
            RECT 4.655 6.62 24.625 6.82 ;
            RECT 24.335 7.04 58.225 7.24 ;
            RECT 6.575 2 44.305 2.2 ;
            RECT 6.095 2.42 27.025 2.62 ;
            RECT 8.015 0.74 14.065 0.94 ;
            RECT 1.295 5.36 7.825 5.56 ;
            RECT 0.815 5.78 1.585 5.98 ;
            RECT 12.815 7.04 14.545 7.24 ;
            RECT 0.815 2.42 3.025 2.62 ;
            RECT 59.375 6.62 100.945 6.82 ;
            RECT 95.855 0.74 97.585 0.94 ;
            RECT 42.095 5.78 96.145 5.98 ;
            RECT 56.015 6.2 75.025 6.4 ;
            RECT 69.935 0.74 71.665 0.94 ;
            RECT 38.735 1.58 70.225 1.78 ;
            RECT 25.295 6.62 44.785 6.82 ;
            RECT 23.855 0.74 41.425 0.94 ;
            RECT 12.335 3.26 24.145 3.46 ;
            RECT 1.775 1.16 62.545 1.36 ;
            RECT 62.255 3.26 88.465 3.46 ;
            RECT 82.415 0.74 89.425 0.94 ;
            RECT 3.695 2.42 4.465 2.62 ;
            RECT 4.175 4.1 9.265 4.3 ;
            RECT 8.495 5.36 61.105 5.56 ;
            RECT 60.815 7.04 101.425 7.24 ;
    END
END mcml_mux4_x2
END LIBRARY

