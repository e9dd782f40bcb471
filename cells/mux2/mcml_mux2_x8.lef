VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_mux2_x8
    CLASS CORE  ;
    FOREIGN mcml_mux2_x8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 69.12 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 50.78 3.215 50.98 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 51.26 3.215 51.46 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 52.22 3.215 52.42 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 52.7 3.215 52.9 4.345 ;
        END
    END B_N
    PIN S_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 53.66 3.215 53.86 4.345 ;
        END
    END S_P
    PIN S_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 54.14 3.215 54.34 4.345 ;
        END
    END S_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 55.1 3.215 55.3 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 55.58 3.215 55.78 4.345 ;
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
                RECT 0 3.56 69.12 4 ;
                RECT 0.775 2.965 0.935 3.78 ;
                RECT 3.035 2.965 3.195 3.78 ;
                RECT 5.295 2.965 5.455 3.78 ;
                RECT 7.555 2.965 7.715 3.78 ;
                RECT 9.815 2.965 9.975 3.78 ;
                RECT 12.075 2.965 12.235 3.78 ;
                RECT 14.335 2.965 14.495 3.78 ;
                RECT 16.595 2.965 16.755 3.78 ;
                RECT 18.855 2.965 19.015 3.78 ;
                RECT 19.495 2.965 19.655 3.78 ;
                RECT 21.755 2.965 21.915 3.78 ;
                RECT 24.015 2.965 24.175 3.78 ;
                RECT 26.275 2.965 26.435 3.78 ;
                RECT 28.535 2.965 28.695 3.78 ;
                RECT 30.795 2.965 30.955 3.78 ;
                RECT 33.055 2.965 33.215 3.78 ;
                RECT 35.315 2.965 35.475 3.78 ;
                RECT 37.575 2.965 37.735 3.78 ;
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
            RECT 15.825 1.475 31.285 1.685 ;
            RECT 15.315 0.44 31.795 0.65 ;
            RECT 1.295 2.3 1.725 2.51 ;
            RECT 1.905 2.3 2.065 3.225 ;
            RECT 4.165 2.3 4.325 3.225 ;
            RECT 6.425 2.3 6.585 3.225 ;
            RECT 8.685 2.3 8.845 3.225 ;
            RECT 10.945 2.3 11.105 3.225 ;
            RECT 13.205 2.3 13.365 3.225 ;
            RECT 15.465 2.3 15.625 3.225 ;
            RECT 17.725 2.3 17.885 3.225 ;
            RECT 1.905 2.3 17.885 2.51 ;
            RECT 32.495 1.475 32.925 1.685 ;
            RECT 32.595 0.44 32.755 1.19 ;
            RECT 33.105 0.93 33.265 1.685 ;
            RECT 33.615 0.44 33.775 1.19 ;
            RECT 34.125 0.93 34.285 1.685 ;
            RECT 34.635 0.44 34.795 1.19 ;
            RECT 35.145 0.93 35.305 1.685 ;
            RECT 35.655 0.44 35.815 1.19 ;
            RECT 36.165 0.93 36.325 1.685 ;
            RECT 36.675 0.44 36.835 1.19 ;
            RECT 37.185 0.93 37.345 1.685 ;
            RECT 37.695 0.44 37.855 1.19 ;
            RECT 38.205 0.93 38.365 1.685 ;
            RECT 38.715 0.44 38.875 1.19 ;
            RECT 39.225 0.93 39.385 1.685 ;
            RECT 39.735 0.44 39.895 1.19 ;
            RECT 40.245 0.93 40.405 1.685 ;
            RECT 40.755 0.44 40.915 1.19 ;
            RECT 41.265 0.93 41.425 1.685 ;
            RECT 41.775 0.44 41.935 1.19 ;
            RECT 42.285 0.93 42.445 1.685 ;
            RECT 42.795 0.44 42.955 1.19 ;
            RECT 43.305 0.93 43.465 1.685 ;
            RECT 43.815 0.44 43.975 1.19 ;
            RECT 44.325 0.93 44.485 1.685 ;
            RECT 44.835 0.44 44.995 1.19 ;
            RECT 45.345 0.93 45.505 1.685 ;
            RECT 45.855 0.44 46.015 1.19 ;
            RECT 46.365 0.93 46.525 1.685 ;
            RECT 46.875 0.44 47.035 1.19 ;
            RECT 47.385 0.93 47.545 1.685 ;
            RECT 47.895 0.44 48.055 1.19 ;
            RECT 48.405 0.93 48.565 1.685 ;
            RECT 48.915 0.44 49.075 1.19 ;
            RECT 33.105 1.475 48.565 1.685 ;
            RECT 32.595 0.44 49.075 0.65 ;
            RECT 20.015 2.3 20.445 2.51 ;
            RECT 20.625 2.3 20.785 3.225 ;
            RECT 22.885 2.3 23.045 3.225 ;
            RECT 25.145 2.3 25.305 3.225 ;
            RECT 27.405 2.3 27.565 3.225 ;
            RECT 29.665 2.3 29.825 3.225 ;
            RECT 31.925 2.3 32.085 3.225 ;
            RECT 34.185 2.3 34.345 3.225 ;
            RECT 36.445 2.3 36.605 3.225 ;
            RECT 20.625 2.3 36.605 2.51 ;
            RECT 34.415 5.875 34.845 6.085 ;
            RECT 67.395 5.875 67.825 6.085 ;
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
            RECT 35.025 5.875 50.485 6.085 ;
            RECT 51.345 5.875 66.805 6.085 ;
            RECT 34.515 6.91 67.315 7.12 ;
        LAYER Metal2 ;
            RECT 51.26 4.345 51.46 6.025 ;
            RECT 67.58 5.57 67.78 6.29 ;
            RECT 34.46 3.215 34.66 6.125 ;
            RECT 32.54 1.435 32.74 2.245 ;
            RECT 52.7 1.955 52.9 3.215 ;
            RECT 15.26 1.435 15.46 4.765 ;
            RECT 52.22 4.345 52.42 4.765 ;
            RECT 33.98 5.315 34.18 6.125 ;
            RECT 54.14 4.345 54.34 5.605 ;
            RECT 0.86 2.375 1.06 6.125 ;
            RECT 51.74 2.375 51.94 3.505 ;
            RECT 1.82 1.435 2.02 7.285 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.26 1.54 3.085 ;
            RECT 20.06 2.26 20.26 3.085 ;
            RECT 32.54 5.735 32.74 7.285 ;
            RECT 34.94 6.715 35.14 7.44 ;
            RECT 15.74 0.275 15.94 6.125 ;
            RECT 33.02 0.27 33.22 0.99 ;
            RECT 17.18 2.26 17.38 4.345 ;
            RECT 30.62 1.435 30.82 4.345 ;
            RECT 49.82 4.055 50.02 6.125 ;
            RECT 35.9 1.535 36.1 2.665 ;
            RECT 47.9 1.27 48.1 1.99 ;
            RECT 56.54 1.535 56.74 6.125 ;
        LAYER Metal3 ;
            RECT 51.215 5.78 67.825 5.98 ;
            RECT 34.415 3.26 51.025 3.46 ;
            RECT 32.495 2 52.945 2.2 ;
            RECT 15.215 4.52 52.465 4.72 ;
            RECT 33.935 5.36 54.385 5.56 ;
            RECT 0.815 2.42 51.985 2.62 ;
            RECT 51.695 3.26 53.905 3.46 ;
            RECT 32.495 7.04 35.185 7.24 ;
            RECT 15.695 0.74 33.265 0.94 ;
            RECT 17.135 4.1 55.825 4.3 ;
            RECT 35.855 1.58 56.785 1.78 ;
            RECT 55.055 3.26 56.785 3.46 ;
    END
END mcml_mux2_x8
END LIBRARY

