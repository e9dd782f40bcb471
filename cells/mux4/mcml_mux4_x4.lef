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
    SIZE 221.76 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 182.3 3.215 182.5 4.345 ;
        END
    END D0_P
    PIN D0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 182.78 3.215 182.98 4.345 ;
        END
    END D0_N
    PIN D1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 183.74 3.215 183.94 4.345 ;
        END
    END D1_P
    PIN D1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 184.22 3.215 184.42 4.345 ;
        END
    END D1_N
    PIN D2_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 185.18 3.215 185.38 4.345 ;
        END
    END D2_P
    PIN D2_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 185.66 3.215 185.86 4.345 ;
        END
    END D2_N
    PIN D3_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 186.62 3.215 186.82 4.345 ;
        END
    END D3_P
    PIN D3_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 187.1 3.215 187.3 4.345 ;
        END
    END D3_N
    PIN S0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 188.06 3.215 188.26 4.345 ;
        END
    END S0_P
    PIN S0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 188.54 3.215 188.74 4.345 ;
        END
    END S0_N
    PIN S1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 189.5 3.215 189.7 4.345 ;
        END
    END S1_P
    PIN S1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 189.98 3.215 190.18 4.345 ;
        END
    END S1_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 190.94 3.215 191.14 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 191.42 3.215 191.62 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 221.76 0.22 ;
                RECT 0 7.34 221.76 7.78 ;
                RECT 0.09 1.865 221.67 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 221.46 0 221.67 2.075 ;
                RECT 0.09 5.485 221.67 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 221.46 5.59 221.67 7.665 ;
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
                RECT 0 3.56 221.76 4 ;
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
                RECT 0 0.32 221.76 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 221.76 3.04 ;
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
            RECT 1.425 5.875 25.045 6.085 ;
            RECT 0.915 6.91 25.555 7.12 ;
            RECT 26.255 5.875 26.685 6.085 ;
            RECT 26.355 6.44 26.515 7.12 ;
            RECT 26.865 5.875 27.025 6.7 ;
            RECT 27.375 6.44 27.535 7.12 ;
            RECT 27.885 5.875 28.045 6.7 ;
            RECT 28.395 6.44 28.555 7.12 ;
            RECT 28.905 5.875 29.065 6.7 ;
            RECT 29.415 6.44 29.575 7.12 ;
            RECT 29.925 5.875 30.085 6.7 ;
            RECT 30.435 6.44 30.595 7.12 ;
            RECT 30.945 5.875 31.105 6.7 ;
            RECT 31.455 6.44 31.615 7.12 ;
            RECT 31.965 5.875 32.125 6.7 ;
            RECT 32.475 6.44 32.635 7.12 ;
            RECT 32.985 5.875 33.145 6.7 ;
            RECT 33.495 6.44 33.655 7.12 ;
            RECT 34.005 5.875 34.165 6.7 ;
            RECT 34.515 6.44 34.675 7.12 ;
            RECT 35.025 5.875 35.185 6.7 ;
            RECT 35.535 6.44 35.695 7.12 ;
            RECT 36.045 5.875 36.205 6.7 ;
            RECT 36.555 6.44 36.715 7.12 ;
            RECT 37.065 5.875 37.225 6.7 ;
            RECT 37.575 6.44 37.735 7.12 ;
            RECT 38.085 5.875 38.245 6.7 ;
            RECT 38.595 6.44 38.755 7.12 ;
            RECT 39.105 5.875 39.265 6.7 ;
            RECT 39.615 6.44 39.775 7.12 ;
            RECT 40.125 5.875 40.285 6.7 ;
            RECT 40.635 6.44 40.795 7.12 ;
            RECT 41.145 5.875 41.305 6.7 ;
            RECT 41.655 6.44 41.815 7.12 ;
            RECT 42.165 5.875 42.325 6.7 ;
            RECT 42.675 6.44 42.835 7.12 ;
            RECT 43.185 5.875 43.345 6.7 ;
            RECT 43.695 6.44 43.855 7.12 ;
            RECT 44.205 5.875 44.365 6.7 ;
            RECT 44.715 6.44 44.875 7.12 ;
            RECT 45.225 5.875 45.385 6.7 ;
            RECT 45.735 6.44 45.895 7.12 ;
            RECT 46.245 5.875 46.405 6.7 ;
            RECT 46.755 6.44 46.915 7.12 ;
            RECT 47.265 5.875 47.425 6.7 ;
            RECT 47.775 6.44 47.935 7.12 ;
            RECT 48.285 5.875 48.445 6.7 ;
            RECT 48.795 6.44 48.955 7.12 ;
            RECT 49.305 5.875 49.465 6.7 ;
            RECT 49.815 6.44 49.975 7.12 ;
            RECT 50.325 5.875 50.485 6.7 ;
            RECT 50.835 6.44 50.995 7.12 ;
            RECT 26.865 5.875 50.485 6.085 ;
            RECT 26.355 6.91 50.995 7.12 ;
            RECT 45.455 1.475 45.885 1.685 ;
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
            RECT 46.065 1.475 77.845 1.685 ;
            RECT 45.555 0.44 78.355 0.65 ;
            RECT 79.055 1.475 79.485 1.685 ;
            RECT 79.155 0.44 79.315 1.175 ;
            RECT 79.665 0.915 79.825 1.685 ;
            RECT 80.175 0.44 80.335 1.175 ;
            RECT 80.685 0.915 80.845 1.685 ;
            RECT 81.195 0.44 81.355 1.175 ;
            RECT 81.705 0.915 81.865 1.685 ;
            RECT 82.215 0.44 82.375 1.175 ;
            RECT 82.725 0.915 82.885 1.685 ;
            RECT 83.235 0.44 83.395 1.175 ;
            RECT 83.745 0.915 83.905 1.685 ;
            RECT 84.255 0.44 84.415 1.175 ;
            RECT 84.765 0.915 84.925 1.685 ;
            RECT 85.275 0.44 85.435 1.175 ;
            RECT 85.785 0.915 85.945 1.685 ;
            RECT 86.295 0.44 86.455 1.175 ;
            RECT 86.805 0.915 86.965 1.685 ;
            RECT 87.315 0.44 87.475 1.175 ;
            RECT 87.825 0.915 87.985 1.685 ;
            RECT 88.335 0.44 88.495 1.175 ;
            RECT 88.845 0.915 89.005 1.685 ;
            RECT 89.355 0.44 89.515 1.175 ;
            RECT 89.865 0.915 90.025 1.685 ;
            RECT 90.375 0.44 90.535 1.175 ;
            RECT 90.885 0.915 91.045 1.685 ;
            RECT 91.395 0.44 91.555 1.175 ;
            RECT 91.905 0.915 92.065 1.685 ;
            RECT 92.415 0.44 92.575 1.175 ;
            RECT 92.925 0.915 93.085 1.685 ;
            RECT 93.435 0.44 93.595 1.175 ;
            RECT 93.945 0.915 94.105 1.685 ;
            RECT 94.455 0.44 94.615 1.175 ;
            RECT 94.965 0.915 95.125 1.685 ;
            RECT 95.475 0.44 95.635 1.175 ;
            RECT 95.985 0.915 96.145 1.685 ;
            RECT 96.495 0.44 96.655 1.175 ;
            RECT 97.005 0.915 97.165 1.685 ;
            RECT 97.515 0.44 97.675 1.175 ;
            RECT 98.025 0.915 98.185 1.685 ;
            RECT 98.535 0.44 98.695 1.175 ;
            RECT 99.045 0.915 99.205 1.685 ;
            RECT 99.555 0.44 99.715 1.175 ;
            RECT 100.065 0.915 100.225 1.685 ;
            RECT 100.575 0.44 100.735 1.175 ;
            RECT 101.085 0.915 101.245 1.685 ;
            RECT 101.595 0.44 101.755 1.175 ;
            RECT 102.105 0.915 102.265 1.685 ;
            RECT 102.615 0.44 102.775 1.175 ;
            RECT 103.125 0.915 103.285 1.685 ;
            RECT 103.635 0.44 103.795 1.175 ;
            RECT 104.145 0.915 104.305 1.685 ;
            RECT 104.655 0.44 104.815 1.175 ;
            RECT 105.165 0.915 105.325 1.685 ;
            RECT 105.675 0.44 105.835 1.175 ;
            RECT 106.185 0.915 106.345 1.685 ;
            RECT 106.695 0.44 106.855 1.175 ;
            RECT 107.205 0.915 107.365 1.685 ;
            RECT 107.715 0.44 107.875 1.175 ;
            RECT 108.225 0.915 108.385 1.685 ;
            RECT 108.735 0.44 108.895 1.175 ;
            RECT 109.245 0.915 109.405 1.685 ;
            RECT 109.755 0.44 109.915 1.175 ;
            RECT 110.265 0.915 110.425 1.685 ;
            RECT 110.775 0.44 110.935 1.175 ;
            RECT 111.285 0.915 111.445 1.685 ;
            RECT 111.795 0.44 111.955 1.175 ;
            RECT 79.665 1.475 111.445 1.685 ;
            RECT 79.155 0.44 111.955 0.65 ;
            RECT 51.695 5.875 52.125 6.085 ;
            RECT 51.795 6.385 51.955 7.12 ;
            RECT 52.305 5.875 52.465 6.645 ;
            RECT 52.815 6.385 52.975 7.12 ;
            RECT 53.325 5.875 53.485 6.645 ;
            RECT 53.835 6.385 53.995 7.12 ;
            RECT 54.345 5.875 54.505 6.645 ;
            RECT 54.855 6.385 55.015 7.12 ;
            RECT 55.365 5.875 55.525 6.645 ;
            RECT 55.875 6.385 56.035 7.12 ;
            RECT 56.385 5.875 56.545 6.645 ;
            RECT 56.895 6.385 57.055 7.12 ;
            RECT 57.405 5.875 57.565 6.645 ;
            RECT 57.915 6.385 58.075 7.12 ;
            RECT 58.425 5.875 58.585 6.645 ;
            RECT 58.935 6.385 59.095 7.12 ;
            RECT 59.445 5.875 59.605 6.645 ;
            RECT 59.955 6.385 60.115 7.12 ;
            RECT 60.465 5.875 60.625 6.645 ;
            RECT 60.975 6.385 61.135 7.12 ;
            RECT 61.485 5.875 61.645 6.645 ;
            RECT 61.995 6.385 62.155 7.12 ;
            RECT 62.505 5.875 62.665 6.645 ;
            RECT 63.015 6.385 63.175 7.12 ;
            RECT 63.525 5.875 63.685 6.645 ;
            RECT 64.035 6.385 64.195 7.12 ;
            RECT 64.545 5.875 64.705 6.645 ;
            RECT 65.055 6.385 65.215 7.12 ;
            RECT 65.565 5.875 65.725 6.645 ;
            RECT 66.075 6.385 66.235 7.12 ;
            RECT 66.585 5.875 66.745 6.645 ;
            RECT 67.095 6.385 67.255 7.12 ;
            RECT 67.605 5.875 67.765 6.645 ;
            RECT 68.115 6.385 68.275 7.12 ;
            RECT 68.625 5.875 68.785 6.645 ;
            RECT 69.135 6.385 69.295 7.12 ;
            RECT 69.645 5.875 69.805 6.645 ;
            RECT 70.155 6.385 70.315 7.12 ;
            RECT 70.665 5.875 70.825 6.645 ;
            RECT 71.175 6.385 71.335 7.12 ;
            RECT 71.685 5.875 71.845 6.645 ;
            RECT 72.195 6.385 72.355 7.12 ;
            RECT 72.705 5.875 72.865 6.645 ;
            RECT 73.215 6.385 73.375 7.12 ;
            RECT 73.725 5.875 73.885 6.645 ;
            RECT 74.235 6.385 74.395 7.12 ;
            RECT 74.745 5.875 74.905 6.645 ;
            RECT 75.255 6.385 75.415 7.12 ;
            RECT 75.765 5.875 75.925 6.645 ;
            RECT 76.275 6.385 76.435 7.12 ;
            RECT 76.785 5.875 76.945 6.645 ;
            RECT 77.295 6.385 77.455 7.12 ;
            RECT 77.805 5.875 77.965 6.645 ;
            RECT 78.315 6.385 78.475 7.12 ;
            RECT 78.825 5.875 78.985 6.645 ;
            RECT 79.335 6.385 79.495 7.12 ;
            RECT 79.845 5.875 80.005 6.645 ;
            RECT 80.355 6.385 80.515 7.12 ;
            RECT 80.865 5.875 81.025 6.645 ;
            RECT 81.375 6.385 81.535 7.12 ;
            RECT 81.885 5.875 82.045 6.645 ;
            RECT 82.395 6.385 82.555 7.12 ;
            RECT 82.905 5.875 83.065 6.645 ;
            RECT 83.415 6.385 83.575 7.12 ;
            RECT 83.925 5.875 84.085 6.645 ;
            RECT 84.435 6.385 84.595 7.12 ;
            RECT 52.305 5.875 84.085 6.085 ;
            RECT 51.795 6.91 84.595 7.12 ;
            RECT 85.295 5.875 85.725 6.085 ;
            RECT 85.395 6.385 85.555 7.12 ;
            RECT 85.905 5.875 86.065 6.645 ;
            RECT 86.415 6.385 86.575 7.12 ;
            RECT 86.925 5.875 87.085 6.645 ;
            RECT 87.435 6.385 87.595 7.12 ;
            RECT 87.945 5.875 88.105 6.645 ;
            RECT 88.455 6.385 88.615 7.12 ;
            RECT 88.965 5.875 89.125 6.645 ;
            RECT 89.475 6.385 89.635 7.12 ;
            RECT 89.985 5.875 90.145 6.645 ;
            RECT 90.495 6.385 90.655 7.12 ;
            RECT 91.005 5.875 91.165 6.645 ;
            RECT 91.515 6.385 91.675 7.12 ;
            RECT 92.025 5.875 92.185 6.645 ;
            RECT 92.535 6.385 92.695 7.12 ;
            RECT 93.045 5.875 93.205 6.645 ;
            RECT 93.555 6.385 93.715 7.12 ;
            RECT 94.065 5.875 94.225 6.645 ;
            RECT 94.575 6.385 94.735 7.12 ;
            RECT 95.085 5.875 95.245 6.645 ;
            RECT 95.595 6.385 95.755 7.12 ;
            RECT 96.105 5.875 96.265 6.645 ;
            RECT 96.615 6.385 96.775 7.12 ;
            RECT 97.125 5.875 97.285 6.645 ;
            RECT 97.635 6.385 97.795 7.12 ;
            RECT 98.145 5.875 98.305 6.645 ;
            RECT 98.655 6.385 98.815 7.12 ;
            RECT 99.165 5.875 99.325 6.645 ;
            RECT 99.675 6.385 99.835 7.12 ;
            RECT 100.185 5.875 100.345 6.645 ;
            RECT 100.695 6.385 100.855 7.12 ;
            RECT 101.205 5.875 101.365 6.645 ;
            RECT 101.715 6.385 101.875 7.12 ;
            RECT 102.225 5.875 102.385 6.645 ;
            RECT 102.735 6.385 102.895 7.12 ;
            RECT 103.245 5.875 103.405 6.645 ;
            RECT 103.755 6.385 103.915 7.12 ;
            RECT 104.265 5.875 104.425 6.645 ;
            RECT 104.775 6.385 104.935 7.12 ;
            RECT 105.285 5.875 105.445 6.645 ;
            RECT 105.795 6.385 105.955 7.12 ;
            RECT 106.305 5.875 106.465 6.645 ;
            RECT 106.815 6.385 106.975 7.12 ;
            RECT 107.325 5.875 107.485 6.645 ;
            RECT 107.835 6.385 107.995 7.12 ;
            RECT 108.345 5.875 108.505 6.645 ;
            RECT 108.855 6.385 109.015 7.12 ;
            RECT 109.365 5.875 109.525 6.645 ;
            RECT 109.875 6.385 110.035 7.12 ;
            RECT 110.385 5.875 110.545 6.645 ;
            RECT 110.895 6.385 111.055 7.12 ;
            RECT 111.405 5.875 111.565 6.645 ;
            RECT 111.915 6.385 112.075 7.12 ;
            RECT 112.425 5.875 112.585 6.645 ;
            RECT 112.935 6.385 113.095 7.12 ;
            RECT 113.445 5.875 113.605 6.645 ;
            RECT 113.955 6.385 114.115 7.12 ;
            RECT 114.465 5.875 114.625 6.645 ;
            RECT 114.975 6.385 115.135 7.12 ;
            RECT 115.485 5.875 115.645 6.645 ;
            RECT 115.995 6.385 116.155 7.12 ;
            RECT 116.505 5.875 116.665 6.645 ;
            RECT 117.015 6.385 117.175 7.12 ;
            RECT 117.525 5.875 117.685 6.645 ;
            RECT 118.035 6.385 118.195 7.12 ;
            RECT 85.905 5.875 117.685 6.085 ;
            RECT 85.395 6.91 118.195 7.12 ;
            RECT 112.655 1.475 113.085 1.685 ;
            RECT 112.755 0.44 112.915 1.14 ;
            RECT 113.265 0.88 113.425 1.685 ;
            RECT 113.775 0.44 113.935 1.14 ;
            RECT 114.285 0.88 114.445 1.685 ;
            RECT 114.795 0.44 114.955 1.14 ;
            RECT 115.305 0.88 115.465 1.685 ;
            RECT 115.815 0.44 115.975 1.14 ;
            RECT 116.325 0.88 116.485 1.685 ;
            RECT 116.835 0.44 116.995 1.14 ;
            RECT 117.345 0.88 117.505 1.685 ;
            RECT 117.855 0.44 118.015 1.14 ;
            RECT 118.365 0.88 118.525 1.685 ;
            RECT 118.875 0.44 119.035 1.14 ;
            RECT 119.385 0.88 119.545 1.685 ;
            RECT 119.895 0.44 120.055 1.14 ;
            RECT 120.405 0.88 120.565 1.685 ;
            RECT 120.915 0.44 121.075 1.14 ;
            RECT 121.425 0.88 121.585 1.685 ;
            RECT 121.935 0.44 122.095 1.14 ;
            RECT 122.445 0.88 122.605 1.685 ;
            RECT 122.955 0.44 123.115 1.14 ;
            RECT 123.465 0.88 123.625 1.685 ;
            RECT 123.975 0.44 124.135 1.14 ;
            RECT 124.485 0.88 124.645 1.685 ;
            RECT 124.995 0.44 125.155 1.14 ;
            RECT 125.505 0.88 125.665 1.685 ;
            RECT 126.015 0.44 126.175 1.14 ;
            RECT 126.525 0.88 126.685 1.685 ;
            RECT 127.035 0.44 127.195 1.14 ;
            RECT 127.545 0.88 127.705 1.685 ;
            RECT 128.055 0.44 128.215 1.14 ;
            RECT 128.565 0.88 128.725 1.685 ;
            RECT 129.075 0.44 129.235 1.14 ;
            RECT 129.585 0.88 129.745 1.685 ;
            RECT 130.095 0.44 130.255 1.14 ;
            RECT 130.605 0.88 130.765 1.685 ;
            RECT 131.115 0.44 131.275 1.14 ;
            RECT 131.625 0.88 131.785 1.685 ;
            RECT 132.135 0.44 132.295 1.14 ;
            RECT 132.645 0.88 132.805 1.685 ;
            RECT 133.155 0.44 133.315 1.14 ;
            RECT 133.665 0.88 133.825 1.685 ;
            RECT 134.175 0.44 134.335 1.14 ;
            RECT 134.685 0.88 134.845 1.685 ;
            RECT 135.195 0.44 135.355 1.14 ;
            RECT 135.705 0.88 135.865 1.685 ;
            RECT 136.215 0.44 136.375 1.14 ;
            RECT 136.725 0.88 136.885 1.685 ;
            RECT 137.235 0.44 137.395 1.14 ;
            RECT 113.265 1.475 136.885 1.685 ;
            RECT 112.755 0.44 137.395 0.65 ;
            RECT 0.815 2.3 1.245 2.51 ;
            RECT 1.425 2.3 1.585 3.18 ;
            RECT 2.545 2.3 2.705 3.18 ;
            RECT 1.425 2.3 2.705 2.51 ;
            RECT 138.095 1.475 138.525 1.685 ;
            RECT 138.195 0.44 138.355 1.14 ;
            RECT 138.705 0.88 138.865 1.685 ;
            RECT 139.215 0.44 139.375 1.14 ;
            RECT 139.725 0.88 139.885 1.685 ;
            RECT 140.235 0.44 140.395 1.14 ;
            RECT 140.745 0.88 140.905 1.685 ;
            RECT 141.255 0.44 141.415 1.14 ;
            RECT 141.765 0.88 141.925 1.685 ;
            RECT 142.275 0.44 142.435 1.14 ;
            RECT 142.785 0.88 142.945 1.685 ;
            RECT 143.295 0.44 143.455 1.14 ;
            RECT 143.805 0.88 143.965 1.685 ;
            RECT 144.315 0.44 144.475 1.14 ;
            RECT 144.825 0.88 144.985 1.685 ;
            RECT 145.335 0.44 145.495 1.14 ;
            RECT 145.845 0.88 146.005 1.685 ;
            RECT 146.355 0.44 146.515 1.14 ;
            RECT 146.865 0.88 147.025 1.685 ;
            RECT 147.375 0.44 147.535 1.14 ;
            RECT 147.885 0.88 148.045 1.685 ;
            RECT 148.395 0.44 148.555 1.14 ;
            RECT 148.905 0.88 149.065 1.685 ;
            RECT 149.415 0.44 149.575 1.14 ;
            RECT 149.925 0.88 150.085 1.685 ;
            RECT 150.435 0.44 150.595 1.14 ;
            RECT 150.945 0.88 151.105 1.685 ;
            RECT 151.455 0.44 151.615 1.14 ;
            RECT 151.965 0.88 152.125 1.685 ;
            RECT 152.475 0.44 152.635 1.14 ;
            RECT 152.985 0.88 153.145 1.685 ;
            RECT 153.495 0.44 153.655 1.14 ;
            RECT 154.005 0.88 154.165 1.685 ;
            RECT 154.515 0.44 154.675 1.14 ;
            RECT 155.025 0.88 155.185 1.685 ;
            RECT 155.535 0.44 155.695 1.14 ;
            RECT 156.045 0.88 156.205 1.685 ;
            RECT 156.555 0.44 156.715 1.14 ;
            RECT 157.065 0.88 157.225 1.685 ;
            RECT 157.575 0.44 157.735 1.14 ;
            RECT 158.085 0.88 158.245 1.685 ;
            RECT 158.595 0.44 158.755 1.14 ;
            RECT 159.105 0.88 159.265 1.685 ;
            RECT 159.615 0.44 159.775 1.14 ;
            RECT 160.125 0.88 160.285 1.685 ;
            RECT 160.635 0.44 160.795 1.14 ;
            RECT 161.145 0.88 161.305 1.685 ;
            RECT 161.655 0.44 161.815 1.14 ;
            RECT 162.165 0.88 162.325 1.685 ;
            RECT 162.675 0.44 162.835 1.14 ;
            RECT 138.705 1.475 162.325 1.685 ;
            RECT 138.195 0.44 162.835 0.65 ;
            RECT 3.695 2.3 4.125 2.51 ;
            RECT 4.305 2.3 4.465 3.18 ;
            RECT 5.425 2.3 5.585 3.18 ;
            RECT 4.305 2.3 5.585 2.51 ;
            RECT 118.895 5.875 119.325 6.085 ;
            RECT 118.995 6.42 119.155 7.12 ;
            RECT 119.505 5.875 119.665 6.68 ;
            RECT 120.015 6.42 120.175 7.12 ;
            RECT 120.525 5.875 120.685 6.68 ;
            RECT 121.035 6.42 121.195 7.12 ;
            RECT 121.545 5.875 121.705 6.68 ;
            RECT 122.055 6.42 122.215 7.12 ;
            RECT 122.565 5.875 122.725 6.68 ;
            RECT 123.075 6.42 123.235 7.12 ;
            RECT 123.585 5.875 123.745 6.68 ;
            RECT 124.095 6.42 124.255 7.12 ;
            RECT 124.605 5.875 124.765 6.68 ;
            RECT 125.115 6.42 125.275 7.12 ;
            RECT 125.625 5.875 125.785 6.68 ;
            RECT 126.135 6.42 126.295 7.12 ;
            RECT 126.645 5.875 126.805 6.68 ;
            RECT 127.155 6.42 127.315 7.12 ;
            RECT 127.665 5.875 127.825 6.68 ;
            RECT 128.175 6.42 128.335 7.12 ;
            RECT 128.685 5.875 128.845 6.68 ;
            RECT 129.195 6.42 129.355 7.12 ;
            RECT 129.705 5.875 129.865 6.68 ;
            RECT 130.215 6.42 130.375 7.12 ;
            RECT 130.725 5.875 130.885 6.68 ;
            RECT 131.235 6.42 131.395 7.12 ;
            RECT 131.745 5.875 131.905 6.68 ;
            RECT 132.255 6.42 132.415 7.12 ;
            RECT 132.765 5.875 132.925 6.68 ;
            RECT 133.275 6.42 133.435 7.12 ;
            RECT 133.785 5.875 133.945 6.68 ;
            RECT 134.295 6.42 134.455 7.12 ;
            RECT 134.805 5.875 134.965 6.68 ;
            RECT 135.315 6.42 135.475 7.12 ;
            RECT 135.825 5.875 135.985 6.68 ;
            RECT 136.335 6.42 136.495 7.12 ;
            RECT 136.845 5.875 137.005 6.68 ;
            RECT 137.355 6.42 137.515 7.12 ;
            RECT 137.865 5.875 138.025 6.68 ;
            RECT 138.375 6.42 138.535 7.12 ;
            RECT 138.885 5.875 139.045 6.68 ;
            RECT 139.395 6.42 139.555 7.12 ;
            RECT 139.905 5.875 140.065 6.68 ;
            RECT 140.415 6.42 140.575 7.12 ;
            RECT 140.925 5.875 141.085 6.68 ;
            RECT 141.435 6.42 141.595 7.12 ;
            RECT 141.945 5.875 142.105 6.68 ;
            RECT 142.455 6.42 142.615 7.12 ;
            RECT 142.965 5.875 143.125 6.68 ;
            RECT 143.475 6.42 143.635 7.12 ;
            RECT 119.505 5.875 143.125 6.085 ;
            RECT 118.995 6.91 143.635 7.12 ;
            RECT 144.335 5.875 144.765 6.085 ;
            RECT 144.435 6.42 144.595 7.12 ;
            RECT 144.945 5.875 145.105 6.68 ;
            RECT 145.455 6.42 145.615 7.12 ;
            RECT 145.965 5.875 146.125 6.68 ;
            RECT 146.475 6.42 146.635 7.12 ;
            RECT 146.985 5.875 147.145 6.68 ;
            RECT 147.495 6.42 147.655 7.12 ;
            RECT 148.005 5.875 148.165 6.68 ;
            RECT 148.515 6.42 148.675 7.12 ;
            RECT 149.025 5.875 149.185 6.68 ;
            RECT 149.535 6.42 149.695 7.12 ;
            RECT 150.045 5.875 150.205 6.68 ;
            RECT 150.555 6.42 150.715 7.12 ;
            RECT 151.065 5.875 151.225 6.68 ;
            RECT 151.575 6.42 151.735 7.12 ;
            RECT 152.085 5.875 152.245 6.68 ;
            RECT 152.595 6.42 152.755 7.12 ;
            RECT 153.105 5.875 153.265 6.68 ;
            RECT 153.615 6.42 153.775 7.12 ;
            RECT 154.125 5.875 154.285 6.68 ;
            RECT 154.635 6.42 154.795 7.12 ;
            RECT 155.145 5.875 155.305 6.68 ;
            RECT 155.655 6.42 155.815 7.12 ;
            RECT 156.165 5.875 156.325 6.68 ;
            RECT 156.675 6.42 156.835 7.12 ;
            RECT 157.185 5.875 157.345 6.68 ;
            RECT 157.695 6.42 157.855 7.12 ;
            RECT 158.205 5.875 158.365 6.68 ;
            RECT 158.715 6.42 158.875 7.12 ;
            RECT 159.225 5.875 159.385 6.68 ;
            RECT 159.735 6.42 159.895 7.12 ;
            RECT 160.245 5.875 160.405 6.68 ;
            RECT 160.755 6.42 160.915 7.12 ;
            RECT 161.265 5.875 161.425 6.68 ;
            RECT 161.775 6.42 161.935 7.12 ;
            RECT 162.285 5.875 162.445 6.68 ;
            RECT 162.795 6.42 162.955 7.12 ;
            RECT 163.305 5.875 163.465 6.68 ;
            RECT 163.815 6.42 163.975 7.12 ;
            RECT 164.325 5.875 164.485 6.68 ;
            RECT 164.835 6.42 164.995 7.12 ;
            RECT 165.345 5.875 165.505 6.68 ;
            RECT 165.855 6.42 166.015 7.12 ;
            RECT 166.365 5.875 166.525 6.68 ;
            RECT 166.875 6.42 167.035 7.12 ;
            RECT 167.385 5.875 167.545 6.68 ;
            RECT 167.895 6.42 168.055 7.12 ;
            RECT 168.405 5.875 168.565 6.68 ;
            RECT 168.915 6.42 169.075 7.12 ;
            RECT 144.945 5.875 168.565 6.085 ;
            RECT 144.435 6.91 169.075 7.12 ;
            RECT 163.535 1.475 163.965 1.685 ;
            RECT 163.635 0.44 163.795 1.14 ;
            RECT 164.145 0.88 164.305 1.685 ;
            RECT 164.655 0.44 164.815 1.14 ;
            RECT 165.165 0.88 165.325 1.685 ;
            RECT 165.675 0.44 165.835 1.14 ;
            RECT 166.185 0.88 166.345 1.685 ;
            RECT 166.695 0.44 166.855 1.14 ;
            RECT 167.205 0.88 167.365 1.685 ;
            RECT 167.715 0.44 167.875 1.14 ;
            RECT 168.225 0.88 168.385 1.685 ;
            RECT 168.735 0.44 168.895 1.14 ;
            RECT 169.245 0.88 169.405 1.685 ;
            RECT 169.755 0.44 169.915 1.14 ;
            RECT 170.265 0.88 170.425 1.685 ;
            RECT 170.775 0.44 170.935 1.14 ;
            RECT 171.285 0.88 171.445 1.685 ;
            RECT 171.795 0.44 171.955 1.14 ;
            RECT 172.305 0.88 172.465 1.685 ;
            RECT 172.815 0.44 172.975 1.14 ;
            RECT 173.325 0.88 173.485 1.685 ;
            RECT 173.835 0.44 173.995 1.14 ;
            RECT 174.345 0.88 174.505 1.685 ;
            RECT 174.855 0.44 175.015 1.14 ;
            RECT 175.365 0.88 175.525 1.685 ;
            RECT 175.875 0.44 176.035 1.14 ;
            RECT 176.385 0.88 176.545 1.685 ;
            RECT 176.895 0.44 177.055 1.14 ;
            RECT 177.405 0.88 177.565 1.685 ;
            RECT 177.915 0.44 178.075 1.14 ;
            RECT 178.425 0.88 178.585 1.685 ;
            RECT 178.935 0.44 179.095 1.14 ;
            RECT 179.445 0.88 179.605 1.685 ;
            RECT 179.955 0.44 180.115 1.14 ;
            RECT 180.465 0.88 180.625 1.685 ;
            RECT 180.975 0.44 181.135 1.14 ;
            RECT 181.485 0.88 181.645 1.685 ;
            RECT 181.995 0.44 182.155 1.14 ;
            RECT 182.505 0.88 182.665 1.685 ;
            RECT 183.015 0.44 183.175 1.14 ;
            RECT 183.525 0.88 183.685 1.685 ;
            RECT 184.035 0.44 184.195 1.14 ;
            RECT 184.545 0.88 184.705 1.685 ;
            RECT 185.055 0.44 185.215 1.14 ;
            RECT 185.565 0.88 185.725 1.685 ;
            RECT 186.075 0.44 186.235 1.14 ;
            RECT 186.585 0.88 186.745 1.685 ;
            RECT 187.095 0.44 187.255 1.14 ;
            RECT 187.605 0.88 187.765 1.685 ;
            RECT 188.115 0.44 188.275 1.14 ;
            RECT 164.145 1.475 187.765 1.685 ;
            RECT 163.635 0.44 188.275 0.65 ;
            RECT 188.975 1.475 189.405 1.685 ;
            RECT 189.075 0.44 189.235 1.14 ;
            RECT 189.585 0.88 189.745 1.685 ;
            RECT 190.095 0.44 190.255 1.14 ;
            RECT 190.605 0.88 190.765 1.685 ;
            RECT 191.115 0.44 191.275 1.14 ;
            RECT 191.625 0.88 191.785 1.685 ;
            RECT 192.135 0.44 192.295 1.14 ;
            RECT 192.645 0.88 192.805 1.685 ;
            RECT 193.155 0.44 193.315 1.14 ;
            RECT 193.665 0.88 193.825 1.685 ;
            RECT 194.175 0.44 194.335 1.14 ;
            RECT 194.685 0.88 194.845 1.685 ;
            RECT 195.195 0.44 195.355 1.14 ;
            RECT 195.705 0.88 195.865 1.685 ;
            RECT 196.215 0.44 196.375 1.14 ;
            RECT 196.725 0.88 196.885 1.685 ;
            RECT 197.235 0.44 197.395 1.14 ;
            RECT 197.745 0.88 197.905 1.685 ;
            RECT 198.255 0.44 198.415 1.14 ;
            RECT 198.765 0.88 198.925 1.685 ;
            RECT 199.275 0.44 199.435 1.14 ;
            RECT 199.785 0.88 199.945 1.685 ;
            RECT 200.295 0.44 200.455 1.14 ;
            RECT 200.805 0.88 200.965 1.685 ;
            RECT 201.315 0.44 201.475 1.14 ;
            RECT 201.825 0.88 201.985 1.685 ;
            RECT 202.335 0.44 202.495 1.14 ;
            RECT 202.845 0.88 203.005 1.685 ;
            RECT 203.355 0.44 203.515 1.14 ;
            RECT 203.865 0.88 204.025 1.685 ;
            RECT 204.375 0.44 204.535 1.14 ;
            RECT 204.885 0.88 205.045 1.685 ;
            RECT 205.395 0.44 205.555 1.14 ;
            RECT 205.905 0.88 206.065 1.685 ;
            RECT 206.415 0.44 206.575 1.14 ;
            RECT 206.925 0.88 207.085 1.685 ;
            RECT 207.435 0.44 207.595 1.14 ;
            RECT 207.945 0.88 208.105 1.685 ;
            RECT 208.455 0.44 208.615 1.14 ;
            RECT 208.965 0.88 209.125 1.685 ;
            RECT 209.475 0.44 209.635 1.14 ;
            RECT 209.985 0.88 210.145 1.685 ;
            RECT 210.495 0.44 210.655 1.14 ;
            RECT 211.005 0.88 211.165 1.685 ;
            RECT 211.515 0.44 211.675 1.14 ;
            RECT 212.025 0.88 212.185 1.685 ;
            RECT 212.535 0.44 212.695 1.14 ;
            RECT 213.045 0.88 213.205 1.685 ;
            RECT 213.555 0.44 213.715 1.14 ;
            RECT 189.585 1.475 213.205 1.685 ;
            RECT 189.075 0.44 213.715 0.65 ;
            RECT 169.775 5.875 170.205 6.085 ;
            RECT 169.875 6.42 170.035 7.12 ;
            RECT 170.385 5.875 170.545 6.68 ;
            RECT 170.895 6.42 171.055 7.12 ;
            RECT 171.405 5.875 171.565 6.68 ;
            RECT 171.915 6.42 172.075 7.12 ;
            RECT 172.425 5.875 172.585 6.68 ;
            RECT 172.935 6.42 173.095 7.12 ;
            RECT 173.445 5.875 173.605 6.68 ;
            RECT 173.955 6.42 174.115 7.12 ;
            RECT 174.465 5.875 174.625 6.68 ;
            RECT 174.975 6.42 175.135 7.12 ;
            RECT 175.485 5.875 175.645 6.68 ;
            RECT 175.995 6.42 176.155 7.12 ;
            RECT 176.505 5.875 176.665 6.68 ;
            RECT 177.015 6.42 177.175 7.12 ;
            RECT 177.525 5.875 177.685 6.68 ;
            RECT 178.035 6.42 178.195 7.12 ;
            RECT 178.545 5.875 178.705 6.68 ;
            RECT 179.055 6.42 179.215 7.12 ;
            RECT 179.565 5.875 179.725 6.68 ;
            RECT 180.075 6.42 180.235 7.12 ;
            RECT 180.585 5.875 180.745 6.68 ;
            RECT 181.095 6.42 181.255 7.12 ;
            RECT 181.605 5.875 181.765 6.68 ;
            RECT 182.115 6.42 182.275 7.12 ;
            RECT 182.625 5.875 182.785 6.68 ;
            RECT 183.135 6.42 183.295 7.12 ;
            RECT 183.645 5.875 183.805 6.68 ;
            RECT 184.155 6.42 184.315 7.12 ;
            RECT 184.665 5.875 184.825 6.68 ;
            RECT 185.175 6.42 185.335 7.12 ;
            RECT 185.685 5.875 185.845 6.68 ;
            RECT 186.195 6.42 186.355 7.12 ;
            RECT 186.705 5.875 186.865 6.68 ;
            RECT 187.215 6.42 187.375 7.12 ;
            RECT 187.725 5.875 187.885 6.68 ;
            RECT 188.235 6.42 188.395 7.12 ;
            RECT 188.745 5.875 188.905 6.68 ;
            RECT 189.255 6.42 189.415 7.12 ;
            RECT 189.765 5.875 189.925 6.68 ;
            RECT 190.275 6.42 190.435 7.12 ;
            RECT 190.785 5.875 190.945 6.68 ;
            RECT 191.295 6.42 191.455 7.12 ;
            RECT 191.805 5.875 191.965 6.68 ;
            RECT 192.315 6.42 192.475 7.12 ;
            RECT 192.825 5.875 192.985 6.68 ;
            RECT 193.335 6.42 193.495 7.12 ;
            RECT 193.845 5.875 194.005 6.68 ;
            RECT 194.355 6.42 194.515 7.12 ;
            RECT 170.385 5.875 194.005 6.085 ;
            RECT 169.875 6.91 194.515 7.12 ;
            RECT 195.215 5.875 195.645 6.085 ;
            RECT 195.315 6.42 195.475 7.12 ;
            RECT 195.825 5.875 195.985 6.68 ;
            RECT 196.335 6.42 196.495 7.12 ;
            RECT 196.845 5.875 197.005 6.68 ;
            RECT 197.355 6.42 197.515 7.12 ;
            RECT 197.865 5.875 198.025 6.68 ;
            RECT 198.375 6.42 198.535 7.12 ;
            RECT 198.885 5.875 199.045 6.68 ;
            RECT 199.395 6.42 199.555 7.12 ;
            RECT 199.905 5.875 200.065 6.68 ;
            RECT 200.415 6.42 200.575 7.12 ;
            RECT 200.925 5.875 201.085 6.68 ;
            RECT 201.435 6.42 201.595 7.12 ;
            RECT 201.945 5.875 202.105 6.68 ;
            RECT 202.455 6.42 202.615 7.12 ;
            RECT 202.965 5.875 203.125 6.68 ;
            RECT 203.475 6.42 203.635 7.12 ;
            RECT 203.985 5.875 204.145 6.68 ;
            RECT 204.495 6.42 204.655 7.12 ;
            RECT 205.005 5.875 205.165 6.68 ;
            RECT 205.515 6.42 205.675 7.12 ;
            RECT 206.025 5.875 206.185 6.68 ;
            RECT 206.535 6.42 206.695 7.12 ;
            RECT 207.045 5.875 207.205 6.68 ;
            RECT 207.555 6.42 207.715 7.12 ;
            RECT 208.065 5.875 208.225 6.68 ;
            RECT 208.575 6.42 208.735 7.12 ;
            RECT 209.085 5.875 209.245 6.68 ;
            RECT 209.595 6.42 209.755 7.12 ;
            RECT 210.105 5.875 210.265 6.68 ;
            RECT 210.615 6.42 210.775 7.12 ;
            RECT 211.125 5.875 211.285 6.68 ;
            RECT 211.635 6.42 211.795 7.12 ;
            RECT 212.145 5.875 212.305 6.68 ;
            RECT 212.655 6.42 212.815 7.12 ;
            RECT 213.165 5.875 213.325 6.68 ;
            RECT 213.675 6.42 213.835 7.12 ;
            RECT 214.185 5.875 214.345 6.68 ;
            RECT 214.695 6.42 214.855 7.12 ;
            RECT 215.205 5.875 215.365 6.68 ;
            RECT 215.715 6.42 215.875 7.12 ;
            RECT 216.225 5.875 216.385 6.68 ;
            RECT 216.735 6.42 216.895 7.12 ;
            RECT 217.245 5.875 217.405 6.68 ;
            RECT 217.755 6.42 217.915 7.12 ;
            RECT 218.265 5.875 218.425 6.68 ;
            RECT 218.775 6.42 218.935 7.12 ;
            RECT 219.285 5.875 219.445 6.68 ;
            RECT 219.795 6.42 219.955 7.12 ;
            RECT 195.825 5.875 219.445 6.085 ;
            RECT 195.315 6.91 219.955 7.12 ;
        LAYER Metal2 ;
            RECT 182.78 4.345 182.98 6.025 ;
            RECT 195.26 5.57 195.46 6.29 ;
            RECT 169.82 5.315 170.02 6.125 ;
            RECT 182.3 4.345 182.5 5.605 ;
            RECT 184.22 4.345 184.42 5.605 ;
            RECT 184.7 1.955 184.9 5.605 ;
            RECT 189.02 1.435 189.22 2.245 ;
            RECT 163.58 1.435 163.78 2.245 ;
            RECT 183.74 1.955 183.94 3.215 ;
            RECT 144.38 4.055 144.58 6.125 ;
            RECT 118.94 4.895 119.14 6.125 ;
            RECT 185.18 4.345 185.38 5.185 ;
            RECT 138.14 1.435 138.34 2.665 ;
            RECT 187.1 2.375 187.3 3.215 ;
            RECT 112.7 1.435 112.9 3.505 ;
            RECT 79.1 1.435 79.3 2.245 ;
            RECT 85.34 1.955 85.54 6.445 ;
            RECT 188.54 4.345 188.74 6.445 ;
            RECT 45.5 1.435 45.7 2.245 ;
            RECT 51.74 1.955 51.94 6.865 ;
            RECT 188.06 4.345 188.26 6.865 ;
            RECT 26.3 3.635 26.5 6.125 ;
            RECT 0.86 4.475 1.06 6.125 ;
            RECT 189.5 4.345 189.7 4.765 ;
            RECT 24.86 1.435 25.06 7.285 ;
            RECT 26.78 6.715 26.98 7.44 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.26 1.06 3.085 ;
            RECT 3.74 2.26 3.94 3.085 ;
            RECT 117.02 1.535 117.22 6.125 ;
            RECT 193.82 1.535 194.02 7.285 ;
            RECT 195.74 6.715 195.94 7.44 ;
            RECT 83.42 1.115 83.62 6.125 ;
            RECT 187.58 0.275 187.78 1.405 ;
            RECT 189.5 0.275 189.7 1.405 ;
            RECT 110.78 1.435 110.98 6.025 ;
            RECT 142.94 5.735 143.14 7.285 ;
            RECT 144.86 5.735 145.06 7.285 ;
            RECT 77.18 1.435 77.38 2.665 ;
            RECT 136.7 0.275 136.9 2.665 ;
            RECT 138.62 0.275 138.82 2.245 ;
            RECT 49.82 5.73 50.02 6.45 ;
            RECT 52.22 6.155 52.42 7.285 ;
            RECT 85.82 6.715 86.02 7.44 ;
            RECT 24.38 2.375 24.58 6.125 ;
            RECT 45.98 0.275 46.18 2.665 ;
            RECT 79.58 0.275 79.78 1.405 ;
            RECT 2.3 2.26 2.5 4.345 ;
            RECT 136.22 1.435 136.42 4.345 ;
            RECT 142.46 4.055 142.66 7.285 ;
            RECT 186.14 1.435 186.34 7.285 ;
            RECT 191.42 4.345 191.62 6.125 ;
            RECT 5.18 0.695 5.38 2.665 ;
            RECT 161.66 0.695 161.86 6.025 ;
            RECT 167.9 5.57 168.1 6.29 ;
            RECT 169.34 0.695 169.54 6.025 ;
            RECT 190.94 0.695 191.14 3.215 ;
            RECT 196.22 1.955 196.42 6.125 ;
        LAYER Metal3 ;
            RECT 182.735 5.78 195.505 5.98 ;
            RECT 169.775 5.36 182.545 5.56 ;
            RECT 184.655 2 189.265 2.2 ;
            RECT 184.175 5.36 184.945 5.56 ;
            RECT 163.535 2 183.985 2.2 ;
            RECT 144.335 4.1 185.905 4.3 ;
            RECT 118.895 4.94 185.425 5.14 ;
            RECT 138.095 2.42 187.345 2.62 ;
            RECT 112.655 3.26 186.865 3.46 ;
            RECT 79.055 2 85.585 2.2 ;
            RECT 85.295 6.2 188.785 6.4 ;
            RECT 45.455 2 51.985 2.2 ;
            RECT 51.695 6.62 188.305 6.82 ;
            RECT 26.255 3.68 190.225 3.88 ;
            RECT 0.815 4.52 189.745 4.72 ;
            RECT 24.815 7.04 27.025 7.24 ;
            RECT 116.975 1.58 194.065 1.78 ;
            RECT 193.775 7.04 195.985 7.24 ;
            RECT 83.375 1.16 189.745 1.36 ;
            RECT 110.735 5.78 145.105 5.98 ;
            RECT 136.655 2 138.865 2.2 ;
            RECT 77.135 2.42 136.945 2.62 ;
            RECT 49.775 6.2 52.465 6.4 ;
            RECT 52.175 7.04 86.065 7.24 ;
            RECT 45.935 1.16 79.825 1.36 ;
            RECT 24.335 2.42 46.225 2.62 ;
            RECT 2.255 4.1 142.705 4.3 ;
            RECT 186.095 5.36 191.665 5.56 ;
            RECT 142.415 7.04 186.385 7.24 ;
            RECT 5.135 0.74 161.905 0.94 ;
            RECT 169.295 0.74 191.185 0.94 ;
            RECT 190.895 2 196.465 2.2 ;
            RECT 161.615 5.78 169.585 5.98 ;
    END
END mcml_mux4_x4
END LIBRARY

