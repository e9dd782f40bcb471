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
    SIZE 112.32 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 93.5 3.215 93.7 4.345 ;
        END
    END D0_P
    PIN D0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 93.98 3.215 94.18 4.345 ;
        END
    END D0_N
    PIN D1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 94.94 3.215 95.14 4.345 ;
        END
    END D1_P
    PIN D1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 95.42 3.215 95.62 4.345 ;
        END
    END D1_N
    PIN D2_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 96.38 3.215 96.58 4.345 ;
        END
    END D2_P
    PIN D2_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 96.86 3.215 97.06 4.345 ;
        END
    END D2_N
    PIN D3_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 97.82 3.215 98.02 4.345 ;
        END
    END D3_P
    PIN D3_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 98.3 3.215 98.5 4.345 ;
        END
    END D3_N
    PIN S0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 99.26 3.215 99.46 4.345 ;
        END
    END S0_P
    PIN S0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 99.74 3.215 99.94 4.345 ;
        END
    END S0_N
    PIN S1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 100.7 3.215 100.9 4.345 ;
        END
    END S1_P
    PIN S1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 101.18 3.215 101.38 4.345 ;
        END
    END S1_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 102.14 3.215 102.34 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 102.62 3.215 102.82 4.345 ;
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
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
                RECT 4.065 0 4.225 1.18 ;
                RECT 5.825 0 5.985 1.18 ;
                RECT 7.585 0 7.745 1.18 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 112.32 4 ;
                RECT 0.775 2.97 0.935 3.78 ;
                RECT 3.035 2.97 3.195 3.78 ;
                RECT 5.295 2.97 5.455 3.78 ;
                RECT 7.555 2.97 7.715 3.78 ;
                RECT 9.815 2.97 9.975 3.78 ;
                RECT 10.375 2.97 10.535 3.78 ;
                RECT 12.635 2.97 12.795 3.78 ;
                RECT 14.895 2.97 15.055 3.78 ;
                RECT 17.155 2.97 17.315 3.78 ;
                RECT 19.415 2.97 19.575 3.78 ;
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
            RECT 0.815 1.475 1.245 1.685 ;
            RECT 1.425 0.58 1.585 1.685 ;
            RECT 3.185 0.58 3.345 1.685 ;
            RECT 4.945 0.58 5.105 1.685 ;
            RECT 6.705 0.58 6.865 1.685 ;
            RECT 1.425 1.475 6.865 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 17.475 5.875 17.905 6.085 ;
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
            RECT 1.425 5.875 8.725 6.085 ;
            RECT 9.585 5.875 16.885 6.085 ;
            RECT 0.915 6.91 17.395 7.12 ;
            RECT 8.015 1.475 8.445 1.685 ;
            RECT 32.835 1.475 33.265 1.685 ;
            RECT 8.115 0.44 8.275 1.19 ;
            RECT 8.625 0.93 8.785 1.685 ;
            RECT 9.135 0.44 9.295 1.19 ;
            RECT 9.645 0.93 9.805 1.685 ;
            RECT 10.155 0.44 10.315 1.19 ;
            RECT 10.665 0.93 10.825 1.685 ;
            RECT 11.175 0.44 11.335 1.19 ;
            RECT 11.685 0.93 11.845 1.685 ;
            RECT 12.195 0.44 12.355 1.19 ;
            RECT 12.705 0.93 12.865 1.685 ;
            RECT 13.215 0.44 13.375 1.19 ;
            RECT 13.725 0.93 13.885 1.685 ;
            RECT 14.235 0.44 14.395 1.19 ;
            RECT 14.745 0.93 14.905 1.685 ;
            RECT 15.255 0.44 15.415 1.19 ;
            RECT 15.765 0.93 15.925 1.685 ;
            RECT 16.275 0.44 16.435 1.19 ;
            RECT 16.785 0.93 16.945 1.685 ;
            RECT 17.295 0.44 17.455 1.19 ;
            RECT 17.805 0.93 17.965 1.685 ;
            RECT 18.315 0.44 18.475 1.19 ;
            RECT 18.825 0.93 18.985 1.685 ;
            RECT 19.335 0.44 19.495 1.19 ;
            RECT 19.845 0.93 20.005 1.685 ;
            RECT 20.355 0.44 20.515 1.19 ;
            RECT 20.865 0.93 21.025 1.685 ;
            RECT 21.375 0.44 21.535 1.19 ;
            RECT 21.885 0.93 22.045 1.685 ;
            RECT 22.395 0.44 22.555 1.19 ;
            RECT 22.905 0.93 23.065 1.685 ;
            RECT 23.415 0.44 23.575 1.19 ;
            RECT 23.925 0.93 24.085 1.685 ;
            RECT 24.435 0.44 24.595 1.19 ;
            RECT 24.945 0.93 25.105 1.685 ;
            RECT 25.455 0.44 25.615 1.19 ;
            RECT 25.965 0.93 26.125 1.685 ;
            RECT 26.475 0.44 26.635 1.19 ;
            RECT 26.985 0.93 27.145 1.685 ;
            RECT 27.495 0.44 27.655 1.19 ;
            RECT 28.005 0.93 28.165 1.685 ;
            RECT 28.515 0.44 28.675 1.19 ;
            RECT 29.025 0.93 29.185 1.685 ;
            RECT 29.535 0.44 29.695 1.19 ;
            RECT 30.045 0.93 30.205 1.685 ;
            RECT 30.555 0.44 30.715 1.19 ;
            RECT 31.065 0.93 31.225 1.685 ;
            RECT 31.575 0.44 31.735 1.19 ;
            RECT 32.085 0.93 32.245 1.685 ;
            RECT 32.595 0.44 32.755 1.19 ;
            RECT 8.625 1.475 20.005 1.685 ;
            RECT 20.865 1.475 32.245 1.685 ;
            RECT 8.115 0.44 32.755 0.65 ;
            RECT 18.095 5.875 18.525 6.085 ;
            RECT 42.915 5.875 43.345 6.085 ;
            RECT 18.195 6.37 18.355 7.12 ;
            RECT 18.705 5.875 18.865 6.63 ;
            RECT 19.215 6.37 19.375 7.12 ;
            RECT 19.725 5.875 19.885 6.63 ;
            RECT 20.235 6.37 20.395 7.12 ;
            RECT 20.745 5.875 20.905 6.63 ;
            RECT 21.255 6.37 21.415 7.12 ;
            RECT 21.765 5.875 21.925 6.63 ;
            RECT 22.275 6.37 22.435 7.12 ;
            RECT 22.785 5.875 22.945 6.63 ;
            RECT 23.295 6.37 23.455 7.12 ;
            RECT 23.805 5.875 23.965 6.63 ;
            RECT 24.315 6.37 24.475 7.12 ;
            RECT 24.825 5.875 24.985 6.63 ;
            RECT 25.335 6.37 25.495 7.12 ;
            RECT 25.845 5.875 26.005 6.63 ;
            RECT 26.355 6.37 26.515 7.12 ;
            RECT 26.865 5.875 27.025 6.63 ;
            RECT 27.375 6.37 27.535 7.12 ;
            RECT 27.885 5.875 28.045 6.63 ;
            RECT 28.395 6.37 28.555 7.12 ;
            RECT 28.905 5.875 29.065 6.63 ;
            RECT 29.415 6.37 29.575 7.12 ;
            RECT 29.925 5.875 30.085 6.63 ;
            RECT 30.435 6.37 30.595 7.12 ;
            RECT 30.945 5.875 31.105 6.63 ;
            RECT 31.455 6.37 31.615 7.12 ;
            RECT 31.965 5.875 32.125 6.63 ;
            RECT 32.475 6.37 32.635 7.12 ;
            RECT 32.985 5.875 33.145 6.63 ;
            RECT 33.495 6.37 33.655 7.12 ;
            RECT 34.005 5.875 34.165 6.63 ;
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
            RECT 18.705 5.875 30.085 6.085 ;
            RECT 30.945 5.875 42.325 6.085 ;
            RECT 18.195 6.91 42.835 7.12 ;
            RECT 33.455 1.475 33.885 1.685 ;
            RECT 33.555 0.44 33.715 1.19 ;
            RECT 34.065 0.93 34.225 1.685 ;
            RECT 34.575 0.44 34.735 1.19 ;
            RECT 35.085 0.93 35.245 1.685 ;
            RECT 35.595 0.44 35.755 1.19 ;
            RECT 36.105 0.93 36.265 1.685 ;
            RECT 36.615 0.44 36.775 1.19 ;
            RECT 37.125 0.93 37.285 1.685 ;
            RECT 37.635 0.44 37.795 1.19 ;
            RECT 38.145 0.93 38.305 1.685 ;
            RECT 38.655 0.44 38.815 1.19 ;
            RECT 39.165 0.93 39.325 1.685 ;
            RECT 39.675 0.44 39.835 1.19 ;
            RECT 40.185 0.93 40.345 1.685 ;
            RECT 40.695 0.44 40.855 1.19 ;
            RECT 41.205 0.93 41.365 1.685 ;
            RECT 41.715 0.44 41.875 1.19 ;
            RECT 42.225 0.93 42.385 1.685 ;
            RECT 42.735 0.44 42.895 1.19 ;
            RECT 43.245 0.93 43.405 1.685 ;
            RECT 43.755 0.44 43.915 1.19 ;
            RECT 44.265 0.93 44.425 1.685 ;
            RECT 44.775 0.44 44.935 1.19 ;
            RECT 45.285 0.93 45.445 1.685 ;
            RECT 45.795 0.44 45.955 1.19 ;
            RECT 46.305 0.93 46.465 1.685 ;
            RECT 46.815 0.44 46.975 1.19 ;
            RECT 47.325 0.93 47.485 1.685 ;
            RECT 47.835 0.44 47.995 1.19 ;
            RECT 48.345 0.93 48.505 1.685 ;
            RECT 48.855 0.44 49.015 1.19 ;
            RECT 49.365 0.93 49.525 1.685 ;
            RECT 49.875 0.44 50.035 1.19 ;
            RECT 34.065 1.475 49.525 1.685 ;
            RECT 33.555 0.44 50.035 0.65 ;
            RECT 1.295 2.3 1.725 2.51 ;
            RECT 1.905 2.3 2.065 3.23 ;
            RECT 4.165 2.3 4.325 3.23 ;
            RECT 6.425 2.3 6.585 3.23 ;
            RECT 8.685 2.3 8.845 3.23 ;
            RECT 1.905 2.3 8.845 2.51 ;
            RECT 50.735 1.475 51.165 1.685 ;
            RECT 50.835 0.44 50.995 1.19 ;
            RECT 51.345 0.93 51.505 1.685 ;
            RECT 51.855 0.44 52.015 1.19 ;
            RECT 52.365 0.93 52.525 1.685 ;
            RECT 52.875 0.44 53.035 1.19 ;
            RECT 53.385 0.93 53.545 1.685 ;
            RECT 53.895 0.44 54.055 1.19 ;
            RECT 54.405 0.93 54.565 1.685 ;
            RECT 54.915 0.44 55.075 1.19 ;
            RECT 55.425 0.93 55.585 1.685 ;
            RECT 55.935 0.44 56.095 1.19 ;
            RECT 56.445 0.93 56.605 1.685 ;
            RECT 56.955 0.44 57.115 1.19 ;
            RECT 57.465 0.93 57.625 1.685 ;
            RECT 57.975 0.44 58.135 1.19 ;
            RECT 58.485 0.93 58.645 1.685 ;
            RECT 58.995 0.44 59.155 1.19 ;
            RECT 59.505 0.93 59.665 1.685 ;
            RECT 60.015 0.44 60.175 1.19 ;
            RECT 60.525 0.93 60.685 1.685 ;
            RECT 61.035 0.44 61.195 1.19 ;
            RECT 61.545 0.93 61.705 1.685 ;
            RECT 62.055 0.44 62.215 1.19 ;
            RECT 62.565 0.93 62.725 1.685 ;
            RECT 63.075 0.44 63.235 1.19 ;
            RECT 63.585 0.93 63.745 1.685 ;
            RECT 64.095 0.44 64.255 1.19 ;
            RECT 64.605 0.93 64.765 1.685 ;
            RECT 65.115 0.44 65.275 1.19 ;
            RECT 65.625 0.93 65.785 1.685 ;
            RECT 66.135 0.44 66.295 1.19 ;
            RECT 66.645 0.93 66.805 1.685 ;
            RECT 67.155 0.44 67.315 1.19 ;
            RECT 51.345 1.475 66.805 1.685 ;
            RECT 50.835 0.44 67.315 0.65 ;
            RECT 10.895 2.3 11.325 2.51 ;
            RECT 11.505 2.3 11.665 3.23 ;
            RECT 13.765 2.3 13.925 3.23 ;
            RECT 16.025 2.3 16.185 3.23 ;
            RECT 18.285 2.3 18.445 3.23 ;
            RECT 11.505 2.3 18.445 2.51 ;
            RECT 43.535 5.875 43.965 6.085 ;
            RECT 76.515 5.875 76.945 6.085 ;
            RECT 43.635 6.37 43.795 7.12 ;
            RECT 44.145 5.875 44.305 6.63 ;
            RECT 44.655 6.37 44.815 7.12 ;
            RECT 45.165 5.875 45.325 6.63 ;
            RECT 45.675 6.37 45.835 7.12 ;
            RECT 46.185 5.875 46.345 6.63 ;
            RECT 46.695 6.37 46.855 7.12 ;
            RECT 47.205 5.875 47.365 6.63 ;
            RECT 47.715 6.37 47.875 7.12 ;
            RECT 48.225 5.875 48.385 6.63 ;
            RECT 48.735 6.37 48.895 7.12 ;
            RECT 49.245 5.875 49.405 6.63 ;
            RECT 49.755 6.37 49.915 7.12 ;
            RECT 50.265 5.875 50.425 6.63 ;
            RECT 50.775 6.37 50.935 7.12 ;
            RECT 51.285 5.875 51.445 6.63 ;
            RECT 51.795 6.37 51.955 7.12 ;
            RECT 52.305 5.875 52.465 6.63 ;
            RECT 52.815 6.37 52.975 7.12 ;
            RECT 53.325 5.875 53.485 6.63 ;
            RECT 53.835 6.37 53.995 7.12 ;
            RECT 54.345 5.875 54.505 6.63 ;
            RECT 54.855 6.37 55.015 7.12 ;
            RECT 55.365 5.875 55.525 6.63 ;
            RECT 55.875 6.37 56.035 7.12 ;
            RECT 56.385 5.875 56.545 6.63 ;
            RECT 56.895 6.37 57.055 7.12 ;
            RECT 57.405 5.875 57.565 6.63 ;
            RECT 57.915 6.37 58.075 7.12 ;
            RECT 58.425 5.875 58.585 6.63 ;
            RECT 58.935 6.37 59.095 7.12 ;
            RECT 59.445 5.875 59.605 6.63 ;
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
            RECT 44.145 5.875 59.605 6.085 ;
            RECT 60.465 5.875 75.925 6.085 ;
            RECT 43.635 6.91 76.435 7.12 ;
            RECT 68.015 1.475 68.445 1.685 ;
            RECT 100.995 1.475 101.425 1.685 ;
            RECT 68.115 0.44 68.275 1.19 ;
            RECT 68.625 0.93 68.785 1.685 ;
            RECT 69.135 0.44 69.295 1.19 ;
            RECT 69.645 0.93 69.805 1.685 ;
            RECT 70.155 0.44 70.315 1.19 ;
            RECT 70.665 0.93 70.825 1.685 ;
            RECT 71.175 0.44 71.335 1.19 ;
            RECT 71.685 0.93 71.845 1.685 ;
            RECT 72.195 0.44 72.355 1.19 ;
            RECT 72.705 0.93 72.865 1.685 ;
            RECT 73.215 0.44 73.375 1.19 ;
            RECT 73.725 0.93 73.885 1.685 ;
            RECT 74.235 0.44 74.395 1.19 ;
            RECT 74.745 0.93 74.905 1.685 ;
            RECT 75.255 0.44 75.415 1.19 ;
            RECT 75.765 0.93 75.925 1.685 ;
            RECT 76.275 0.44 76.435 1.19 ;
            RECT 76.785 0.93 76.945 1.685 ;
            RECT 77.295 0.44 77.455 1.19 ;
            RECT 77.805 0.93 77.965 1.685 ;
            RECT 78.315 0.44 78.475 1.19 ;
            RECT 78.825 0.93 78.985 1.685 ;
            RECT 79.335 0.44 79.495 1.19 ;
            RECT 79.845 0.93 80.005 1.685 ;
            RECT 80.355 0.44 80.515 1.19 ;
            RECT 80.865 0.93 81.025 1.685 ;
            RECT 81.375 0.44 81.535 1.19 ;
            RECT 81.885 0.93 82.045 1.685 ;
            RECT 82.395 0.44 82.555 1.19 ;
            RECT 82.905 0.93 83.065 1.685 ;
            RECT 83.415 0.44 83.575 1.19 ;
            RECT 83.925 0.93 84.085 1.685 ;
            RECT 84.435 0.44 84.595 1.19 ;
            RECT 84.945 0.93 85.105 1.685 ;
            RECT 85.455 0.44 85.615 1.19 ;
            RECT 85.965 0.93 86.125 1.685 ;
            RECT 86.475 0.44 86.635 1.19 ;
            RECT 86.985 0.93 87.145 1.685 ;
            RECT 87.495 0.44 87.655 1.19 ;
            RECT 88.005 0.93 88.165 1.685 ;
            RECT 88.515 0.44 88.675 1.19 ;
            RECT 89.025 0.93 89.185 1.685 ;
            RECT 89.535 0.44 89.695 1.19 ;
            RECT 90.045 0.93 90.205 1.685 ;
            RECT 90.555 0.44 90.715 1.19 ;
            RECT 91.065 0.93 91.225 1.685 ;
            RECT 91.575 0.44 91.735 1.19 ;
            RECT 92.085 0.93 92.245 1.685 ;
            RECT 92.595 0.44 92.755 1.19 ;
            RECT 93.105 0.93 93.265 1.685 ;
            RECT 93.615 0.44 93.775 1.19 ;
            RECT 94.125 0.93 94.285 1.685 ;
            RECT 94.635 0.44 94.795 1.19 ;
            RECT 95.145 0.93 95.305 1.685 ;
            RECT 95.655 0.44 95.815 1.19 ;
            RECT 96.165 0.93 96.325 1.685 ;
            RECT 96.675 0.44 96.835 1.19 ;
            RECT 97.185 0.93 97.345 1.685 ;
            RECT 97.695 0.44 97.855 1.19 ;
            RECT 98.205 0.93 98.365 1.685 ;
            RECT 98.715 0.44 98.875 1.19 ;
            RECT 99.225 0.93 99.385 1.685 ;
            RECT 99.735 0.44 99.895 1.19 ;
            RECT 100.245 0.93 100.405 1.685 ;
            RECT 100.755 0.44 100.915 1.19 ;
            RECT 68.625 1.475 84.085 1.685 ;
            RECT 84.945 1.475 100.405 1.685 ;
            RECT 68.115 0.44 100.915 0.65 ;
            RECT 77.135 5.875 77.565 6.085 ;
            RECT 110.115 5.875 110.545 6.085 ;
            RECT 77.235 6.37 77.395 7.12 ;
            RECT 77.745 5.875 77.905 6.63 ;
            RECT 78.255 6.37 78.415 7.12 ;
            RECT 78.765 5.875 78.925 6.63 ;
            RECT 79.275 6.37 79.435 7.12 ;
            RECT 79.785 5.875 79.945 6.63 ;
            RECT 80.295 6.37 80.455 7.12 ;
            RECT 80.805 5.875 80.965 6.63 ;
            RECT 81.315 6.37 81.475 7.12 ;
            RECT 81.825 5.875 81.985 6.63 ;
            RECT 82.335 6.37 82.495 7.12 ;
            RECT 82.845 5.875 83.005 6.63 ;
            RECT 83.355 6.37 83.515 7.12 ;
            RECT 83.865 5.875 84.025 6.63 ;
            RECT 84.375 6.37 84.535 7.12 ;
            RECT 84.885 5.875 85.045 6.63 ;
            RECT 85.395 6.37 85.555 7.12 ;
            RECT 85.905 5.875 86.065 6.63 ;
            RECT 86.415 6.37 86.575 7.12 ;
            RECT 86.925 5.875 87.085 6.63 ;
            RECT 87.435 6.37 87.595 7.12 ;
            RECT 87.945 5.875 88.105 6.63 ;
            RECT 88.455 6.37 88.615 7.12 ;
            RECT 88.965 5.875 89.125 6.63 ;
            RECT 89.475 6.37 89.635 7.12 ;
            RECT 89.985 5.875 90.145 6.63 ;
            RECT 90.495 6.37 90.655 7.12 ;
            RECT 91.005 5.875 91.165 6.63 ;
            RECT 91.515 6.37 91.675 7.12 ;
            RECT 92.025 5.875 92.185 6.63 ;
            RECT 92.535 6.37 92.695 7.12 ;
            RECT 93.045 5.875 93.205 6.63 ;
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
            RECT 77.745 5.875 93.205 6.085 ;
            RECT 94.065 5.875 109.525 6.085 ;
            RECT 77.235 6.91 110.035 7.12 ;
        LAYER Metal2 ;
            RECT 93.98 4.345 94.18 6.445 ;
            RECT 110.3 5.73 110.5 6.45 ;
            RECT 77.18 2.375 77.38 6.125 ;
            RECT 93.5 2.375 93.7 3.215 ;
            RECT 95.42 4.345 95.62 5.185 ;
            RECT 101.18 1.435 101.38 2.245 ;
            RECT 103.1 1.955 103.3 5.185 ;
            RECT 68.06 1.27 68.26 1.99 ;
            RECT 94.94 1.535 95.14 3.215 ;
            RECT 76.7 5.735 76.9 6.865 ;
            RECT 96.86 4.345 97.06 6.865 ;
            RECT 43.58 4.895 43.78 6.125 ;
            RECT 94.46 2.375 94.66 5.185 ;
            RECT 96.38 2.375 96.58 3.215 ;
            RECT 50.78 1.435 50.98 2.245 ;
            RECT 98.3 1.955 98.5 3.215 ;
            RECT 33.5 1.435 33.7 4.345 ;
            RECT 33.02 1.11 33.22 1.83 ;
            RECT 43.1 5.57 43.3 6.29 ;
            RECT 99.74 2.375 99.94 3.215 ;
            RECT 100.22 1.115 100.42 6.025 ;
            RECT 8.06 1.435 8.26 4.765 ;
            RECT 18.14 4.475 18.34 6.125 ;
            RECT 99.26 4.345 99.46 4.765 ;
            RECT 17.66 5.315 17.86 6.125 ;
            RECT 101.18 4.345 101.38 5.605 ;
            RECT 0.86 3.215 1.06 6.125 ;
            RECT 1.82 1.435 2.02 7.285 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.26 1.54 3.085 ;
            RECT 10.94 2.26 11.14 3.085 ;
            RECT 41.66 5.73 41.86 6.45 ;
            RECT 77.66 6.155 77.86 7.285 ;
            RECT 29.66 2.375 29.86 6.125 ;
            RECT 68.54 0.275 68.74 2.665 ;
            RECT 31.58 1.435 31.78 6.865 ;
            RECT 44.06 6.57 44.26 7.29 ;
            RECT 19.58 1.27 19.78 1.99 ;
            RECT 33.98 0.275 34.18 1.825 ;
            RECT 51.26 0.275 51.46 1.825 ;
            RECT 16.22 5.735 16.42 7.285 ;
            RECT 18.62 6.715 18.82 7.44 ;
            RECT 8.06 5.315 8.26 6.125 ;
            RECT 9.02 0.275 9.22 5.605 ;
            RECT 8.54 2.26 8.74 3.925 ;
            RECT 48.86 1.435 49.06 3.925 ;
            RECT 58.94 3.635 59.14 6.125 ;
            RECT 83.42 1.435 83.62 3.925 ;
            RECT 92.54 3.635 92.74 7.285 ;
            RECT 102.62 4.345 102.82 7.285 ;
            RECT 7.58 0.695 7.78 5.185 ;
            RECT 18.14 0.695 18.34 2.665 ;
            RECT 42.62 4.895 42.82 7.285 ;
            RECT 60.86 5.735 61.06 7.285 ;
            RECT 66.14 0.695 66.34 1.825 ;
            RECT 99.74 0.695 99.94 1.825 ;
            RECT 101.66 1.535 101.86 6.125 ;
        LAYER Metal3 ;
            RECT 93.935 6.2 110.545 6.4 ;
            RECT 77.135 2.42 93.745 2.62 ;
            RECT 101.135 2 103.345 2.2 ;
            RECT 95.375 4.94 103.345 5.14 ;
            RECT 68.015 1.58 95.185 1.78 ;
            RECT 76.655 6.62 97.105 6.82 ;
            RECT 94.415 2.42 96.625 2.62 ;
            RECT 43.535 4.94 94.705 5.14 ;
            RECT 50.735 2 98.545 2.2 ;
            RECT 33.455 4.1 98.065 4.3 ;
            RECT 32.975 1.16 100.465 1.36 ;
            RECT 99.695 2.42 100.465 2.62 ;
            RECT 43.055 5.78 100.465 5.98 ;
            RECT 8.015 4.52 99.505 4.72 ;
            RECT 17.615 5.36 101.425 5.56 ;
            RECT 0.815 3.26 100.945 3.46 ;
            RECT 41.615 6.2 77.905 6.4 ;
            RECT 29.615 2.42 68.785 2.62 ;
            RECT 31.535 6.62 44.305 6.82 ;
            RECT 19.535 1.58 51.505 1.78 ;
            RECT 16.175 7.04 18.865 7.24 ;
            RECT 8.015 5.36 9.265 5.56 ;
            RECT 8.495 3.68 92.785 3.88 ;
            RECT 92.495 7.04 102.865 7.24 ;
            RECT 7.535 0.74 99.985 0.94 ;
            RECT 99.695 1.58 101.905 1.78 ;
            RECT 101.615 3.26 102.385 3.46 ;
            RECT 7.535 4.94 42.865 5.14 ;
            RECT 42.575 7.04 61.105 7.24 ;
    END
END mcml_mux4_x4
END LIBRARY

