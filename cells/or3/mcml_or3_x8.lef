VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_or3_x8
    CLASS CORE  ;
    FOREIGN mcml_or3_x8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 132.48 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 76.22 3.215 76.42 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 76.7 3.215 76.9 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 77.66 3.215 77.86 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 78.14 3.215 78.34 4.345 ;
        END
    END B_N
    PIN C_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 79.1 3.215 79.3 4.345 ;
        END
    END C_P
    PIN C_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 79.58 3.215 79.78 4.345 ;
        END
    END C_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 80.54 3.215 80.74 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 81.02 3.215 81.22 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 132.48 0.22 ;
                RECT 0 7.34 132.48 7.78 ;
                RECT 0.09 1.865 132.39 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 132.18 0 132.39 2.075 ;
                RECT 0.09 5.485 132.39 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 132.18 5.59 132.39 7.665 ;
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
                RECT 0 3.56 132.48 4 ;
                RECT 34.415 5.875 34.845 6.085 ;
                RECT 0.775 3.78 0.935 4.59 ;
                RECT 3.035 3.78 3.195 4.59 ;
                RECT 5.295 3.78 5.455 4.59 ;
                RECT 7.555 3.78 7.715 4.59 ;
                RECT 9.815 3.78 9.975 4.59 ;
                RECT 12.075 3.78 12.235 4.59 ;
                RECT 14.335 3.78 14.495 4.59 ;
                RECT 16.595 3.78 16.755 4.59 ;
                RECT 18.855 3.78 19.015 4.59 ;
                RECT 19.495 3.78 19.655 4.59 ;
                RECT 21.755 3.78 21.915 4.59 ;
                RECT 24.015 3.78 24.175 4.59 ;
                RECT 26.275 3.78 26.435 4.59 ;
                RECT 28.535 3.78 28.695 4.59 ;
                RECT 30.795 3.78 30.955 4.59 ;
                RECT 33.055 3.78 33.215 4.59 ;
                RECT 35.315 3.78 35.475 4.59 ;
                RECT 37.575 3.78 37.735 4.59 ;
                RECT 65.135 1.475 65.565 1.685 ;
                RECT 98.735 1.475 99.165 1.685 ;
            LAYER Metal2 ;
                RECT 34.46 2.375 34.66 6.125 ;
                RECT 65.18 1.435 65.38 2.665 ;
                RECT 98.78 1.435 98.98 2.665 ;
            LAYER Metal3 ;
                RECT 34.415 2.42 99.025 2.62 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 132.48 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 132.48 3.04 ;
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
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 33.795 5.875 34.225 6.085 ;
            RECT 0.915 6.37 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.63 ;
            RECT 1.935 6.37 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.63 ;
            RECT 2.955 6.37 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.63 ;
            RECT 3.975 6.37 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.63 ;
            RECT 4.995 6.37 5.155 7.12 ;
            RECT 5.505 5.875 5.665 6.63 ;
            RECT 6.015 6.37 6.175 7.12 ;
            RECT 6.525 5.875 6.685 6.63 ;
            RECT 7.035 6.37 7.195 7.12 ;
            RECT 7.545 5.875 7.705 6.63 ;
            RECT 8.055 6.37 8.215 7.12 ;
            RECT 8.565 5.875 8.725 6.63 ;
            RECT 9.075 6.37 9.235 7.12 ;
            RECT 9.585 5.875 9.745 6.63 ;
            RECT 10.095 6.37 10.255 7.12 ;
            RECT 10.605 5.875 10.765 6.63 ;
            RECT 11.115 6.37 11.275 7.12 ;
            RECT 11.625 5.875 11.785 6.63 ;
            RECT 12.135 6.37 12.295 7.12 ;
            RECT 12.645 5.875 12.805 6.63 ;
            RECT 13.155 6.37 13.315 7.12 ;
            RECT 13.665 5.875 13.825 6.63 ;
            RECT 14.175 6.37 14.335 7.12 ;
            RECT 14.685 5.875 14.845 6.63 ;
            RECT 15.195 6.37 15.355 7.12 ;
            RECT 15.705 5.875 15.865 6.63 ;
            RECT 16.215 6.37 16.375 7.12 ;
            RECT 16.725 5.875 16.885 6.63 ;
            RECT 17.235 6.37 17.395 7.12 ;
            RECT 17.745 5.875 17.905 6.63 ;
            RECT 18.255 6.37 18.415 7.12 ;
            RECT 18.765 5.875 18.925 6.63 ;
            RECT 19.275 6.37 19.435 7.12 ;
            RECT 19.785 5.875 19.945 6.63 ;
            RECT 20.295 6.37 20.455 7.12 ;
            RECT 20.805 5.875 20.965 6.63 ;
            RECT 21.315 6.37 21.475 7.12 ;
            RECT 21.825 5.875 21.985 6.63 ;
            RECT 22.335 6.37 22.495 7.12 ;
            RECT 22.845 5.875 23.005 6.63 ;
            RECT 23.355 6.37 23.515 7.12 ;
            RECT 23.865 5.875 24.025 6.63 ;
            RECT 24.375 6.37 24.535 7.12 ;
            RECT 24.885 5.875 25.045 6.63 ;
            RECT 25.395 6.37 25.555 7.12 ;
            RECT 25.905 5.875 26.065 6.63 ;
            RECT 26.415 6.37 26.575 7.12 ;
            RECT 26.925 5.875 27.085 6.63 ;
            RECT 27.435 6.37 27.595 7.12 ;
            RECT 27.945 5.875 28.105 6.63 ;
            RECT 28.455 6.37 28.615 7.12 ;
            RECT 28.965 5.875 29.125 6.63 ;
            RECT 29.475 6.37 29.635 7.12 ;
            RECT 29.985 5.875 30.145 6.63 ;
            RECT 30.495 6.37 30.655 7.12 ;
            RECT 31.005 5.875 31.165 6.63 ;
            RECT 31.515 6.37 31.675 7.12 ;
            RECT 32.025 5.875 32.185 6.63 ;
            RECT 32.535 6.37 32.695 7.12 ;
            RECT 33.045 5.875 33.205 6.63 ;
            RECT 33.555 6.37 33.715 7.12 ;
            RECT 1.425 5.875 16.885 6.085 ;
            RECT 17.745 5.875 33.205 6.085 ;
            RECT 0.915 6.91 33.715 7.12 ;
            RECT 15.215 1.475 15.645 1.685 ;
            RECT 64.515 1.475 64.945 1.685 ;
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
            RECT 48.465 0.93 48.625 1.685 ;
            RECT 48.975 0.44 49.135 1.19 ;
            RECT 49.485 0.93 49.645 1.685 ;
            RECT 49.995 0.44 50.155 1.19 ;
            RECT 50.505 0.93 50.665 1.685 ;
            RECT 51.015 0.44 51.175 1.19 ;
            RECT 51.525 0.93 51.685 1.685 ;
            RECT 52.035 0.44 52.195 1.19 ;
            RECT 52.545 0.93 52.705 1.685 ;
            RECT 53.055 0.44 53.215 1.19 ;
            RECT 53.565 0.93 53.725 1.685 ;
            RECT 54.075 0.44 54.235 1.19 ;
            RECT 54.585 0.93 54.745 1.685 ;
            RECT 55.095 0.44 55.255 1.19 ;
            RECT 55.605 0.93 55.765 1.685 ;
            RECT 56.115 0.44 56.275 1.19 ;
            RECT 56.625 0.93 56.785 1.685 ;
            RECT 57.135 0.44 57.295 1.19 ;
            RECT 57.645 0.93 57.805 1.685 ;
            RECT 58.155 0.44 58.315 1.19 ;
            RECT 58.665 0.93 58.825 1.685 ;
            RECT 59.175 0.44 59.335 1.19 ;
            RECT 59.685 0.93 59.845 1.685 ;
            RECT 60.195 0.44 60.355 1.19 ;
            RECT 60.705 0.93 60.865 1.685 ;
            RECT 61.215 0.44 61.375 1.19 ;
            RECT 61.725 0.93 61.885 1.685 ;
            RECT 62.235 0.44 62.395 1.19 ;
            RECT 62.745 0.93 62.905 1.685 ;
            RECT 63.255 0.44 63.415 1.19 ;
            RECT 63.765 0.93 63.925 1.685 ;
            RECT 64.275 0.44 64.435 1.19 ;
            RECT 15.825 1.475 39.445 1.685 ;
            RECT 40.305 1.475 63.925 1.685 ;
            RECT 15.315 0.44 64.435 0.65 ;
            RECT 34.515 6.37 34.675 7.12 ;
            RECT 35.025 5.875 35.185 6.63 ;
            RECT 35.535 6.37 35.695 7.12 ;
            RECT 36.045 5.875 36.205 6.63 ;
            RECT 36.555 6.37 36.715 7.12 ;
            RECT 37.065 5.875 37.225 6.63 ;
            RECT 37.575 6.37 37.735 7.12 ;
            RECT 38.085 5.875 38.245 6.63 ;
            RECT 38.595 6.37 38.755 7.12 ;
            RECT 39.105 5.875 39.265 6.63 ;
            RECT 39.615 6.37 39.775 7.12 ;
            RECT 40.125 5.875 40.285 6.63 ;
            RECT 40.635 6.37 40.795 7.12 ;
            RECT 41.145 5.875 41.305 6.63 ;
            RECT 41.655 6.37 41.815 7.12 ;
            RECT 42.165 5.875 42.325 6.63 ;
            RECT 42.675 6.37 42.835 7.12 ;
            RECT 43.185 5.875 43.345 6.63 ;
            RECT 43.695 6.37 43.855 7.12 ;
            RECT 44.205 5.875 44.365 6.63 ;
            RECT 44.715 6.37 44.875 7.12 ;
            RECT 45.225 5.875 45.385 6.63 ;
            RECT 45.735 6.37 45.895 7.12 ;
            RECT 46.245 5.875 46.405 6.63 ;
            RECT 46.755 6.37 46.915 7.12 ;
            RECT 47.265 5.875 47.425 6.63 ;
            RECT 47.775 6.37 47.935 7.12 ;
            RECT 48.285 5.875 48.445 6.63 ;
            RECT 48.795 6.37 48.955 7.12 ;
            RECT 49.305 5.875 49.465 6.63 ;
            RECT 49.815 6.37 49.975 7.12 ;
            RECT 50.325 5.875 50.485 6.63 ;
            RECT 50.835 6.37 50.995 7.12 ;
            RECT 51.345 5.875 51.505 6.63 ;
            RECT 51.855 6.37 52.015 7.12 ;
            RECT 52.365 5.875 52.525 6.63 ;
            RECT 52.875 6.37 53.035 7.12 ;
            RECT 53.385 5.875 53.545 6.63 ;
            RECT 53.895 6.37 54.055 7.12 ;
            RECT 54.405 5.875 54.565 6.63 ;
            RECT 54.915 6.37 55.075 7.12 ;
            RECT 55.425 5.875 55.585 6.63 ;
            RECT 55.935 6.37 56.095 7.12 ;
            RECT 56.445 5.875 56.605 6.63 ;
            RECT 56.955 6.37 57.115 7.12 ;
            RECT 57.465 5.875 57.625 6.63 ;
            RECT 57.975 6.37 58.135 7.12 ;
            RECT 58.485 5.875 58.645 6.63 ;
            RECT 58.995 6.37 59.155 7.12 ;
            RECT 35.025 5.875 58.645 6.085 ;
            RECT 34.515 6.91 59.155 7.12 ;
            RECT 59.855 5.875 60.285 6.085 ;
            RECT 59.955 6.37 60.115 7.12 ;
            RECT 60.465 5.875 60.625 6.63 ;
            RECT 60.975 6.37 61.135 7.12 ;
            RECT 61.485 5.875 61.645 6.63 ;
            RECT 61.995 6.37 62.155 7.12 ;
            RECT 62.505 5.875 62.665 6.63 ;
            RECT 63.015 6.37 63.175 7.12 ;
            RECT 63.525 5.875 63.685 6.63 ;
            RECT 64.035 6.37 64.195 7.12 ;
            RECT 64.545 5.875 64.705 6.63 ;
            RECT 65.055 6.37 65.215 7.12 ;
            RECT 65.565 5.875 65.725 6.63 ;
            RECT 66.075 6.37 66.235 7.12 ;
            RECT 66.585 5.875 66.745 6.63 ;
            RECT 67.095 6.37 67.255 7.12 ;
            RECT 67.605 5.875 67.765 6.63 ;
            RECT 68.115 6.37 68.275 7.12 ;
            RECT 68.625 5.875 68.785 6.63 ;
            RECT 69.135 6.37 69.295 7.12 ;
            RECT 69.645 5.875 69.805 6.63 ;
            RECT 70.155 6.37 70.315 7.12 ;
            RECT 70.665 5.875 70.825 6.63 ;
            RECT 71.175 6.37 71.335 7.12 ;
            RECT 71.685 5.875 71.845 6.63 ;
            RECT 72.195 6.37 72.355 7.12 ;
            RECT 72.705 5.875 72.865 6.63 ;
            RECT 73.215 6.37 73.375 7.12 ;
            RECT 73.725 5.875 73.885 6.63 ;
            RECT 74.235 6.37 74.395 7.12 ;
            RECT 74.745 5.875 74.905 6.63 ;
            RECT 75.255 6.37 75.415 7.12 ;
            RECT 75.765 5.875 75.925 6.63 ;
            RECT 76.275 6.37 76.435 7.12 ;
            RECT 76.785 5.875 76.945 6.63 ;
            RECT 77.295 6.37 77.455 7.12 ;
            RECT 77.805 5.875 77.965 6.63 ;
            RECT 78.315 6.37 78.475 7.12 ;
            RECT 78.825 5.875 78.985 6.63 ;
            RECT 79.335 6.37 79.495 7.12 ;
            RECT 79.845 5.875 80.005 6.63 ;
            RECT 80.355 6.37 80.515 7.12 ;
            RECT 80.865 5.875 81.025 6.63 ;
            RECT 81.375 6.37 81.535 7.12 ;
            RECT 81.885 5.875 82.045 6.63 ;
            RECT 82.395 6.37 82.555 7.12 ;
            RECT 82.905 5.875 83.065 6.63 ;
            RECT 83.415 6.37 83.575 7.12 ;
            RECT 83.925 5.875 84.085 6.63 ;
            RECT 84.435 6.37 84.595 7.12 ;
            RECT 84.945 5.875 85.105 6.63 ;
            RECT 85.455 6.37 85.615 7.12 ;
            RECT 85.965 5.875 86.125 6.63 ;
            RECT 86.475 6.37 86.635 7.12 ;
            RECT 86.985 5.875 87.145 6.63 ;
            RECT 87.495 6.37 87.655 7.12 ;
            RECT 88.005 5.875 88.165 6.63 ;
            RECT 88.515 6.37 88.675 7.12 ;
            RECT 89.025 5.875 89.185 6.63 ;
            RECT 89.535 6.37 89.695 7.12 ;
            RECT 90.045 5.875 90.205 6.63 ;
            RECT 90.555 6.37 90.715 7.12 ;
            RECT 91.065 5.875 91.225 6.63 ;
            RECT 91.575 6.37 91.735 7.12 ;
            RECT 92.085 5.875 92.245 6.63 ;
            RECT 92.595 6.37 92.755 7.12 ;
            RECT 60.465 5.875 92.245 6.085 ;
            RECT 59.955 6.91 92.755 7.12 ;
            RECT 1.295 5.05 1.725 5.26 ;
            RECT 1.905 4.33 2.065 5.26 ;
            RECT 4.165 4.33 4.325 5.26 ;
            RECT 6.425 4.33 6.585 5.26 ;
            RECT 8.685 4.33 8.845 5.26 ;
            RECT 10.945 4.33 11.105 5.26 ;
            RECT 13.205 4.33 13.365 5.26 ;
            RECT 15.465 4.33 15.625 5.26 ;
            RECT 17.725 4.33 17.885 5.26 ;
            RECT 1.905 5.05 17.885 5.26 ;
            RECT 93.455 5.875 93.885 6.085 ;
            RECT 93.555 6.37 93.715 7.12 ;
            RECT 94.065 5.875 94.225 6.63 ;
            RECT 94.575 6.37 94.735 7.12 ;
            RECT 95.085 5.875 95.245 6.63 ;
            RECT 95.595 6.37 95.755 7.12 ;
            RECT 96.105 5.875 96.265 6.63 ;
            RECT 96.615 6.37 96.775 7.12 ;
            RECT 97.125 5.875 97.285 6.63 ;
            RECT 97.635 6.37 97.795 7.12 ;
            RECT 98.145 5.875 98.305 6.63 ;
            RECT 98.655 6.37 98.815 7.12 ;
            RECT 99.165 5.875 99.325 6.63 ;
            RECT 99.675 6.37 99.835 7.12 ;
            RECT 100.185 5.875 100.345 6.63 ;
            RECT 100.695 6.37 100.855 7.12 ;
            RECT 101.205 5.875 101.365 6.63 ;
            RECT 101.715 6.37 101.875 7.12 ;
            RECT 102.225 5.875 102.385 6.63 ;
            RECT 102.735 6.37 102.895 7.12 ;
            RECT 103.245 5.875 103.405 6.63 ;
            RECT 103.755 6.37 103.915 7.12 ;
            RECT 104.265 5.875 104.425 6.63 ;
            RECT 104.775 6.37 104.935 7.12 ;
            RECT 105.285 5.875 105.445 6.63 ;
            RECT 105.795 6.37 105.955 7.12 ;
            RECT 106.305 5.875 106.465 6.63 ;
            RECT 106.815 6.37 106.975 7.12 ;
            RECT 107.325 5.875 107.485 6.63 ;
            RECT 107.835 6.37 107.995 7.12 ;
            RECT 108.345 5.875 108.505 6.63 ;
            RECT 108.855 6.37 109.015 7.12 ;
            RECT 109.365 5.875 109.525 6.63 ;
            RECT 109.875 6.37 110.035 7.12 ;
            RECT 110.385 5.875 110.545 6.63 ;
            RECT 110.895 6.37 111.055 7.12 ;
            RECT 111.405 5.875 111.565 6.63 ;
            RECT 111.915 6.37 112.075 7.12 ;
            RECT 112.425 5.875 112.585 6.63 ;
            RECT 112.935 6.37 113.095 7.12 ;
            RECT 113.445 5.875 113.605 6.63 ;
            RECT 113.955 6.37 114.115 7.12 ;
            RECT 114.465 5.875 114.625 6.63 ;
            RECT 114.975 6.37 115.135 7.12 ;
            RECT 115.485 5.875 115.645 6.63 ;
            RECT 115.995 6.37 116.155 7.12 ;
            RECT 116.505 5.875 116.665 6.63 ;
            RECT 117.015 6.37 117.175 7.12 ;
            RECT 117.525 5.875 117.685 6.63 ;
            RECT 118.035 6.37 118.195 7.12 ;
            RECT 118.545 5.875 118.705 6.63 ;
            RECT 119.055 6.37 119.215 7.12 ;
            RECT 119.565 5.875 119.725 6.63 ;
            RECT 120.075 6.37 120.235 7.12 ;
            RECT 120.585 5.875 120.745 6.63 ;
            RECT 121.095 6.37 121.255 7.12 ;
            RECT 121.605 5.875 121.765 6.63 ;
            RECT 122.115 6.37 122.275 7.12 ;
            RECT 122.625 5.875 122.785 6.63 ;
            RECT 123.135 6.37 123.295 7.12 ;
            RECT 123.645 5.875 123.805 6.63 ;
            RECT 124.155 6.37 124.315 7.12 ;
            RECT 124.665 5.875 124.825 6.63 ;
            RECT 125.175 6.37 125.335 7.12 ;
            RECT 125.685 5.875 125.845 6.63 ;
            RECT 126.195 6.37 126.355 7.12 ;
            RECT 94.065 5.875 125.845 6.085 ;
            RECT 93.555 6.91 126.355 7.12 ;
            RECT 20.015 5.05 20.445 5.26 ;
            RECT 20.625 4.33 20.785 5.26 ;
            RECT 22.885 4.33 23.045 5.26 ;
            RECT 25.145 4.33 25.305 5.26 ;
            RECT 27.405 4.33 27.565 5.26 ;
            RECT 29.665 4.33 29.825 5.26 ;
            RECT 31.925 4.33 32.085 5.26 ;
            RECT 34.185 4.33 34.345 5.26 ;
            RECT 36.445 4.33 36.605 5.26 ;
            RECT 20.625 5.05 36.605 5.26 ;
            RECT 65.235 0.44 65.395 1.19 ;
            RECT 65.745 0.93 65.905 1.685 ;
            RECT 66.255 0.44 66.415 1.19 ;
            RECT 66.765 0.93 66.925 1.685 ;
            RECT 67.275 0.44 67.435 1.19 ;
            RECT 67.785 0.93 67.945 1.685 ;
            RECT 68.295 0.44 68.455 1.19 ;
            RECT 68.805 0.93 68.965 1.685 ;
            RECT 69.315 0.44 69.475 1.19 ;
            RECT 69.825 0.93 69.985 1.685 ;
            RECT 70.335 0.44 70.495 1.19 ;
            RECT 70.845 0.93 71.005 1.685 ;
            RECT 71.355 0.44 71.515 1.19 ;
            RECT 71.865 0.93 72.025 1.685 ;
            RECT 72.375 0.44 72.535 1.19 ;
            RECT 72.885 0.93 73.045 1.685 ;
            RECT 73.395 0.44 73.555 1.19 ;
            RECT 73.905 0.93 74.065 1.685 ;
            RECT 74.415 0.44 74.575 1.19 ;
            RECT 74.925 0.93 75.085 1.685 ;
            RECT 75.435 0.44 75.595 1.19 ;
            RECT 75.945 0.93 76.105 1.685 ;
            RECT 76.455 0.44 76.615 1.19 ;
            RECT 76.965 0.93 77.125 1.685 ;
            RECT 77.475 0.44 77.635 1.19 ;
            RECT 77.985 0.93 78.145 1.685 ;
            RECT 78.495 0.44 78.655 1.19 ;
            RECT 79.005 0.93 79.165 1.685 ;
            RECT 79.515 0.44 79.675 1.19 ;
            RECT 80.025 0.93 80.185 1.685 ;
            RECT 80.535 0.44 80.695 1.19 ;
            RECT 81.045 0.93 81.205 1.685 ;
            RECT 81.555 0.44 81.715 1.19 ;
            RECT 82.065 0.93 82.225 1.685 ;
            RECT 82.575 0.44 82.735 1.19 ;
            RECT 83.085 0.93 83.245 1.685 ;
            RECT 83.595 0.44 83.755 1.19 ;
            RECT 84.105 0.93 84.265 1.685 ;
            RECT 84.615 0.44 84.775 1.19 ;
            RECT 85.125 0.93 85.285 1.685 ;
            RECT 85.635 0.44 85.795 1.19 ;
            RECT 86.145 0.93 86.305 1.685 ;
            RECT 86.655 0.44 86.815 1.19 ;
            RECT 87.165 0.93 87.325 1.685 ;
            RECT 87.675 0.44 87.835 1.19 ;
            RECT 88.185 0.93 88.345 1.685 ;
            RECT 88.695 0.44 88.855 1.19 ;
            RECT 89.205 0.93 89.365 1.685 ;
            RECT 89.715 0.44 89.875 1.19 ;
            RECT 90.225 0.93 90.385 1.685 ;
            RECT 90.735 0.44 90.895 1.19 ;
            RECT 91.245 0.93 91.405 1.685 ;
            RECT 91.755 0.44 91.915 1.19 ;
            RECT 92.265 0.93 92.425 1.685 ;
            RECT 92.775 0.44 92.935 1.19 ;
            RECT 93.285 0.93 93.445 1.685 ;
            RECT 93.795 0.44 93.955 1.19 ;
            RECT 94.305 0.93 94.465 1.685 ;
            RECT 94.815 0.44 94.975 1.19 ;
            RECT 95.325 0.93 95.485 1.685 ;
            RECT 95.835 0.44 95.995 1.19 ;
            RECT 96.345 0.93 96.505 1.685 ;
            RECT 96.855 0.44 97.015 1.19 ;
            RECT 97.365 0.93 97.525 1.685 ;
            RECT 97.875 0.44 98.035 1.19 ;
            RECT 65.745 1.475 97.525 1.685 ;
            RECT 65.235 0.44 98.035 0.65 ;
            RECT 98.835 0.44 98.995 1.19 ;
            RECT 99.345 0.93 99.505 1.685 ;
            RECT 99.855 0.44 100.015 1.19 ;
            RECT 100.365 0.93 100.525 1.685 ;
            RECT 100.875 0.44 101.035 1.19 ;
            RECT 101.385 0.93 101.545 1.685 ;
            RECT 101.895 0.44 102.055 1.19 ;
            RECT 102.405 0.93 102.565 1.685 ;
            RECT 102.915 0.44 103.075 1.19 ;
            RECT 103.425 0.93 103.585 1.685 ;
            RECT 103.935 0.44 104.095 1.19 ;
            RECT 104.445 0.93 104.605 1.685 ;
            RECT 104.955 0.44 105.115 1.19 ;
            RECT 105.465 0.93 105.625 1.685 ;
            RECT 105.975 0.44 106.135 1.19 ;
            RECT 106.485 0.93 106.645 1.685 ;
            RECT 106.995 0.44 107.155 1.19 ;
            RECT 107.505 0.93 107.665 1.685 ;
            RECT 108.015 0.44 108.175 1.19 ;
            RECT 108.525 0.93 108.685 1.685 ;
            RECT 109.035 0.44 109.195 1.19 ;
            RECT 109.545 0.93 109.705 1.685 ;
            RECT 110.055 0.44 110.215 1.19 ;
            RECT 110.565 0.93 110.725 1.685 ;
            RECT 111.075 0.44 111.235 1.19 ;
            RECT 111.585 0.93 111.745 1.685 ;
            RECT 112.095 0.44 112.255 1.19 ;
            RECT 112.605 0.93 112.765 1.685 ;
            RECT 113.115 0.44 113.275 1.19 ;
            RECT 113.625 0.93 113.785 1.685 ;
            RECT 114.135 0.44 114.295 1.19 ;
            RECT 114.645 0.93 114.805 1.685 ;
            RECT 115.155 0.44 115.315 1.19 ;
            RECT 115.665 0.93 115.825 1.685 ;
            RECT 116.175 0.44 116.335 1.19 ;
            RECT 116.685 0.93 116.845 1.685 ;
            RECT 117.195 0.44 117.355 1.19 ;
            RECT 117.705 0.93 117.865 1.685 ;
            RECT 118.215 0.44 118.375 1.19 ;
            RECT 118.725 0.93 118.885 1.685 ;
            RECT 119.235 0.44 119.395 1.19 ;
            RECT 119.745 0.93 119.905 1.685 ;
            RECT 120.255 0.44 120.415 1.19 ;
            RECT 120.765 0.93 120.925 1.685 ;
            RECT 121.275 0.44 121.435 1.19 ;
            RECT 121.785 0.93 121.945 1.685 ;
            RECT 122.295 0.44 122.455 1.19 ;
            RECT 122.805 0.93 122.965 1.685 ;
            RECT 123.315 0.44 123.475 1.19 ;
            RECT 123.825 0.93 123.985 1.685 ;
            RECT 124.335 0.44 124.495 1.19 ;
            RECT 124.845 0.93 125.005 1.685 ;
            RECT 125.355 0.44 125.515 1.19 ;
            RECT 125.865 0.93 126.025 1.685 ;
            RECT 126.375 0.44 126.535 1.19 ;
            RECT 126.885 0.93 127.045 1.685 ;
            RECT 127.395 0.44 127.555 1.19 ;
            RECT 127.905 0.93 128.065 1.685 ;
            RECT 128.415 0.44 128.575 1.19 ;
            RECT 128.925 0.93 129.085 1.685 ;
            RECT 129.435 0.44 129.595 1.19 ;
            RECT 129.945 0.93 130.105 1.685 ;
            RECT 130.455 0.44 130.615 1.19 ;
            RECT 130.965 0.93 131.125 1.685 ;
            RECT 131.475 0.44 131.635 1.19 ;
            RECT 99.345 1.475 131.125 1.685 ;
            RECT 98.835 0.44 131.635 0.65 ;
        LAYER Metal2 ;
            RECT 93.5 3.215 93.7 6.125 ;
            RECT 59.9 5.57 60.1 6.29 ;
            RECT 76.22 4.345 76.42 6.025 ;
            RECT 64.7 1.27 64.9 1.99 ;
            RECT 78.14 1.535 78.34 3.215 ;
            RECT 15.26 1.435 15.46 4.765 ;
            RECT 77.66 4.345 77.86 4.765 ;
            RECT 33.98 5.315 34.18 6.125 ;
            RECT 79.58 4.345 79.78 5.605 ;
            RECT 0.86 5.315 1.06 6.125 ;
            RECT 13.82 1.115 14.02 5.605 ;
            RECT 79.1 1.115 79.3 3.215 ;
            RECT 1.82 1.435 2.02 7.285 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.795 1.54 5.3 ;
            RECT 20.06 2.795 20.26 5.3 ;
            RECT 57.98 0.695 58.18 6.125 ;
            RECT 65.66 0.27 65.86 0.99 ;
            RECT 18.14 0.275 18.34 6.125 ;
            RECT 60.38 1.435 60.58 7.285 ;
            RECT 93.98 6.57 94.18 7.29 ;
            RECT 16.22 5.735 16.42 7.285 ;
            RECT 34.94 6.715 35.14 7.44 ;
            RECT 38.78 1.435 38.98 3.505 ;
            RECT 75.74 0.695 75.94 3.505 ;
            RECT 99.26 0.27 99.46 0.99 ;
            RECT 17.18 1.955 17.38 5.3 ;
            RECT 81.02 1.435 81.22 3.215 ;
            RECT 91.58 5.735 91.78 7.285 ;
            RECT 95.42 1.535 95.62 7.285 ;
            RECT 99.74 1.27 99.94 1.99 ;
            RECT 35.9 4.055 36.1 5.3 ;
            RECT 94.46 4.055 94.66 6.125 ;
        LAYER Metal3 ;
            RECT 76.655 3.26 93.745 3.46 ;
            RECT 59.855 5.78 76.465 5.98 ;
            RECT 64.655 1.58 78.385 1.78 ;
            RECT 15.215 4.52 77.905 4.72 ;
            RECT 33.935 5.36 79.825 5.56 ;
            RECT 13.775 1.16 79.345 1.36 ;
            RECT 0.815 5.36 14.065 5.56 ;
            RECT 57.935 0.74 65.905 0.94 ;
            RECT 60.335 6.62 94.225 6.82 ;
            RECT 16.175 7.04 35.185 7.24 ;
            RECT 75.695 0.74 99.505 0.94 ;
            RECT 38.735 3.26 75.985 3.46 ;
            RECT 80.975 1.58 99.985 1.78 ;
            RECT 17.135 2 81.265 2.2 ;
            RECT 91.535 7.04 95.665 7.24 ;
            RECT 35.855 4.1 94.705 4.3 ;
    END
END mcml_or3_x8
END LIBRARY

