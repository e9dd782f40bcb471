VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_mux4_x8
    CLASS CORE  ;
    FOREIGN mcml_mux4_x8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 217.44 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 183.26 3.215 183.46 4.345 ;
        END
    END D0_P
    PIN D0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 183.74 3.215 183.94 4.345 ;
        END
    END D0_N
    PIN D1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 184.7 3.215 184.9 4.345 ;
        END
    END D1_P
    PIN D1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 185.18 3.215 185.38 4.345 ;
        END
    END D1_N
    PIN D2_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 186.14 3.215 186.34 4.345 ;
        END
    END D2_P
    PIN D2_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 186.62 3.215 186.82 4.345 ;
        END
    END D2_N
    PIN D3_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 187.58 3.215 187.78 4.345 ;
        END
    END D3_P
    PIN D3_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 188.06 3.215 188.26 4.345 ;
        END
    END D3_N
    PIN S0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 189.02 3.215 189.22 4.345 ;
        END
    END S0_P
    PIN S0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 189.5 3.215 189.7 4.345 ;
        END
    END S0_N
    PIN S1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 190.46 3.215 190.66 4.345 ;
        END
    END S1_P
    PIN S1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 190.94 3.215 191.14 4.345 ;
        END
    END S1_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 191.9 3.215 192.1 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 192.38 3.215 192.58 4.345 ;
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
                RECT 0 3.56 217.44 4 ;
                RECT 0.775 2.97 0.935 3.78 ;
                RECT 3.035 2.97 3.195 3.78 ;
                RECT 5.295 2.97 5.455 3.78 ;
                RECT 7.555 2.97 7.715 3.78 ;
                RECT 9.815 2.97 9.975 3.78 ;
                RECT 12.075 2.97 12.235 3.78 ;
                RECT 14.335 2.97 14.495 3.78 ;
                RECT 16.595 2.97 16.755 3.78 ;
                RECT 18.855 2.97 19.015 3.78 ;
                RECT 19.495 2.97 19.655 3.78 ;
                RECT 21.755 2.97 21.915 3.78 ;
                RECT 24.015 2.97 24.175 3.78 ;
                RECT 26.275 2.97 26.435 3.78 ;
                RECT 28.535 2.97 28.695 3.78 ;
                RECT 30.795 2.97 30.955 3.78 ;
                RECT 33.055 2.97 33.215 3.78 ;
                RECT 35.315 2.97 35.475 3.78 ;
                RECT 37.575 2.97 37.735 3.78 ;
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
            RECT 34.415 5.875 34.845 6.085 ;
            RECT 83.715 5.875 84.145 6.085 ;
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
            RECT 59.505 5.875 59.665 6.63 ;
            RECT 60.015 6.37 60.175 7.12 ;
            RECT 60.525 5.875 60.685 6.63 ;
            RECT 61.035 6.37 61.195 7.12 ;
            RECT 61.545 5.875 61.705 6.63 ;
            RECT 62.055 6.37 62.215 7.12 ;
            RECT 62.565 5.875 62.725 6.63 ;
            RECT 63.075 6.37 63.235 7.12 ;
            RECT 63.585 5.875 63.745 6.63 ;
            RECT 64.095 6.37 64.255 7.12 ;
            RECT 64.605 5.875 64.765 6.63 ;
            RECT 65.115 6.37 65.275 7.12 ;
            RECT 65.625 5.875 65.785 6.63 ;
            RECT 66.135 6.37 66.295 7.12 ;
            RECT 66.645 5.875 66.805 6.63 ;
            RECT 67.155 6.37 67.315 7.12 ;
            RECT 67.665 5.875 67.825 6.63 ;
            RECT 68.175 6.37 68.335 7.12 ;
            RECT 68.685 5.875 68.845 6.63 ;
            RECT 69.195 6.37 69.355 7.12 ;
            RECT 69.705 5.875 69.865 6.63 ;
            RECT 70.215 6.37 70.375 7.12 ;
            RECT 70.725 5.875 70.885 6.63 ;
            RECT 71.235 6.37 71.395 7.12 ;
            RECT 71.745 5.875 71.905 6.63 ;
            RECT 72.255 6.37 72.415 7.12 ;
            RECT 72.765 5.875 72.925 6.63 ;
            RECT 73.275 6.37 73.435 7.12 ;
            RECT 73.785 5.875 73.945 6.63 ;
            RECT 74.295 6.37 74.455 7.12 ;
            RECT 74.805 5.875 74.965 6.63 ;
            RECT 75.315 6.37 75.475 7.12 ;
            RECT 75.825 5.875 75.985 6.63 ;
            RECT 76.335 6.37 76.495 7.12 ;
            RECT 76.845 5.875 77.005 6.63 ;
            RECT 77.355 6.37 77.515 7.12 ;
            RECT 77.865 5.875 78.025 6.63 ;
            RECT 78.375 6.37 78.535 7.12 ;
            RECT 78.885 5.875 79.045 6.63 ;
            RECT 79.395 6.37 79.555 7.12 ;
            RECT 79.905 5.875 80.065 6.63 ;
            RECT 80.415 6.37 80.575 7.12 ;
            RECT 80.925 5.875 81.085 6.63 ;
            RECT 81.435 6.37 81.595 7.12 ;
            RECT 81.945 5.875 82.105 6.63 ;
            RECT 82.455 6.37 82.615 7.12 ;
            RECT 82.965 5.875 83.125 6.63 ;
            RECT 83.475 6.37 83.635 7.12 ;
            RECT 35.025 5.875 58.645 6.085 ;
            RECT 59.505 5.875 83.125 6.085 ;
            RECT 34.515 6.91 83.635 7.12 ;
            RECT 65.135 1.475 65.565 1.685 ;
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
            RECT 1.295 2.3 1.725 2.51 ;
            RECT 1.905 2.3 2.065 3.23 ;
            RECT 4.165 2.3 4.325 3.23 ;
            RECT 6.425 2.3 6.585 3.23 ;
            RECT 8.685 2.3 8.845 3.23 ;
            RECT 10.945 2.3 11.105 3.23 ;
            RECT 13.205 2.3 13.365 3.23 ;
            RECT 15.465 2.3 15.625 3.23 ;
            RECT 17.725 2.3 17.885 3.23 ;
            RECT 1.905 2.3 17.885 2.51 ;
            RECT 98.735 1.475 99.165 1.685 ;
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
            RECT 20.015 2.3 20.445 2.51 ;
            RECT 20.625 2.3 20.785 3.23 ;
            RECT 22.885 2.3 23.045 3.23 ;
            RECT 25.145 2.3 25.305 3.23 ;
            RECT 27.405 2.3 27.565 3.23 ;
            RECT 29.665 2.3 29.825 3.23 ;
            RECT 31.925 2.3 32.085 3.23 ;
            RECT 34.185 2.3 34.345 3.23 ;
            RECT 36.445 2.3 36.605 3.23 ;
            RECT 20.625 2.3 36.605 2.51 ;
            RECT 84.335 5.875 84.765 6.085 ;
            RECT 149.955 5.875 150.385 6.085 ;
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
            RECT 93.105 5.875 93.265 6.63 ;
            RECT 93.615 6.37 93.775 7.12 ;
            RECT 94.125 5.875 94.285 6.63 ;
            RECT 94.635 6.37 94.795 7.12 ;
            RECT 95.145 5.875 95.305 6.63 ;
            RECT 95.655 6.37 95.815 7.12 ;
            RECT 96.165 5.875 96.325 6.63 ;
            RECT 96.675 6.37 96.835 7.12 ;
            RECT 97.185 5.875 97.345 6.63 ;
            RECT 97.695 6.37 97.855 7.12 ;
            RECT 98.205 5.875 98.365 6.63 ;
            RECT 98.715 6.37 98.875 7.12 ;
            RECT 99.225 5.875 99.385 6.63 ;
            RECT 99.735 6.37 99.895 7.12 ;
            RECT 100.245 5.875 100.405 6.63 ;
            RECT 100.755 6.37 100.915 7.12 ;
            RECT 101.265 5.875 101.425 6.63 ;
            RECT 101.775 6.37 101.935 7.12 ;
            RECT 102.285 5.875 102.445 6.63 ;
            RECT 102.795 6.37 102.955 7.12 ;
            RECT 103.305 5.875 103.465 6.63 ;
            RECT 103.815 6.37 103.975 7.12 ;
            RECT 104.325 5.875 104.485 6.63 ;
            RECT 104.835 6.37 104.995 7.12 ;
            RECT 105.345 5.875 105.505 6.63 ;
            RECT 105.855 6.37 106.015 7.12 ;
            RECT 106.365 5.875 106.525 6.63 ;
            RECT 106.875 6.37 107.035 7.12 ;
            RECT 107.385 5.875 107.545 6.63 ;
            RECT 107.895 6.37 108.055 7.12 ;
            RECT 108.405 5.875 108.565 6.63 ;
            RECT 108.915 6.37 109.075 7.12 ;
            RECT 109.425 5.875 109.585 6.63 ;
            RECT 109.935 6.37 110.095 7.12 ;
            RECT 110.445 5.875 110.605 6.63 ;
            RECT 110.955 6.37 111.115 7.12 ;
            RECT 111.465 5.875 111.625 6.63 ;
            RECT 111.975 6.37 112.135 7.12 ;
            RECT 112.485 5.875 112.645 6.63 ;
            RECT 112.995 6.37 113.155 7.12 ;
            RECT 113.505 5.875 113.665 6.63 ;
            RECT 114.015 6.37 114.175 7.12 ;
            RECT 114.525 5.875 114.685 6.63 ;
            RECT 115.035 6.37 115.195 7.12 ;
            RECT 115.545 5.875 115.705 6.63 ;
            RECT 116.055 6.37 116.215 7.12 ;
            RECT 116.565 5.875 116.725 6.63 ;
            RECT 117.075 6.37 117.235 7.12 ;
            RECT 117.585 5.875 117.745 6.63 ;
            RECT 118.095 6.37 118.255 7.12 ;
            RECT 118.605 5.875 118.765 6.63 ;
            RECT 119.115 6.37 119.275 7.12 ;
            RECT 119.625 5.875 119.785 6.63 ;
            RECT 120.135 6.37 120.295 7.12 ;
            RECT 120.645 5.875 120.805 6.63 ;
            RECT 121.155 6.37 121.315 7.12 ;
            RECT 121.665 5.875 121.825 6.63 ;
            RECT 122.175 6.37 122.335 7.12 ;
            RECT 122.685 5.875 122.845 6.63 ;
            RECT 123.195 6.37 123.355 7.12 ;
            RECT 123.705 5.875 123.865 6.63 ;
            RECT 124.215 6.37 124.375 7.12 ;
            RECT 124.725 5.875 124.885 6.63 ;
            RECT 125.235 6.37 125.395 7.12 ;
            RECT 125.745 5.875 125.905 6.63 ;
            RECT 126.255 6.37 126.415 7.12 ;
            RECT 126.765 5.875 126.925 6.63 ;
            RECT 127.275 6.37 127.435 7.12 ;
            RECT 127.785 5.875 127.945 6.63 ;
            RECT 128.295 6.37 128.455 7.12 ;
            RECT 128.805 5.875 128.965 6.63 ;
            RECT 129.315 6.37 129.475 7.12 ;
            RECT 129.825 5.875 129.985 6.63 ;
            RECT 130.335 6.37 130.495 7.12 ;
            RECT 130.845 5.875 131.005 6.63 ;
            RECT 131.355 6.37 131.515 7.12 ;
            RECT 131.865 5.875 132.025 6.63 ;
            RECT 132.375 6.37 132.535 7.12 ;
            RECT 132.885 5.875 133.045 6.63 ;
            RECT 133.395 6.37 133.555 7.12 ;
            RECT 133.905 5.875 134.065 6.63 ;
            RECT 134.415 6.37 134.575 7.12 ;
            RECT 134.925 5.875 135.085 6.63 ;
            RECT 135.435 6.37 135.595 7.12 ;
            RECT 135.945 5.875 136.105 6.63 ;
            RECT 136.455 6.37 136.615 7.12 ;
            RECT 136.965 5.875 137.125 6.63 ;
            RECT 137.475 6.37 137.635 7.12 ;
            RECT 137.985 5.875 138.145 6.63 ;
            RECT 138.495 6.37 138.655 7.12 ;
            RECT 139.005 5.875 139.165 6.63 ;
            RECT 139.515 6.37 139.675 7.12 ;
            RECT 140.025 5.875 140.185 6.63 ;
            RECT 140.535 6.37 140.695 7.12 ;
            RECT 141.045 5.875 141.205 6.63 ;
            RECT 141.555 6.37 141.715 7.12 ;
            RECT 142.065 5.875 142.225 6.63 ;
            RECT 142.575 6.37 142.735 7.12 ;
            RECT 143.085 5.875 143.245 6.63 ;
            RECT 143.595 6.37 143.755 7.12 ;
            RECT 144.105 5.875 144.265 6.63 ;
            RECT 144.615 6.37 144.775 7.12 ;
            RECT 145.125 5.875 145.285 6.63 ;
            RECT 145.635 6.37 145.795 7.12 ;
            RECT 146.145 5.875 146.305 6.63 ;
            RECT 146.655 6.37 146.815 7.12 ;
            RECT 147.165 5.875 147.325 6.63 ;
            RECT 147.675 6.37 147.835 7.12 ;
            RECT 148.185 5.875 148.345 6.63 ;
            RECT 148.695 6.37 148.855 7.12 ;
            RECT 149.205 5.875 149.365 6.63 ;
            RECT 149.715 6.37 149.875 7.12 ;
            RECT 84.945 5.875 116.725 6.085 ;
            RECT 117.585 5.875 149.365 6.085 ;
            RECT 84.435 6.91 149.875 7.12 ;
            RECT 132.335 1.475 132.765 1.685 ;
            RECT 197.955 1.475 198.385 1.685 ;
            RECT 132.435 0.44 132.595 1.19 ;
            RECT 132.945 0.93 133.105 1.685 ;
            RECT 133.455 0.44 133.615 1.19 ;
            RECT 133.965 0.93 134.125 1.685 ;
            RECT 134.475 0.44 134.635 1.19 ;
            RECT 134.985 0.93 135.145 1.685 ;
            RECT 135.495 0.44 135.655 1.19 ;
            RECT 136.005 0.93 136.165 1.685 ;
            RECT 136.515 0.44 136.675 1.19 ;
            RECT 137.025 0.93 137.185 1.685 ;
            RECT 137.535 0.44 137.695 1.19 ;
            RECT 138.045 0.93 138.205 1.685 ;
            RECT 138.555 0.44 138.715 1.19 ;
            RECT 139.065 0.93 139.225 1.685 ;
            RECT 139.575 0.44 139.735 1.19 ;
            RECT 140.085 0.93 140.245 1.685 ;
            RECT 140.595 0.44 140.755 1.19 ;
            RECT 141.105 0.93 141.265 1.685 ;
            RECT 141.615 0.44 141.775 1.19 ;
            RECT 142.125 0.93 142.285 1.685 ;
            RECT 142.635 0.44 142.795 1.19 ;
            RECT 143.145 0.93 143.305 1.685 ;
            RECT 143.655 0.44 143.815 1.19 ;
            RECT 144.165 0.93 144.325 1.685 ;
            RECT 144.675 0.44 144.835 1.19 ;
            RECT 145.185 0.93 145.345 1.685 ;
            RECT 145.695 0.44 145.855 1.19 ;
            RECT 146.205 0.93 146.365 1.685 ;
            RECT 146.715 0.44 146.875 1.19 ;
            RECT 147.225 0.93 147.385 1.685 ;
            RECT 147.735 0.44 147.895 1.19 ;
            RECT 148.245 0.93 148.405 1.685 ;
            RECT 148.755 0.44 148.915 1.19 ;
            RECT 149.265 0.93 149.425 1.685 ;
            RECT 149.775 0.44 149.935 1.19 ;
            RECT 150.285 0.93 150.445 1.685 ;
            RECT 150.795 0.44 150.955 1.19 ;
            RECT 151.305 0.93 151.465 1.685 ;
            RECT 151.815 0.44 151.975 1.19 ;
            RECT 152.325 0.93 152.485 1.685 ;
            RECT 152.835 0.44 152.995 1.19 ;
            RECT 153.345 0.93 153.505 1.685 ;
            RECT 153.855 0.44 154.015 1.19 ;
            RECT 154.365 0.93 154.525 1.685 ;
            RECT 154.875 0.44 155.035 1.19 ;
            RECT 155.385 0.93 155.545 1.685 ;
            RECT 155.895 0.44 156.055 1.19 ;
            RECT 156.405 0.93 156.565 1.685 ;
            RECT 156.915 0.44 157.075 1.19 ;
            RECT 157.425 0.93 157.585 1.685 ;
            RECT 157.935 0.44 158.095 1.19 ;
            RECT 158.445 0.93 158.605 1.685 ;
            RECT 158.955 0.44 159.115 1.19 ;
            RECT 159.465 0.93 159.625 1.685 ;
            RECT 159.975 0.44 160.135 1.19 ;
            RECT 160.485 0.93 160.645 1.685 ;
            RECT 160.995 0.44 161.155 1.19 ;
            RECT 161.505 0.93 161.665 1.685 ;
            RECT 162.015 0.44 162.175 1.19 ;
            RECT 162.525 0.93 162.685 1.685 ;
            RECT 163.035 0.44 163.195 1.19 ;
            RECT 163.545 0.93 163.705 1.685 ;
            RECT 164.055 0.44 164.215 1.19 ;
            RECT 164.565 0.93 164.725 1.685 ;
            RECT 165.075 0.44 165.235 1.19 ;
            RECT 165.585 0.93 165.745 1.685 ;
            RECT 166.095 0.44 166.255 1.19 ;
            RECT 166.605 0.93 166.765 1.685 ;
            RECT 167.115 0.44 167.275 1.19 ;
            RECT 167.625 0.93 167.785 1.685 ;
            RECT 168.135 0.44 168.295 1.19 ;
            RECT 168.645 0.93 168.805 1.685 ;
            RECT 169.155 0.44 169.315 1.19 ;
            RECT 169.665 0.93 169.825 1.685 ;
            RECT 170.175 0.44 170.335 1.19 ;
            RECT 170.685 0.93 170.845 1.685 ;
            RECT 171.195 0.44 171.355 1.19 ;
            RECT 171.705 0.93 171.865 1.685 ;
            RECT 172.215 0.44 172.375 1.19 ;
            RECT 172.725 0.93 172.885 1.685 ;
            RECT 173.235 0.44 173.395 1.19 ;
            RECT 173.745 0.93 173.905 1.685 ;
            RECT 174.255 0.44 174.415 1.19 ;
            RECT 174.765 0.93 174.925 1.685 ;
            RECT 175.275 0.44 175.435 1.19 ;
            RECT 175.785 0.93 175.945 1.685 ;
            RECT 176.295 0.44 176.455 1.19 ;
            RECT 176.805 0.93 176.965 1.685 ;
            RECT 177.315 0.44 177.475 1.19 ;
            RECT 177.825 0.93 177.985 1.685 ;
            RECT 178.335 0.44 178.495 1.19 ;
            RECT 178.845 0.93 179.005 1.685 ;
            RECT 179.355 0.44 179.515 1.19 ;
            RECT 179.865 0.93 180.025 1.685 ;
            RECT 180.375 0.44 180.535 1.19 ;
            RECT 180.885 0.93 181.045 1.685 ;
            RECT 181.395 0.44 181.555 1.19 ;
            RECT 181.905 0.93 182.065 1.685 ;
            RECT 182.415 0.44 182.575 1.19 ;
            RECT 182.925 0.93 183.085 1.685 ;
            RECT 183.435 0.44 183.595 1.19 ;
            RECT 183.945 0.93 184.105 1.685 ;
            RECT 184.455 0.44 184.615 1.19 ;
            RECT 184.965 0.93 185.125 1.685 ;
            RECT 185.475 0.44 185.635 1.19 ;
            RECT 185.985 0.93 186.145 1.685 ;
            RECT 186.495 0.44 186.655 1.19 ;
            RECT 187.005 0.93 187.165 1.685 ;
            RECT 187.515 0.44 187.675 1.19 ;
            RECT 188.025 0.93 188.185 1.685 ;
            RECT 188.535 0.44 188.695 1.19 ;
            RECT 189.045 0.93 189.205 1.685 ;
            RECT 189.555 0.44 189.715 1.19 ;
            RECT 190.065 0.93 190.225 1.685 ;
            RECT 190.575 0.44 190.735 1.19 ;
            RECT 191.085 0.93 191.245 1.685 ;
            RECT 191.595 0.44 191.755 1.19 ;
            RECT 192.105 0.93 192.265 1.685 ;
            RECT 192.615 0.44 192.775 1.19 ;
            RECT 193.125 0.93 193.285 1.685 ;
            RECT 193.635 0.44 193.795 1.19 ;
            RECT 194.145 0.93 194.305 1.685 ;
            RECT 194.655 0.44 194.815 1.19 ;
            RECT 195.165 0.93 195.325 1.685 ;
            RECT 195.675 0.44 195.835 1.19 ;
            RECT 196.185 0.93 196.345 1.685 ;
            RECT 196.695 0.44 196.855 1.19 ;
            RECT 197.205 0.93 197.365 1.685 ;
            RECT 197.715 0.44 197.875 1.19 ;
            RECT 132.945 1.475 164.725 1.685 ;
            RECT 165.585 1.475 197.365 1.685 ;
            RECT 132.435 0.44 197.875 0.65 ;
            RECT 150.575 5.875 151.005 6.085 ;
            RECT 216.195 5.875 216.625 6.085 ;
            RECT 150.675 6.37 150.835 7.12 ;
            RECT 151.185 5.875 151.345 6.63 ;
            RECT 151.695 6.37 151.855 7.12 ;
            RECT 152.205 5.875 152.365 6.63 ;
            RECT 152.715 6.37 152.875 7.12 ;
            RECT 153.225 5.875 153.385 6.63 ;
            RECT 153.735 6.37 153.895 7.12 ;
            RECT 154.245 5.875 154.405 6.63 ;
            RECT 154.755 6.37 154.915 7.12 ;
            RECT 155.265 5.875 155.425 6.63 ;
            RECT 155.775 6.37 155.935 7.12 ;
            RECT 156.285 5.875 156.445 6.63 ;
            RECT 156.795 6.37 156.955 7.12 ;
            RECT 157.305 5.875 157.465 6.63 ;
            RECT 157.815 6.37 157.975 7.12 ;
            RECT 158.325 5.875 158.485 6.63 ;
            RECT 158.835 6.37 158.995 7.12 ;
            RECT 159.345 5.875 159.505 6.63 ;
            RECT 159.855 6.37 160.015 7.12 ;
            RECT 160.365 5.875 160.525 6.63 ;
            RECT 160.875 6.37 161.035 7.12 ;
            RECT 161.385 5.875 161.545 6.63 ;
            RECT 161.895 6.37 162.055 7.12 ;
            RECT 162.405 5.875 162.565 6.63 ;
            RECT 162.915 6.37 163.075 7.12 ;
            RECT 163.425 5.875 163.585 6.63 ;
            RECT 163.935 6.37 164.095 7.12 ;
            RECT 164.445 5.875 164.605 6.63 ;
            RECT 164.955 6.37 165.115 7.12 ;
            RECT 165.465 5.875 165.625 6.63 ;
            RECT 165.975 6.37 166.135 7.12 ;
            RECT 166.485 5.875 166.645 6.63 ;
            RECT 166.995 6.37 167.155 7.12 ;
            RECT 167.505 5.875 167.665 6.63 ;
            RECT 168.015 6.37 168.175 7.12 ;
            RECT 168.525 5.875 168.685 6.63 ;
            RECT 169.035 6.37 169.195 7.12 ;
            RECT 169.545 5.875 169.705 6.63 ;
            RECT 170.055 6.37 170.215 7.12 ;
            RECT 170.565 5.875 170.725 6.63 ;
            RECT 171.075 6.37 171.235 7.12 ;
            RECT 171.585 5.875 171.745 6.63 ;
            RECT 172.095 6.37 172.255 7.12 ;
            RECT 172.605 5.875 172.765 6.63 ;
            RECT 173.115 6.37 173.275 7.12 ;
            RECT 173.625 5.875 173.785 6.63 ;
            RECT 174.135 6.37 174.295 7.12 ;
            RECT 174.645 5.875 174.805 6.63 ;
            RECT 175.155 6.37 175.315 7.12 ;
            RECT 175.665 5.875 175.825 6.63 ;
            RECT 176.175 6.37 176.335 7.12 ;
            RECT 176.685 5.875 176.845 6.63 ;
            RECT 177.195 6.37 177.355 7.12 ;
            RECT 177.705 5.875 177.865 6.63 ;
            RECT 178.215 6.37 178.375 7.12 ;
            RECT 178.725 5.875 178.885 6.63 ;
            RECT 179.235 6.37 179.395 7.12 ;
            RECT 179.745 5.875 179.905 6.63 ;
            RECT 180.255 6.37 180.415 7.12 ;
            RECT 180.765 5.875 180.925 6.63 ;
            RECT 181.275 6.37 181.435 7.12 ;
            RECT 181.785 5.875 181.945 6.63 ;
            RECT 182.295 6.37 182.455 7.12 ;
            RECT 182.805 5.875 182.965 6.63 ;
            RECT 183.315 6.37 183.475 7.12 ;
            RECT 183.825 5.875 183.985 6.63 ;
            RECT 184.335 6.37 184.495 7.12 ;
            RECT 184.845 5.875 185.005 6.63 ;
            RECT 185.355 6.37 185.515 7.12 ;
            RECT 185.865 5.875 186.025 6.63 ;
            RECT 186.375 6.37 186.535 7.12 ;
            RECT 186.885 5.875 187.045 6.63 ;
            RECT 187.395 6.37 187.555 7.12 ;
            RECT 187.905 5.875 188.065 6.63 ;
            RECT 188.415 6.37 188.575 7.12 ;
            RECT 188.925 5.875 189.085 6.63 ;
            RECT 189.435 6.37 189.595 7.12 ;
            RECT 189.945 5.875 190.105 6.63 ;
            RECT 190.455 6.37 190.615 7.12 ;
            RECT 190.965 5.875 191.125 6.63 ;
            RECT 191.475 6.37 191.635 7.12 ;
            RECT 191.985 5.875 192.145 6.63 ;
            RECT 192.495 6.37 192.655 7.12 ;
            RECT 193.005 5.875 193.165 6.63 ;
            RECT 193.515 6.37 193.675 7.12 ;
            RECT 194.025 5.875 194.185 6.63 ;
            RECT 194.535 6.37 194.695 7.12 ;
            RECT 195.045 5.875 195.205 6.63 ;
            RECT 195.555 6.37 195.715 7.12 ;
            RECT 196.065 5.875 196.225 6.63 ;
            RECT 196.575 6.37 196.735 7.12 ;
            RECT 197.085 5.875 197.245 6.63 ;
            RECT 197.595 6.37 197.755 7.12 ;
            RECT 198.105 5.875 198.265 6.63 ;
            RECT 198.615 6.37 198.775 7.12 ;
            RECT 199.125 5.875 199.285 6.63 ;
            RECT 199.635 6.37 199.795 7.12 ;
            RECT 200.145 5.875 200.305 6.63 ;
            RECT 200.655 6.37 200.815 7.12 ;
            RECT 201.165 5.875 201.325 6.63 ;
            RECT 201.675 6.37 201.835 7.12 ;
            RECT 202.185 5.875 202.345 6.63 ;
            RECT 202.695 6.37 202.855 7.12 ;
            RECT 203.205 5.875 203.365 6.63 ;
            RECT 203.715 6.37 203.875 7.12 ;
            RECT 204.225 5.875 204.385 6.63 ;
            RECT 204.735 6.37 204.895 7.12 ;
            RECT 205.245 5.875 205.405 6.63 ;
            RECT 205.755 6.37 205.915 7.12 ;
            RECT 206.265 5.875 206.425 6.63 ;
            RECT 206.775 6.37 206.935 7.12 ;
            RECT 207.285 5.875 207.445 6.63 ;
            RECT 207.795 6.37 207.955 7.12 ;
            RECT 208.305 5.875 208.465 6.63 ;
            RECT 208.815 6.37 208.975 7.12 ;
            RECT 209.325 5.875 209.485 6.63 ;
            RECT 209.835 6.37 209.995 7.12 ;
            RECT 210.345 5.875 210.505 6.63 ;
            RECT 210.855 6.37 211.015 7.12 ;
            RECT 211.365 5.875 211.525 6.63 ;
            RECT 211.875 6.37 212.035 7.12 ;
            RECT 212.385 5.875 212.545 6.63 ;
            RECT 212.895 6.37 213.055 7.12 ;
            RECT 213.405 5.875 213.565 6.63 ;
            RECT 213.915 6.37 214.075 7.12 ;
            RECT 214.425 5.875 214.585 6.63 ;
            RECT 214.935 6.37 215.095 7.12 ;
            RECT 215.445 5.875 215.605 6.63 ;
            RECT 215.955 6.37 216.115 7.12 ;
            RECT 151.185 5.875 182.965 6.085 ;
            RECT 183.825 5.875 215.605 6.085 ;
            RECT 150.675 6.91 216.115 7.12 ;
        LAYER Metal2 ;
            RECT 183.74 4.345 183.94 6.445 ;
            RECT 216.38 5.73 216.58 6.45 ;
            RECT 150.62 2.375 150.82 6.125 ;
            RECT 183.26 2.375 183.46 3.215 ;
            RECT 185.18 1.115 185.38 3.215 ;
            RECT 198.14 1.11 198.34 1.83 ;
            RECT 132.38 1.435 132.58 5.185 ;
            RECT 184.7 4.345 184.9 5.185 ;
            RECT 150.14 5.735 150.34 6.865 ;
            RECT 186.62 4.345 186.82 6.865 ;
            RECT 84.38 4.895 84.58 6.125 ;
            RECT 100.22 1.115 100.42 5.185 ;
            RECT 184.22 1.115 184.42 2.665 ;
            RECT 186.14 2.375 186.34 3.215 ;
            RECT 98.78 1.435 98.98 2.245 ;
            RECT 188.06 1.955 188.26 3.215 ;
            RECT 65.18 1.435 65.38 4.345 ;
            RECT 64.7 1.27 64.9 1.99 ;
            RECT 83.9 5.57 84.1 6.29 ;
            RECT 189.5 1.535 189.7 3.215 ;
            RECT 189.98 1.955 190.18 6.025 ;
            RECT 15.26 1.435 15.46 4.765 ;
            RECT 34.46 4.475 34.66 6.125 ;
            RECT 189.02 4.345 189.22 4.765 ;
            RECT 33.98 5.315 34.18 6.125 ;
            RECT 190.94 4.345 191.14 5.605 ;
            RECT 0.86 3.215 1.06 6.125 ;
            RECT 1.82 1.435 2.02 7.285 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.26 1.54 3.085 ;
            RECT 20.06 2.26 20.26 3.085 ;
            RECT 82.46 5.73 82.66 6.45 ;
            RECT 151.1 6.155 151.3 7.285 ;
            RECT 57.98 2.375 58.18 6.125 ;
            RECT 132.86 0.275 133.06 2.665 ;
            RECT 63.26 1.435 63.46 6.865 ;
            RECT 84.86 6.57 85.06 7.29 ;
            RECT 38.78 1.11 38.98 1.83 ;
            RECT 65.66 0.275 65.86 1.405 ;
            RECT 99.26 0.275 99.46 1.405 ;
            RECT 32.54 5.735 32.74 7.285 ;
            RECT 34.94 6.715 35.14 7.44 ;
            RECT 16.22 0.275 16.42 6.125 ;
            RECT 17.18 2.26 17.38 3.925 ;
            RECT 96.86 1.435 97.06 3.925 ;
            RECT 116.06 3.635 116.26 6.125 ;
            RECT 164.06 1.435 164.26 3.925 ;
            RECT 182.3 3.635 182.5 7.285 ;
            RECT 192.38 4.345 192.58 7.285 ;
            RECT 15.74 0.695 15.94 5.185 ;
            RECT 35.9 0.695 36.1 2.665 ;
            RECT 83.42 4.895 83.62 7.285 ;
            RECT 117.98 5.735 118.18 7.285 ;
            RECT 130.46 0.695 130.66 1.825 ;
            RECT 191.42 3.215 191.62 6.125 ;
            RECT 191.9 0.695 192.1 3.215 ;
        LAYER Metal3 ;
            RECT 183.695 6.2 216.625 6.4 ;
            RECT 150.575 2.42 183.505 2.62 ;
            RECT 185.135 1.16 198.385 1.36 ;
            RECT 132.335 4.94 184.945 5.14 ;
            RECT 150.095 6.62 186.865 6.82 ;
            RECT 100.175 1.16 184.465 1.36 ;
            RECT 184.175 2.42 186.385 2.62 ;
            RECT 84.335 4.94 100.465 5.14 ;
            RECT 98.735 2 188.305 2.2 ;
            RECT 65.135 4.1 187.825 4.3 ;
            RECT 64.655 1.58 189.745 1.78 ;
            RECT 189.455 2 190.225 2.2 ;
            RECT 83.855 5.78 190.225 5.98 ;
            RECT 15.215 4.52 189.265 4.72 ;
            RECT 33.935 5.36 191.185 5.56 ;
            RECT 0.815 3.26 190.705 3.46 ;
            RECT 82.415 6.2 151.345 6.4 ;
            RECT 57.935 2.42 133.105 2.62 ;
            RECT 63.215 6.62 85.105 6.82 ;
            RECT 38.735 1.16 99.505 1.36 ;
            RECT 32.495 7.04 35.185 7.24 ;
            RECT 17.135 3.68 182.545 3.88 ;
            RECT 182.255 7.04 192.625 7.24 ;
            RECT 15.695 0.74 192.145 0.94 ;
            RECT 191.375 3.26 192.145 3.46 ;
            RECT 15.695 4.94 83.665 5.14 ;
            RECT 83.375 7.04 118.225 7.24 ;
    END
END mcml_mux4_x8
END LIBRARY

