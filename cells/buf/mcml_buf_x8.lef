VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_buf_x8
    CLASS CORE  ;
    FOREIGN mcml_buf_x8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 90.72 BY 7.56 ;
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
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.82 3.215 2.02 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.3 3.215 2.5 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 90.72 0.22 ;
                RECT 0 7.34 90.72 7.78 ;
                RECT 0.09 1.865 90.63 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 90.42 0 90.63 2.075 ;
                RECT 0.09 5.485 90.63 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 90.42 5.59 90.63 7.665 ;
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
                RECT 0 3.56 90.72 4 ;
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
                RECT 0 0.32 90.72 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 90.72 3.04 ;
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
            RECT 1.425 5.875 16.885 6.085 ;
            RECT 0.915 6.91 17.395 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 2.545 4.38 2.705 5.26 ;
            RECT 3.665 4.38 3.825 5.26 ;
            RECT 4.785 4.38 4.945 5.26 ;
            RECT 1.425 5.05 4.945 5.26 ;
            RECT 18.095 5.875 18.525 6.085 ;
            RECT 18.195 6.445 18.355 7.12 ;
            RECT 18.705 5.875 18.865 6.705 ;
            RECT 19.215 6.445 19.375 7.12 ;
            RECT 19.725 5.875 19.885 6.705 ;
            RECT 20.235 6.445 20.395 7.12 ;
            RECT 20.745 5.875 20.905 6.705 ;
            RECT 21.255 6.445 21.415 7.12 ;
            RECT 21.765 5.875 21.925 6.705 ;
            RECT 22.275 6.445 22.435 7.12 ;
            RECT 22.785 5.875 22.945 6.705 ;
            RECT 23.295 6.445 23.455 7.12 ;
            RECT 23.805 5.875 23.965 6.705 ;
            RECT 24.315 6.445 24.475 7.12 ;
            RECT 24.825 5.875 24.985 6.705 ;
            RECT 25.335 6.445 25.495 7.12 ;
            RECT 25.845 5.875 26.005 6.705 ;
            RECT 26.355 6.445 26.515 7.12 ;
            RECT 26.865 5.875 27.025 6.705 ;
            RECT 27.375 6.445 27.535 7.12 ;
            RECT 27.885 5.875 28.045 6.705 ;
            RECT 28.395 6.445 28.555 7.12 ;
            RECT 28.905 5.875 29.065 6.705 ;
            RECT 29.415 6.445 29.575 7.12 ;
            RECT 29.925 5.875 30.085 6.705 ;
            RECT 30.435 6.445 30.595 7.12 ;
            RECT 30.945 5.875 31.105 6.705 ;
            RECT 31.455 6.445 31.615 7.12 ;
            RECT 31.965 5.875 32.125 6.705 ;
            RECT 32.475 6.445 32.635 7.12 ;
            RECT 32.985 5.875 33.145 6.705 ;
            RECT 33.495 6.445 33.655 7.12 ;
            RECT 34.005 5.875 34.165 6.705 ;
            RECT 34.515 6.445 34.675 7.12 ;
            RECT 18.705 5.875 34.165 6.085 ;
            RECT 18.195 6.91 34.675 7.12 ;
            RECT 6.095 5.05 6.525 5.26 ;
            RECT 6.705 4.38 6.865 5.26 ;
            RECT 7.825 4.38 7.985 5.26 ;
            RECT 8.945 4.38 9.105 5.26 ;
            RECT 10.065 4.38 10.225 5.26 ;
            RECT 6.705 5.05 10.225 5.26 ;
        LAYER Metal2 ;
            RECT 0.86 1.955 1.06 3.215 ;
            RECT 18.14 5.735 18.34 6.865 ;
            RECT 20.06 1.955 20.26 6.865 ;
            RECT 0.38 4.345 0.58 6.025 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 16.7 1.435 16.9 7.285 ;
            RECT 18.62 6.715 18.82 7.44 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 4.58 1.06 5.3 ;
            RECT 1.34 2.795 1.54 5.185 ;
            RECT 6.14 2.795 6.34 5.3 ;
            RECT 2.3 4.345 2.5 6.125 ;
            RECT 7.1 3.215 7.3 5.3 ;
            RECT 19.1 4.475 19.3 6.125 ;
        LAYER Metal3 ;
            RECT 0.815 2 20.305 2.2 ;
            RECT 18.095 6.62 20.305 6.82 ;
            RECT 0.335 5.78 1.105 5.98 ;
            RECT 16.655 7.04 18.865 7.24 ;
            RECT 0.815 4.94 1.585 5.14 ;
            RECT 1.775 3.26 7.345 3.46 ;
            RECT 7.055 4.52 19.345 4.72 ;
    END
END mcml_buf_x8
END LIBRARY

