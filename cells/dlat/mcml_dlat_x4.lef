VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_dlat_x4
    CLASS CORE  ;
    FOREIGN mcml_dlat_x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 80.64 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 12.86 3.215 13.06 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 13.34 3.215 13.54 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 39.74 3.215 39.94 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 40.22 3.215 40.42 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 66.62 3.215 66.82 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 67.58 3.215 67.78 4.345 ;
        END
    END Q_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 80.64 0.22 ;
                RECT 0 7.34 80.64 7.78 ;
                RECT 0.09 1.865 80.55 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 80.34 0 80.55 2.075 ;
                RECT 0.09 5.485 80.55 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 80.34 5.59 80.55 7.665 ;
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
                RECT 0 3.56 80.64 4 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 1.985 3.78 2.145 4.64 ;
                RECT 3.105 3.78 3.265 4.64 ;
                RECT 3.745 3.78 3.905 4.64 ;
                RECT 4.865 3.78 5.025 4.64 ;
                RECT 5.985 3.78 6.145 4.64 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 80.64 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 80.64 3.04 ;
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
            RECT 33.795 5.875 34.225 6.085 ;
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
            RECT 17.745 5.875 17.905 6.705 ;
            RECT 18.255 6.445 18.415 7.12 ;
            RECT 18.765 5.875 18.925 6.705 ;
            RECT 19.275 6.445 19.435 7.12 ;
            RECT 19.785 5.875 19.945 6.705 ;
            RECT 20.295 6.445 20.455 7.12 ;
            RECT 20.805 5.875 20.965 6.705 ;
            RECT 21.315 6.445 21.475 7.12 ;
            RECT 21.825 5.875 21.985 6.705 ;
            RECT 22.335 6.445 22.495 7.12 ;
            RECT 22.845 5.875 23.005 6.705 ;
            RECT 23.355 6.445 23.515 7.12 ;
            RECT 23.865 5.875 24.025 6.705 ;
            RECT 24.375 6.445 24.535 7.12 ;
            RECT 24.885 5.875 25.045 6.705 ;
            RECT 25.395 6.445 25.555 7.12 ;
            RECT 25.905 5.875 26.065 6.705 ;
            RECT 26.415 6.445 26.575 7.12 ;
            RECT 26.925 5.875 27.085 6.705 ;
            RECT 27.435 6.445 27.595 7.12 ;
            RECT 27.945 5.875 28.105 6.705 ;
            RECT 28.455 6.445 28.615 7.12 ;
            RECT 28.965 5.875 29.125 6.705 ;
            RECT 29.475 6.445 29.635 7.12 ;
            RECT 29.985 5.875 30.145 6.705 ;
            RECT 30.495 6.445 30.655 7.12 ;
            RECT 31.005 5.875 31.165 6.705 ;
            RECT 31.515 6.445 31.675 7.12 ;
            RECT 32.025 5.875 32.185 6.705 ;
            RECT 32.535 6.445 32.695 7.12 ;
            RECT 33.045 5.875 33.205 6.705 ;
            RECT 33.555 6.445 33.715 7.12 ;
            RECT 1.425 5.875 16.885 6.085 ;
            RECT 17.745 5.875 33.205 6.085 ;
            RECT 0.915 6.91 33.715 7.12 ;
            RECT 34.415 5.875 34.845 6.085 ;
            RECT 34.515 6.415 34.675 7.12 ;
            RECT 35.025 5.875 35.185 6.675 ;
            RECT 35.535 6.415 35.695 7.12 ;
            RECT 36.045 5.875 36.205 6.675 ;
            RECT 36.555 6.415 36.715 7.12 ;
            RECT 37.065 5.875 37.225 6.675 ;
            RECT 37.575 6.415 37.735 7.12 ;
            RECT 38.085 5.875 38.245 6.675 ;
            RECT 38.595 6.415 38.755 7.12 ;
            RECT 39.105 5.875 39.265 6.675 ;
            RECT 39.615 6.415 39.775 7.12 ;
            RECT 40.125 5.875 40.285 6.675 ;
            RECT 40.635 6.415 40.795 7.12 ;
            RECT 41.145 5.875 41.305 6.675 ;
            RECT 41.655 6.415 41.815 7.12 ;
            RECT 42.165 5.875 42.325 6.675 ;
            RECT 42.675 6.415 42.835 7.12 ;
            RECT 43.185 5.875 43.345 6.675 ;
            RECT 43.695 6.415 43.855 7.12 ;
            RECT 44.205 5.875 44.365 6.675 ;
            RECT 44.715 6.415 44.875 7.12 ;
            RECT 45.225 5.875 45.385 6.675 ;
            RECT 45.735 6.415 45.895 7.12 ;
            RECT 46.245 5.875 46.405 6.675 ;
            RECT 46.755 6.415 46.915 7.12 ;
            RECT 35.025 5.875 46.405 6.085 ;
            RECT 34.515 6.91 46.915 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 2.545 4.38 2.705 5.26 ;
            RECT 1.425 5.05 2.705 5.26 ;
            RECT 47.375 5.875 47.805 6.085 ;
            RECT 47.475 6.415 47.635 7.12 ;
            RECT 47.985 5.875 48.145 6.675 ;
            RECT 48.495 6.415 48.655 7.12 ;
            RECT 49.005 5.875 49.165 6.675 ;
            RECT 49.515 6.415 49.675 7.12 ;
            RECT 50.025 5.875 50.185 6.675 ;
            RECT 50.535 6.415 50.695 7.12 ;
            RECT 51.045 5.875 51.205 6.675 ;
            RECT 51.555 6.415 51.715 7.12 ;
            RECT 52.065 5.875 52.225 6.675 ;
            RECT 52.575 6.415 52.735 7.12 ;
            RECT 53.085 5.875 53.245 6.675 ;
            RECT 53.595 6.415 53.755 7.12 ;
            RECT 54.105 5.875 54.265 6.675 ;
            RECT 54.615 6.415 54.775 7.12 ;
            RECT 55.125 5.875 55.285 6.675 ;
            RECT 55.635 6.415 55.795 7.12 ;
            RECT 56.145 5.875 56.305 6.675 ;
            RECT 56.655 6.415 56.815 7.12 ;
            RECT 57.165 5.875 57.325 6.675 ;
            RECT 57.675 6.415 57.835 7.12 ;
            RECT 58.185 5.875 58.345 6.675 ;
            RECT 58.695 6.415 58.855 7.12 ;
            RECT 59.205 5.875 59.365 6.675 ;
            RECT 59.715 6.415 59.875 7.12 ;
            RECT 47.985 5.875 59.365 6.085 ;
            RECT 47.475 6.91 59.875 7.12 ;
            RECT 3.695 5.05 4.125 5.26 ;
            RECT 4.305 4.38 4.465 5.26 ;
            RECT 5.425 4.38 5.585 5.26 ;
            RECT 4.305 5.05 5.585 5.26 ;
            RECT 44.975 1.475 45.405 1.685 ;
            RECT 78.435 1.475 78.865 1.685 ;
            RECT 45.315 0.44 45.475 1.115 ;
            RECT 45.825 0.855 45.985 1.685 ;
            RECT 46.335 0.44 46.495 1.115 ;
            RECT 46.845 0.855 47.005 1.685 ;
            RECT 47.355 0.44 47.515 1.115 ;
            RECT 47.865 0.855 48.025 1.685 ;
            RECT 48.375 0.44 48.535 1.115 ;
            RECT 48.885 0.855 49.045 1.685 ;
            RECT 49.395 0.44 49.555 1.115 ;
            RECT 49.905 0.855 50.065 1.685 ;
            RECT 50.415 0.44 50.575 1.115 ;
            RECT 50.925 0.855 51.085 1.685 ;
            RECT 51.435 0.44 51.595 1.115 ;
            RECT 51.945 0.855 52.105 1.685 ;
            RECT 52.455 0.44 52.615 1.115 ;
            RECT 52.965 0.855 53.125 1.685 ;
            RECT 53.475 0.44 53.635 1.115 ;
            RECT 53.985 0.855 54.145 1.685 ;
            RECT 54.495 0.44 54.655 1.115 ;
            RECT 55.005 0.855 55.165 1.685 ;
            RECT 55.515 0.44 55.675 1.115 ;
            RECT 56.025 0.855 56.185 1.685 ;
            RECT 56.535 0.44 56.695 1.115 ;
            RECT 57.045 0.855 57.205 1.685 ;
            RECT 57.555 0.44 57.715 1.115 ;
            RECT 58.065 0.855 58.225 1.685 ;
            RECT 58.575 0.44 58.735 1.115 ;
            RECT 59.085 0.855 59.245 1.685 ;
            RECT 59.595 0.44 59.755 1.115 ;
            RECT 60.105 0.855 60.265 1.685 ;
            RECT 60.615 0.44 60.775 1.115 ;
            RECT 61.125 0.855 61.285 1.685 ;
            RECT 61.635 0.44 61.795 1.115 ;
            RECT 62.145 0.855 62.305 1.685 ;
            RECT 62.655 0.44 62.815 1.115 ;
            RECT 63.165 0.855 63.325 1.685 ;
            RECT 63.675 0.44 63.835 1.115 ;
            RECT 64.185 0.855 64.345 1.685 ;
            RECT 64.695 0.44 64.855 1.115 ;
            RECT 65.205 0.855 65.365 1.685 ;
            RECT 65.715 0.44 65.875 1.115 ;
            RECT 66.225 0.855 66.385 1.685 ;
            RECT 66.735 0.44 66.895 1.115 ;
            RECT 67.245 0.855 67.405 1.685 ;
            RECT 67.755 0.44 67.915 1.115 ;
            RECT 68.265 0.855 68.425 1.685 ;
            RECT 68.775 0.44 68.935 1.115 ;
            RECT 69.285 0.855 69.445 1.685 ;
            RECT 69.795 0.44 69.955 1.115 ;
            RECT 70.305 0.855 70.465 1.685 ;
            RECT 70.815 0.44 70.975 1.115 ;
            RECT 71.325 0.855 71.485 1.685 ;
            RECT 71.835 0.44 71.995 1.115 ;
            RECT 72.345 0.855 72.505 1.685 ;
            RECT 72.855 0.44 73.015 1.115 ;
            RECT 73.365 0.855 73.525 1.685 ;
            RECT 73.875 0.44 74.035 1.115 ;
            RECT 74.385 0.855 74.545 1.685 ;
            RECT 74.895 0.44 75.055 1.115 ;
            RECT 75.405 0.855 75.565 1.685 ;
            RECT 75.915 0.44 76.075 1.115 ;
            RECT 76.425 0.855 76.585 1.685 ;
            RECT 76.935 0.44 77.095 1.115 ;
            RECT 77.445 0.855 77.605 1.685 ;
            RECT 77.955 0.44 78.115 1.115 ;
            RECT 45.825 1.475 61.285 1.685 ;
            RECT 62.145 1.475 77.605 1.685 ;
            RECT 45.315 0.44 78.115 0.65 ;
        LAYER Metal2 ;
            RECT 33.98 5.735 34.18 7.285 ;
            RECT 40.7 3.215 40.9 7.285 ;
            RECT 0.86 5.73 1.06 6.45 ;
            RECT 16.7 4.055 16.9 6.445 ;
            RECT 13.34 4.345 13.54 4.765 ;
            RECT 47.42 4.475 47.62 6.125 ;
            RECT 12.38 3.215 12.58 6.025 ;
            RECT 34.46 5.57 34.66 6.29 ;
            RECT 1.82 0.695 2.02 5.3 ;
            RECT 45.98 5.735 46.18 7.285 ;
            RECT 60.86 0.695 61.06 1.825 ;
            RECT 67.58 0.695 67.78 3.215 ;
            RECT 67.58 4.345 67.78 7.285 ;
            RECT 78.62 1.435 78.82 3.505 ;
            RECT 5.18 1.955 5.38 5.3 ;
            RECT 45.02 1.435 45.22 3.505 ;
            RECT 58.94 3.215 59.14 6.125 ;
            RECT 66.62 1.435 66.82 3.215 ;
            RECT 66.62 4.345 66.82 6.025 ;
            RECT 2.78 1.435 2.98 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 3.74 2.795 3.94 5.3 ;
            RECT 32.54 2.375 32.74 6.125 ;
            RECT 45.5 0.275 45.7 2.665 ;
            RECT 16.22 5.735 16.42 6.865 ;
            RECT 46.46 6.57 46.66 7.29 ;
            RECT 47.9 6.57 48.1 7.29 ;
        LAYER Metal3 ;
            RECT 40.175 3.26 40.945 3.46 ;
            RECT 33.935 7.04 40.945 7.24 ;
            RECT 16.655 4.1 39.985 4.3 ;
            RECT 0.815 6.2 16.945 6.4 ;
            RECT 13.295 4.52 47.665 4.72 ;
            RECT 12.335 3.26 13.105 3.46 ;
            RECT 12.335 5.78 34.705 5.98 ;
            RECT 1.775 0.74 67.825 0.94 ;
            RECT 67.535 3.26 78.865 3.46 ;
            RECT 45.935 7.04 67.825 7.24 ;
            RECT 5.135 2 45.265 2.2 ;
            RECT 44.975 3.26 59.185 3.46 ;
            RECT 58.895 5.78 66.865 5.98 ;
            RECT 32.495 2.42 45.745 2.62 ;
            RECT 16.175 6.62 48.145 6.82 ;
    END
END mcml_dlat_x4
END LIBRARY

