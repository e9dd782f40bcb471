VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_ao21_x4
    CLASS CORE  ;
    FOREIGN mcml_ao21_x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 69.12 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 39.26 3.215 39.46 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 39.74 3.215 39.94 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 40.7 3.215 40.9 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 41.18 3.215 41.38 4.345 ;
        END
    END B_N
    PIN C_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 42.14 3.215 42.34 4.345 ;
        END
    END C_P
    PIN C_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 42.62 3.215 42.82 4.345 ;
        END
    END C_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 43.58 3.215 43.78 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 44.06 3.215 44.26 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 69.12 0.22 ;
                RECT 0 7.34 69.12 7.78 ;
                RECT 0.09 1.865 69.03 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 68.82 0 69.03 2.075 ;
                RECT 0.09 5.485 69.03 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 68.82 5.59 69.03 7.665 ;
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
                RECT 0 3.56 69.12 4 ;
                RECT 18.095 5.875 18.525 6.085 ;
                RECT 0.775 3.78 0.935 4.59 ;
                RECT 3.035 3.78 3.195 4.59 ;
                RECT 5.295 3.78 5.455 4.59 ;
                RECT 7.555 3.78 7.715 4.59 ;
                RECT 9.815 3.78 9.975 4.59 ;
                RECT 10.375 3.78 10.535 4.59 ;
                RECT 12.635 3.78 12.795 4.59 ;
                RECT 14.895 3.78 15.055 4.59 ;
                RECT 17.155 3.78 17.315 4.59 ;
                RECT 19.415 3.78 19.575 4.59 ;
                RECT 33.455 1.475 33.885 1.685 ;
                RECT 50.735 1.475 51.165 1.685 ;
            LAYER Metal2 ;
                RECT 18.14 5.57 18.34 6.29 ;
                RECT 18.62 1.955 18.82 6.025 ;
                RECT 33.5 1.435 33.7 2.245 ;
                RECT 50.78 1.435 50.98 2.245 ;
            LAYER Metal3 ;
                RECT 18.575 2 51.025 2.2 ;
                RECT 18.095 5.78 18.865 5.98 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 69.12 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 69.12 3.04 ;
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
            RECT 18.705 5.875 30.085 6.085 ;
            RECT 18.195 6.91 30.595 7.12 ;
            RECT 31.055 5.875 31.485 6.085 ;
            RECT 31.155 6.37 31.315 7.12 ;
            RECT 31.665 5.875 31.825 6.63 ;
            RECT 32.175 6.37 32.335 7.12 ;
            RECT 32.685 5.875 32.845 6.63 ;
            RECT 33.195 6.37 33.355 7.12 ;
            RECT 33.705 5.875 33.865 6.63 ;
            RECT 34.215 6.37 34.375 7.12 ;
            RECT 34.725 5.875 34.885 6.63 ;
            RECT 35.235 6.37 35.395 7.12 ;
            RECT 35.745 5.875 35.905 6.63 ;
            RECT 36.255 6.37 36.415 7.12 ;
            RECT 36.765 5.875 36.925 6.63 ;
            RECT 37.275 6.37 37.435 7.12 ;
            RECT 37.785 5.875 37.945 6.63 ;
            RECT 38.295 6.37 38.455 7.12 ;
            RECT 38.805 5.875 38.965 6.63 ;
            RECT 39.315 6.37 39.475 7.12 ;
            RECT 39.825 5.875 39.985 6.63 ;
            RECT 40.335 6.37 40.495 7.12 ;
            RECT 40.845 5.875 41.005 6.63 ;
            RECT 41.355 6.37 41.515 7.12 ;
            RECT 41.865 5.875 42.025 6.63 ;
            RECT 42.375 6.37 42.535 7.12 ;
            RECT 42.885 5.875 43.045 6.63 ;
            RECT 43.395 6.37 43.555 7.12 ;
            RECT 43.905 5.875 44.065 6.63 ;
            RECT 44.415 6.37 44.575 7.12 ;
            RECT 44.925 5.875 45.085 6.63 ;
            RECT 45.435 6.37 45.595 7.12 ;
            RECT 45.945 5.875 46.105 6.63 ;
            RECT 46.455 6.37 46.615 7.12 ;
            RECT 46.965 5.875 47.125 6.63 ;
            RECT 47.475 6.37 47.635 7.12 ;
            RECT 31.665 5.875 47.125 6.085 ;
            RECT 31.155 6.91 47.635 7.12 ;
            RECT 1.295 5.05 1.725 5.26 ;
            RECT 1.905 4.33 2.065 5.26 ;
            RECT 4.165 4.33 4.325 5.26 ;
            RECT 6.425 4.33 6.585 5.26 ;
            RECT 8.685 4.33 8.845 5.26 ;
            RECT 1.905 5.05 8.845 5.26 ;
            RECT 48.335 5.875 48.765 6.085 ;
            RECT 48.435 6.37 48.595 7.12 ;
            RECT 48.945 5.875 49.105 6.63 ;
            RECT 49.455 6.37 49.615 7.12 ;
            RECT 49.965 5.875 50.125 6.63 ;
            RECT 50.475 6.37 50.635 7.12 ;
            RECT 50.985 5.875 51.145 6.63 ;
            RECT 51.495 6.37 51.655 7.12 ;
            RECT 52.005 5.875 52.165 6.63 ;
            RECT 52.515 6.37 52.675 7.12 ;
            RECT 53.025 5.875 53.185 6.63 ;
            RECT 53.535 6.37 53.695 7.12 ;
            RECT 54.045 5.875 54.205 6.63 ;
            RECT 54.555 6.37 54.715 7.12 ;
            RECT 55.065 5.875 55.225 6.63 ;
            RECT 55.575 6.37 55.735 7.12 ;
            RECT 56.085 5.875 56.245 6.63 ;
            RECT 56.595 6.37 56.755 7.12 ;
            RECT 57.105 5.875 57.265 6.63 ;
            RECT 57.615 6.37 57.775 7.12 ;
            RECT 58.125 5.875 58.285 6.63 ;
            RECT 58.635 6.37 58.795 7.12 ;
            RECT 59.145 5.875 59.305 6.63 ;
            RECT 59.655 6.37 59.815 7.12 ;
            RECT 60.165 5.875 60.325 6.63 ;
            RECT 60.675 6.37 60.835 7.12 ;
            RECT 61.185 5.875 61.345 6.63 ;
            RECT 61.695 6.37 61.855 7.12 ;
            RECT 62.205 5.875 62.365 6.63 ;
            RECT 62.715 6.37 62.875 7.12 ;
            RECT 63.225 5.875 63.385 6.63 ;
            RECT 63.735 6.37 63.895 7.12 ;
            RECT 64.245 5.875 64.405 6.63 ;
            RECT 64.755 6.37 64.915 7.12 ;
            RECT 48.945 5.875 64.405 6.085 ;
            RECT 48.435 6.91 64.915 7.12 ;
            RECT 10.895 5.05 11.325 5.26 ;
            RECT 11.505 4.33 11.665 5.26 ;
            RECT 13.765 4.33 13.925 5.26 ;
            RECT 16.025 4.33 16.185 5.26 ;
            RECT 18.285 4.33 18.445 5.26 ;
            RECT 11.505 5.05 18.445 5.26 ;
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
        LAYER Metal2 ;
            RECT 48.38 3.215 48.58 6.125 ;
            RECT 31.1 5.57 31.3 6.29 ;
            RECT 39.26 4.345 39.46 6.025 ;
            RECT 33.02 1.11 33.22 1.83 ;
            RECT 41.18 1.115 41.38 3.215 ;
            RECT 8.06 1.435 8.26 4.765 ;
            RECT 40.7 4.345 40.9 4.765 ;
            RECT 17.66 5.735 17.86 6.865 ;
            RECT 42.62 4.345 42.82 6.865 ;
            RECT 0.86 2.375 1.06 6.125 ;
            RECT 42.14 2.375 42.34 3.215 ;
            RECT 1.82 1.435 2.02 7.285 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.795 1.54 5.3 ;
            RECT 10.94 2.795 11.14 5.3 ;
            RECT 29.66 3.215 29.86 6.125 ;
            RECT 33.98 0.275 34.18 3.505 ;
            RECT 9.98 0.275 10.18 6.125 ;
            RECT 19.58 1.435 19.78 5.605 ;
            RECT 31.58 5.315 31.78 7.285 ;
            RECT 48.86 6.715 49.06 7.44 ;
            RECT 8.06 5.735 8.26 7.285 ;
            RECT 18.62 6.715 18.82 7.44 ;
            RECT 31.58 0.695 31.78 1.825 ;
            RECT 51.26 0.27 51.46 0.99 ;
            RECT 8.54 1.535 8.74 6.445 ;
            RECT 32.06 5.73 32.26 6.45 ;
            RECT 44.06 1.435 44.26 3.215 ;
            RECT 18.14 4.055 18.34 5.3 ;
            RECT 49.34 4.055 49.54 6.125 ;
            RECT 51.74 1.435 51.94 4.345 ;
        LAYER Metal3 ;
            RECT 39.695 3.26 48.625 3.46 ;
            RECT 31.055 5.78 39.505 5.98 ;
            RECT 32.975 1.16 41.425 1.36 ;
            RECT 8.015 4.52 40.945 4.72 ;
            RECT 17.615 6.62 42.865 6.82 ;
            RECT 0.815 2.42 42.385 2.62 ;
            RECT 29.615 3.26 34.225 3.46 ;
            RECT 19.535 5.36 31.825 5.56 ;
            RECT 31.535 7.04 49.105 7.24 ;
            RECT 8.015 7.04 18.865 7.24 ;
            RECT 31.535 0.74 51.505 0.94 ;
            RECT 8.495 1.58 44.305 1.78 ;
            RECT 8.495 6.2 32.305 6.4 ;
            RECT 18.095 4.1 51.985 4.3 ;
    END
END mcml_ao21_x4
END LIBRARY

