VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_mux4_x1
    CLASS CORE  ;
    FOREIGN mcml_mux4_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 92.16 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 80.54 3.215 80.74 4.345 ;
        END
    END D0_P
    PIN D0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 81.02 3.215 81.22 4.345 ;
        END
    END D0_N
    PIN D1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 81.98 3.215 82.18 4.345 ;
        END
    END D1_P
    PIN D1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 82.46 3.215 82.66 4.345 ;
        END
    END D1_N
    PIN D2_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 83.42 3.215 83.62 4.345 ;
        END
    END D2_P
    PIN D2_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 83.9 3.215 84.1 4.345 ;
        END
    END D2_N
    PIN D3_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 84.86 3.215 85.06 4.345 ;
        END
    END D3_P
    PIN D3_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 85.34 3.215 85.54 4.345 ;
        END
    END D3_N
    PIN S0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 86.3 3.215 86.5 4.345 ;
        END
    END S0_P
    PIN S0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 86.78 3.215 86.98 4.345 ;
        END
    END S0_N
    PIN S1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 87.74 3.215 87.94 4.345 ;
        END
    END S1_P
    PIN S1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 88.22 3.215 88.42 4.345 ;
        END
    END S1_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 89.18 3.215 89.38 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 89.66 3.215 89.86 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 92.16 0.22 ;
                RECT 0 7.34 92.16 7.78 ;
                RECT 0.09 1.865 92.07 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 91.86 0 92.07 2.075 ;
                RECT 0.09 5.485 92.07 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 91.86 5.59 92.07 7.665 ;
                RECT 0.525 0 0.685 0.86 ;
                RECT 3.285 0 3.445 0.86 ;
                RECT 6.045 0 6.205 0.86 ;
                RECT 8.805 0 8.965 0.86 ;
                RECT 11.565 0 11.725 0.86 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 92.16 4 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 2.305 3.78 2.465 4.64 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 92.16 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 92.16 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 1.295 1.475 1.725 1.685 ;
            RECT 1.905 0.6 2.065 1.685 ;
            RECT 4.665 0.6 4.825 1.685 ;
            RECT 7.425 0.6 7.585 1.685 ;
            RECT 10.185 0.6 10.345 1.685 ;
            RECT 1.905 1.475 10.345 1.685 ;
            RECT 12.335 1.475 12.765 1.685 ;
            RECT 12.435 0.44 12.595 1.12 ;
            RECT 12.945 0.86 13.105 1.685 ;
            RECT 13.455 0.44 13.615 1.12 ;
            RECT 13.965 0.86 14.125 1.685 ;
            RECT 14.475 0.44 14.635 1.12 ;
            RECT 14.985 0.86 15.145 1.685 ;
            RECT 15.495 0.44 15.655 1.12 ;
            RECT 16.005 0.86 16.165 1.685 ;
            RECT 16.515 0.44 16.675 1.12 ;
            RECT 17.025 0.86 17.185 1.685 ;
            RECT 17.535 0.44 17.695 1.12 ;
            RECT 18.045 0.86 18.205 1.685 ;
            RECT 18.555 0.44 18.715 1.12 ;
            RECT 12.945 1.475 18.205 1.685 ;
            RECT 12.435 0.44 18.715 0.65 ;
            RECT 19.055 1.475 19.485 1.685 ;
            RECT 19.155 0.44 19.315 1.12 ;
            RECT 19.665 0.86 19.825 1.685 ;
            RECT 20.175 0.44 20.335 1.12 ;
            RECT 20.685 0.86 20.845 1.685 ;
            RECT 21.195 0.44 21.355 1.12 ;
            RECT 21.705 0.86 21.865 1.685 ;
            RECT 22.215 0.44 22.375 1.12 ;
            RECT 22.725 0.86 22.885 1.685 ;
            RECT 23.235 0.44 23.395 1.12 ;
            RECT 23.745 0.86 23.905 1.685 ;
            RECT 24.255 0.44 24.415 1.12 ;
            RECT 24.765 0.86 24.925 1.685 ;
            RECT 25.275 0.44 25.435 1.12 ;
            RECT 19.665 1.475 24.925 1.685 ;
            RECT 19.155 0.44 25.435 0.65 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 0.915 6.385 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.645 ;
            RECT 1.935 6.385 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.645 ;
            RECT 2.955 6.385 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.645 ;
            RECT 3.975 6.385 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.645 ;
            RECT 4.995 6.385 5.155 7.12 ;
            RECT 5.505 5.875 5.665 6.645 ;
            RECT 6.015 6.385 6.175 7.12 ;
            RECT 6.525 5.875 6.685 6.645 ;
            RECT 7.035 6.385 7.195 7.12 ;
            RECT 7.545 5.875 7.705 6.645 ;
            RECT 8.055 6.385 8.215 7.12 ;
            RECT 8.565 5.875 8.725 6.645 ;
            RECT 9.075 6.385 9.235 7.12 ;
            RECT 1.425 5.875 8.725 6.085 ;
            RECT 0.915 6.91 9.235 7.12 ;
            RECT 9.935 5.875 10.365 6.085 ;
            RECT 10.035 6.385 10.195 7.12 ;
            RECT 10.545 5.875 10.705 6.645 ;
            RECT 11.055 6.385 11.215 7.12 ;
            RECT 11.565 5.875 11.725 6.645 ;
            RECT 12.075 6.385 12.235 7.12 ;
            RECT 12.585 5.875 12.745 6.645 ;
            RECT 13.095 6.385 13.255 7.12 ;
            RECT 13.605 5.875 13.765 6.645 ;
            RECT 14.115 6.385 14.275 7.12 ;
            RECT 14.625 5.875 14.785 6.645 ;
            RECT 15.135 6.385 15.295 7.12 ;
            RECT 15.645 5.875 15.805 6.645 ;
            RECT 16.155 6.385 16.315 7.12 ;
            RECT 16.665 5.875 16.825 6.645 ;
            RECT 17.175 6.385 17.335 7.12 ;
            RECT 17.685 5.875 17.845 6.645 ;
            RECT 18.195 6.385 18.355 7.12 ;
            RECT 10.545 5.875 17.845 6.085 ;
            RECT 10.035 6.91 18.355 7.12 ;
            RECT 19.055 5.875 19.485 6.085 ;
            RECT 19.155 6.385 19.315 7.12 ;
            RECT 19.665 5.875 19.825 6.645 ;
            RECT 20.175 6.385 20.335 7.12 ;
            RECT 20.685 5.875 20.845 6.645 ;
            RECT 21.195 6.385 21.355 7.12 ;
            RECT 21.705 5.875 21.865 6.645 ;
            RECT 22.215 6.385 22.375 7.12 ;
            RECT 22.725 5.875 22.885 6.645 ;
            RECT 23.235 6.385 23.395 7.12 ;
            RECT 23.745 5.875 23.905 6.645 ;
            RECT 24.255 6.385 24.415 7.12 ;
            RECT 24.765 5.875 24.925 6.645 ;
            RECT 25.275 6.385 25.435 7.12 ;
            RECT 25.785 5.875 25.945 6.645 ;
            RECT 26.295 6.385 26.455 7.12 ;
            RECT 26.805 5.875 26.965 6.645 ;
            RECT 27.315 6.385 27.475 7.12 ;
            RECT 19.665 5.875 26.965 6.085 ;
            RECT 19.155 6.91 27.475 7.12 ;
            RECT 28.175 5.875 28.605 6.085 ;
            RECT 28.275 6.385 28.435 7.12 ;
            RECT 28.785 5.875 28.945 6.645 ;
            RECT 29.295 6.385 29.455 7.12 ;
            RECT 29.805 5.875 29.965 6.645 ;
            RECT 30.315 6.385 30.475 7.12 ;
            RECT 30.825 5.875 30.985 6.645 ;
            RECT 31.335 6.385 31.495 7.12 ;
            RECT 31.845 5.875 32.005 6.645 ;
            RECT 32.355 6.385 32.515 7.12 ;
            RECT 32.865 5.875 33.025 6.645 ;
            RECT 33.375 6.385 33.535 7.12 ;
            RECT 33.885 5.875 34.045 6.645 ;
            RECT 34.395 6.385 34.555 7.12 ;
            RECT 34.905 5.875 35.065 6.645 ;
            RECT 35.415 6.385 35.575 7.12 ;
            RECT 35.925 5.875 36.085 6.645 ;
            RECT 36.435 6.385 36.595 7.12 ;
            RECT 28.785 5.875 36.085 6.085 ;
            RECT 28.275 6.91 36.595 7.12 ;
            RECT 37.295 5.875 37.725 6.085 ;
            RECT 37.395 6.42 37.555 7.12 ;
            RECT 37.905 5.875 38.065 6.68 ;
            RECT 38.415 6.42 38.575 7.12 ;
            RECT 38.925 5.875 39.085 6.68 ;
            RECT 39.435 6.42 39.595 7.12 ;
            RECT 39.945 5.875 40.105 6.68 ;
            RECT 40.455 6.42 40.615 7.12 ;
            RECT 40.965 5.875 41.125 6.68 ;
            RECT 41.475 6.42 41.635 7.12 ;
            RECT 41.985 5.875 42.145 6.68 ;
            RECT 42.495 6.42 42.655 7.12 ;
            RECT 43.005 5.875 43.165 6.68 ;
            RECT 43.515 6.42 43.675 7.12 ;
            RECT 37.905 5.875 43.165 6.085 ;
            RECT 37.395 6.91 43.675 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 44.015 5.875 44.445 6.085 ;
            RECT 44.115 6.42 44.275 7.12 ;
            RECT 44.625 5.875 44.785 6.68 ;
            RECT 45.135 6.42 45.295 7.12 ;
            RECT 45.645 5.875 45.805 6.68 ;
            RECT 46.155 6.42 46.315 7.12 ;
            RECT 46.665 5.875 46.825 6.68 ;
            RECT 47.175 6.42 47.335 7.12 ;
            RECT 47.685 5.875 47.845 6.68 ;
            RECT 48.195 6.42 48.355 7.12 ;
            RECT 48.705 5.875 48.865 6.68 ;
            RECT 49.215 6.42 49.375 7.12 ;
            RECT 49.725 5.875 49.885 6.68 ;
            RECT 50.235 6.42 50.395 7.12 ;
            RECT 44.625 5.875 49.885 6.085 ;
            RECT 44.115 6.91 50.395 7.12 ;
            RECT 2.255 5.05 2.685 5.26 ;
            RECT 2.865 4.38 3.025 5.26 ;
            RECT 2.865 5.05 3.505 5.26 ;
            RECT 50.735 5.875 51.165 6.085 ;
            RECT 50.835 6.42 50.995 7.12 ;
            RECT 51.345 5.875 51.505 6.68 ;
            RECT 51.855 6.42 52.015 7.12 ;
            RECT 52.365 5.875 52.525 6.68 ;
            RECT 52.875 6.42 53.035 7.12 ;
            RECT 53.385 5.875 53.545 6.68 ;
            RECT 53.895 6.42 54.055 7.12 ;
            RECT 54.405 5.875 54.565 6.68 ;
            RECT 54.915 6.42 55.075 7.12 ;
            RECT 55.425 5.875 55.585 6.68 ;
            RECT 55.935 6.42 56.095 7.12 ;
            RECT 56.445 5.875 56.605 6.68 ;
            RECT 56.955 6.42 57.115 7.12 ;
            RECT 51.345 5.875 56.605 6.085 ;
            RECT 50.835 6.91 57.115 7.12 ;
            RECT 57.455 5.875 57.885 6.085 ;
            RECT 57.555 6.42 57.715 7.12 ;
            RECT 58.065 5.875 58.225 6.68 ;
            RECT 58.575 6.42 58.735 7.12 ;
            RECT 59.085 5.875 59.245 6.68 ;
            RECT 59.595 6.42 59.755 7.12 ;
            RECT 60.105 5.875 60.265 6.68 ;
            RECT 60.615 6.42 60.775 7.12 ;
            RECT 61.125 5.875 61.285 6.68 ;
            RECT 61.635 6.42 61.795 7.12 ;
            RECT 62.145 5.875 62.305 6.68 ;
            RECT 62.655 6.42 62.815 7.12 ;
            RECT 63.165 5.875 63.325 6.68 ;
            RECT 63.675 6.42 63.835 7.12 ;
            RECT 58.065 5.875 63.325 6.085 ;
            RECT 57.555 6.91 63.835 7.12 ;
            RECT 64.175 5.875 64.605 6.085 ;
            RECT 64.275 6.42 64.435 7.12 ;
            RECT 64.785 5.875 64.945 6.68 ;
            RECT 65.295 6.42 65.455 7.12 ;
            RECT 65.805 5.875 65.965 6.68 ;
            RECT 66.315 6.42 66.475 7.12 ;
            RECT 66.825 5.875 66.985 6.68 ;
            RECT 67.335 6.42 67.495 7.12 ;
            RECT 67.845 5.875 68.005 6.68 ;
            RECT 68.355 6.42 68.515 7.12 ;
            RECT 68.865 5.875 69.025 6.68 ;
            RECT 69.375 6.42 69.535 7.12 ;
            RECT 69.885 5.875 70.045 6.68 ;
            RECT 70.395 6.42 70.555 7.12 ;
            RECT 64.785 5.875 70.045 6.085 ;
            RECT 64.275 6.91 70.555 7.12 ;
            RECT 70.895 5.875 71.325 6.085 ;
            RECT 70.995 6.42 71.155 7.12 ;
            RECT 71.505 5.875 71.665 6.68 ;
            RECT 72.015 6.42 72.175 7.12 ;
            RECT 72.525 5.875 72.685 6.68 ;
            RECT 73.035 6.42 73.195 7.12 ;
            RECT 73.545 5.875 73.705 6.68 ;
            RECT 74.055 6.42 74.215 7.12 ;
            RECT 74.565 5.875 74.725 6.68 ;
            RECT 75.075 6.42 75.235 7.12 ;
            RECT 75.585 5.875 75.745 6.68 ;
            RECT 76.095 6.42 76.255 7.12 ;
            RECT 76.605 5.875 76.765 6.68 ;
            RECT 77.115 6.42 77.275 7.12 ;
            RECT 71.505 5.875 76.765 6.085 ;
            RECT 70.995 6.91 77.275 7.12 ;
            RECT 77.615 5.875 78.045 6.085 ;
            RECT 77.715 6.42 77.875 7.12 ;
            RECT 78.225 5.875 78.385 6.68 ;
            RECT 78.735 6.42 78.895 7.12 ;
            RECT 79.245 5.875 79.405 6.68 ;
            RECT 79.755 6.42 79.915 7.12 ;
            RECT 80.265 5.875 80.425 6.68 ;
            RECT 80.775 6.42 80.935 7.12 ;
            RECT 81.285 5.875 81.445 6.68 ;
            RECT 81.795 6.42 81.955 7.12 ;
            RECT 82.305 5.875 82.465 6.68 ;
            RECT 82.815 6.42 82.975 7.12 ;
            RECT 83.325 5.875 83.485 6.68 ;
            RECT 83.835 6.42 83.995 7.12 ;
            RECT 78.225 5.875 83.485 6.085 ;
            RECT 77.715 6.91 83.995 7.12 ;
            RECT 84.335 5.875 84.765 6.085 ;
            RECT 84.435 6.42 84.595 7.12 ;
            RECT 84.945 5.875 85.105 6.68 ;
            RECT 85.455 6.42 85.615 7.12 ;
            RECT 85.965 5.875 86.125 6.68 ;
            RECT 86.475 6.42 86.635 7.12 ;
            RECT 86.985 5.875 87.145 6.68 ;
            RECT 87.495 6.42 87.655 7.12 ;
            RECT 88.005 5.875 88.165 6.68 ;
            RECT 88.515 6.42 88.675 7.12 ;
            RECT 89.025 5.875 89.185 6.68 ;
            RECT 89.535 6.42 89.695 7.12 ;
            RECT 90.045 5.875 90.205 6.68 ;
            RECT 90.555 6.42 90.715 7.12 ;
            RECT 84.945 5.875 90.205 6.085 ;
            RECT 84.435 6.91 90.715 7.12 ;
        LAYER Metal2 ;
            RECT 81.02 4.345 81.22 5.185 ;
            RECT 84.38 4.895 84.58 6.125 ;
            RECT 77.66 4.475 77.86 6.125 ;
            RECT 80.54 4.345 80.74 4.765 ;
            RECT 70.94 3.635 71.14 6.125 ;
            RECT 64.22 3.215 64.42 6.125 ;
            RECT 57.5 2.375 57.7 6.125 ;
            RECT 83.9 2.375 84.1 3.215 ;
            RECT 50.78 1.955 50.98 6.125 ;
            RECT 83.42 1.955 83.62 3.215 ;
            RECT 44.06 1.535 44.26 6.125 ;
            RECT 85.34 1.535 85.54 3.215 ;
            RECT 37.34 1.115 37.54 6.125 ;
            RECT 84.86 1.115 85.06 3.215 ;
            RECT 9.98 5.57 10.18 6.29 ;
            RECT 28.22 5.57 28.42 6.29 ;
            RECT 86.78 4.345 86.98 6.025 ;
            RECT 0.86 5.73 1.06 6.45 ;
            RECT 19.1 5.315 19.3 6.445 ;
            RECT 86.3 4.345 86.5 5.605 ;
            RECT 19.1 1.27 19.3 1.99 ;
            RECT 20.54 0.695 20.74 1.825 ;
            RECT 88.22 0.695 88.42 3.215 ;
            RECT 12.38 1.435 12.58 2.245 ;
            RECT 45.5 1.955 45.7 4.765 ;
            RECT 72.38 4.475 72.58 6.445 ;
            RECT 87.74 4.345 87.94 6.445 ;
            RECT 9.98 0.695 10.18 1.825 ;
            RECT 18.14 0.27 18.34 0.99 ;
            RECT 19.58 0.27 19.78 0.99 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 2.3 2.795 2.5 5.3 ;
            RECT 35.42 5.735 35.62 6.865 ;
            RECT 83.42 6.57 83.62 7.29 ;
            RECT 84.86 6.57 85.06 7.29 ;
            RECT 26.3 5.73 26.5 6.45 ;
            RECT 69.98 6.155 70.18 7.285 ;
            RECT 71.42 6.155 71.62 7.285 ;
            RECT 17.18 4.895 17.38 6.125 ;
            RECT 56.54 4.895 56.74 7.285 ;
            RECT 57.98 4.895 58.18 7.285 ;
            RECT 8.06 4.475 8.26 6.125 ;
            RECT 43.1 4.475 43.3 7.285 ;
            RECT 44.54 4.475 44.74 7.285 ;
            RECT 20.06 1.435 20.26 7.285 ;
            RECT 28.7 6.57 28.9 7.29 ;
            RECT 8.54 6.57 8.74 7.29 ;
            RECT 17.66 1.435 17.86 7.285 ;
            RECT 1.82 3.635 2.02 5.3 ;
            RECT 42.62 3.635 42.82 6.125 ;
            RECT 56.06 4.055 56.26 6.125 ;
            RECT 69.5 4.055 69.7 6.125 ;
            RECT 82.94 4.055 83.14 6.125 ;
            RECT 3.26 4.735 3.46 5.46 ;
            RECT 9.02 4.895 9.22 7.285 ;
            RECT 49.34 5.735 49.54 7.285 ;
            RECT 62.78 5.735 62.98 7.285 ;
            RECT 76.22 5.735 76.42 7.285 ;
            RECT 89.66 5.57 89.86 6.29 ;
            RECT 90.62 3.215 90.82 7.285 ;
        LAYER Metal3 ;
            RECT 80.975 4.94 84.625 5.14 ;
            RECT 77.615 4.52 80.785 4.72 ;
            RECT 70.895 3.68 82.705 3.88 ;
            RECT 64.175 3.26 82.225 3.46 ;
            RECT 57.455 2.42 84.145 2.62 ;
            RECT 50.735 2 83.665 2.2 ;
            RECT 44.015 1.58 85.585 1.78 ;
            RECT 37.295 1.16 85.105 1.36 ;
            RECT 9.935 5.78 87.025 5.98 ;
            RECT 19.055 5.36 86.545 5.56 ;
            RECT 0.815 6.2 19.345 6.4 ;
            RECT 20.495 0.74 88.465 0.94 ;
            RECT 19.055 1.58 20.785 1.78 ;
            RECT 12.335 2 45.745 2.2 ;
            RECT 45.455 4.52 72.625 4.72 ;
            RECT 72.335 6.2 87.985 6.4 ;
            RECT 9.935 0.74 19.825 0.94 ;
            RECT 35.375 6.62 85.105 6.82 ;
            RECT 26.255 6.2 71.665 6.4 ;
            RECT 17.135 4.94 58.225 5.14 ;
            RECT 8.015 4.52 44.785 4.72 ;
            RECT 20.015 6.62 28.945 6.82 ;
            RECT 8.495 6.62 17.905 6.82 ;
            RECT 1.775 3.68 42.865 3.88 ;
            RECT 42.575 4.1 89.905 4.3 ;
            RECT 89.135 3.26 90.865 3.46 ;
            RECT 3.215 4.94 9.265 5.14 ;
            RECT 89.615 5.78 90.865 5.98 ;
            RECT 8.975 7.04 90.865 7.24 ;
    END
END mcml_mux4_x1
END LIBRARY

