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
    SIZE 69.12 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 16.22 3.215 16.42 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 16.7 3.215 16.9 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 17.66 3.215 17.86 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 18.14 3.215 18.34 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 31.58 3.215 31.78 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 32.54 3.215 32.74 4.345 ;
        END
    END Q_N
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
                RECT 0.775 2.96 0.935 3.78 ;
                RECT 3.035 2.96 3.195 3.78 ;
                RECT 5.295 2.96 5.455 3.78 ;
                RECT 7.555 2.96 7.715 3.78 ;
                RECT 9.815 2.96 9.975 3.78 ;
                RECT 10.375 2.96 10.535 3.78 ;
                RECT 12.635 2.96 12.795 3.78 ;
                RECT 14.895 2.96 15.055 3.78 ;
                RECT 17.155 2.96 17.315 3.78 ;
                RECT 19.415 2.96 19.575 3.78 ;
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
            RECT 8.625 1.475 24.085 1.685 ;
            RECT 8.115 0.44 24.595 0.65 ;
            RECT 1.295 2.3 1.725 2.51 ;
            RECT 1.905 2.3 2.065 3.22 ;
            RECT 4.165 2.3 4.325 3.22 ;
            RECT 6.425 2.3 6.585 3.22 ;
            RECT 8.685 2.3 8.845 3.22 ;
            RECT 1.905 2.3 8.845 2.51 ;
            RECT 25.295 1.475 25.725 1.685 ;
            RECT 25.395 0.44 25.555 1.19 ;
            RECT 25.905 0.93 26.065 1.685 ;
            RECT 26.415 0.44 26.575 1.19 ;
            RECT 26.925 0.93 27.085 1.685 ;
            RECT 27.435 0.44 27.595 1.19 ;
            RECT 27.945 0.93 28.105 1.685 ;
            RECT 28.455 0.44 28.615 1.19 ;
            RECT 28.965 0.93 29.125 1.685 ;
            RECT 29.475 0.44 29.635 1.19 ;
            RECT 29.985 0.93 30.145 1.685 ;
            RECT 30.495 0.44 30.655 1.19 ;
            RECT 31.005 0.93 31.165 1.685 ;
            RECT 31.515 0.44 31.675 1.19 ;
            RECT 32.025 0.93 32.185 1.685 ;
            RECT 32.535 0.44 32.695 1.19 ;
            RECT 33.045 0.93 33.205 1.685 ;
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
            RECT 25.905 1.475 41.365 1.685 ;
            RECT 25.395 0.44 41.875 0.65 ;
            RECT 10.895 2.3 11.325 2.51 ;
            RECT 11.505 2.3 11.665 3.22 ;
            RECT 13.765 2.3 13.925 3.22 ;
            RECT 16.025 2.3 16.185 3.22 ;
            RECT 18.285 2.3 18.445 3.22 ;
            RECT 11.505 2.3 18.445 2.51 ;
            RECT 18.095 5.875 18.525 6.085 ;
            RECT 67.875 5.875 68.305 6.085 ;
            RECT 18.435 6.37 18.595 7.12 ;
            RECT 18.945 5.875 19.105 6.63 ;
            RECT 19.455 6.37 19.615 7.12 ;
            RECT 19.965 5.875 20.125 6.63 ;
            RECT 20.475 6.37 20.635 7.12 ;
            RECT 20.985 5.875 21.145 6.63 ;
            RECT 21.495 6.37 21.655 7.12 ;
            RECT 22.005 5.875 22.165 6.63 ;
            RECT 22.515 6.37 22.675 7.12 ;
            RECT 23.025 5.875 23.185 6.63 ;
            RECT 23.535 6.37 23.695 7.12 ;
            RECT 24.045 5.875 24.205 6.63 ;
            RECT 24.555 6.37 24.715 7.12 ;
            RECT 25.065 5.875 25.225 6.63 ;
            RECT 25.575 6.37 25.735 7.12 ;
            RECT 26.085 5.875 26.245 6.63 ;
            RECT 26.595 6.37 26.755 7.12 ;
            RECT 27.105 5.875 27.265 6.63 ;
            RECT 27.615 6.37 27.775 7.12 ;
            RECT 28.125 5.875 28.285 6.63 ;
            RECT 28.635 6.37 28.795 7.12 ;
            RECT 29.145 5.875 29.305 6.63 ;
            RECT 29.655 6.37 29.815 7.12 ;
            RECT 30.165 5.875 30.325 6.63 ;
            RECT 30.675 6.37 30.835 7.12 ;
            RECT 31.185 5.875 31.345 6.63 ;
            RECT 31.695 6.37 31.855 7.12 ;
            RECT 32.205 5.875 32.365 6.63 ;
            RECT 32.715 6.37 32.875 7.12 ;
            RECT 33.225 5.875 33.385 6.63 ;
            RECT 33.735 6.37 33.895 7.12 ;
            RECT 34.245 5.875 34.405 6.63 ;
            RECT 34.755 6.37 34.915 7.12 ;
            RECT 35.265 5.875 35.425 6.63 ;
            RECT 35.775 6.37 35.935 7.12 ;
            RECT 36.285 5.875 36.445 6.63 ;
            RECT 36.795 6.37 36.955 7.12 ;
            RECT 37.305 5.875 37.465 6.63 ;
            RECT 37.815 6.37 37.975 7.12 ;
            RECT 38.325 5.875 38.485 6.63 ;
            RECT 38.835 6.37 38.995 7.12 ;
            RECT 39.345 5.875 39.505 6.63 ;
            RECT 39.855 6.37 40.015 7.12 ;
            RECT 40.365 5.875 40.525 6.63 ;
            RECT 40.875 6.37 41.035 7.12 ;
            RECT 41.385 5.875 41.545 6.63 ;
            RECT 41.895 6.37 42.055 7.12 ;
            RECT 42.405 5.875 42.565 6.63 ;
            RECT 42.915 6.37 43.075 7.12 ;
            RECT 43.425 5.875 43.585 6.63 ;
            RECT 43.935 6.37 44.095 7.12 ;
            RECT 44.445 5.875 44.605 6.63 ;
            RECT 44.955 6.37 45.115 7.12 ;
            RECT 45.465 5.875 45.625 6.63 ;
            RECT 45.975 6.37 46.135 7.12 ;
            RECT 46.485 5.875 46.645 6.63 ;
            RECT 46.995 6.37 47.155 7.12 ;
            RECT 47.505 5.875 47.665 6.63 ;
            RECT 48.015 6.37 48.175 7.12 ;
            RECT 48.525 5.875 48.685 6.63 ;
            RECT 49.035 6.37 49.195 7.12 ;
            RECT 49.545 5.875 49.705 6.63 ;
            RECT 50.055 6.37 50.215 7.12 ;
            RECT 50.565 5.875 50.725 6.63 ;
            RECT 51.075 6.37 51.235 7.12 ;
            RECT 51.585 5.875 51.745 6.63 ;
            RECT 52.095 6.37 52.255 7.12 ;
            RECT 52.605 5.875 52.765 6.63 ;
            RECT 53.115 6.37 53.275 7.12 ;
            RECT 53.625 5.875 53.785 6.63 ;
            RECT 54.135 6.37 54.295 7.12 ;
            RECT 54.645 5.875 54.805 6.63 ;
            RECT 55.155 6.37 55.315 7.12 ;
            RECT 55.665 5.875 55.825 6.63 ;
            RECT 56.175 6.37 56.335 7.12 ;
            RECT 56.685 5.875 56.845 6.63 ;
            RECT 57.195 6.37 57.355 7.12 ;
            RECT 57.705 5.875 57.865 6.63 ;
            RECT 58.215 6.37 58.375 7.12 ;
            RECT 58.725 5.875 58.885 6.63 ;
            RECT 59.235 6.37 59.395 7.12 ;
            RECT 59.745 5.875 59.905 6.63 ;
            RECT 60.255 6.37 60.415 7.12 ;
            RECT 60.765 5.875 60.925 6.63 ;
            RECT 61.275 6.37 61.435 7.12 ;
            RECT 61.785 5.875 61.945 6.63 ;
            RECT 62.295 6.37 62.455 7.12 ;
            RECT 62.805 5.875 62.965 6.63 ;
            RECT 63.315 6.37 63.475 7.12 ;
            RECT 63.825 5.875 63.985 6.63 ;
            RECT 64.335 6.37 64.495 7.12 ;
            RECT 64.845 5.875 65.005 6.63 ;
            RECT 65.355 6.37 65.515 7.12 ;
            RECT 65.865 5.875 66.025 6.63 ;
            RECT 66.375 6.37 66.535 7.12 ;
            RECT 66.885 5.875 67.045 6.63 ;
            RECT 67.395 6.37 67.555 7.12 ;
            RECT 18.945 5.875 42.565 6.085 ;
            RECT 43.425 5.875 67.045 6.085 ;
            RECT 18.435 6.91 67.555 7.12 ;
        LAYER Metal2 ;
            RECT 17.66 5.57 17.86 6.29 ;
            RECT 18.62 3.215 18.82 6.025 ;
            RECT 0.86 4.475 1.06 6.125 ;
            RECT 17.66 4.345 17.86 4.765 ;
            RECT 16.7 1.535 16.9 3.215 ;
            RECT 25.34 1.27 25.54 1.99 ;
            RECT 8.06 1.27 8.26 1.99 ;
            RECT 9.5 1.535 9.7 5.185 ;
            RECT 16.22 4.345 16.42 5.185 ;
            RECT 8.54 2.26 8.74 4.345 ;
            RECT 23.42 1.435 23.62 5.605 ;
            RECT 32.54 4.345 32.74 6.125 ;
            RECT 68.06 4.475 68.26 6.125 ;
            RECT 7.58 0.695 7.78 5.605 ;
            RECT 18.14 0.695 18.34 2.665 ;
            RECT 18.14 5.315 18.34 7.285 ;
            RECT 31.58 0.695 31.78 3.215 ;
            RECT 43.58 5.735 43.78 7.285 ;
            RECT 1.82 1.435 2.02 7.285 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.26 1.54 3.085 ;
            RECT 10.94 2.26 11.14 3.085 ;
            RECT 16.22 5.735 16.42 6.865 ;
            RECT 18.62 6.57 18.82 7.29 ;
            RECT 8.06 2.375 8.26 6.125 ;
            RECT 9.02 0.275 9.22 2.665 ;
            RECT 25.82 0.275 26.02 1.405 ;
        LAYER Metal3 ;
            RECT 18.095 3.26 18.865 3.46 ;
            RECT 17.615 5.78 18.865 5.98 ;
            RECT 0.815 4.52 17.905 4.72 ;
            RECT 16.655 1.58 25.585 1.78 ;
            RECT 8.015 1.58 9.745 1.78 ;
            RECT 9.455 4.94 16.465 5.14 ;
            RECT 8.495 4.1 23.665 4.3 ;
            RECT 32.495 4.52 68.305 4.72 ;
            RECT 23.375 5.36 32.785 5.56 ;
            RECT 7.535 0.74 31.825 0.94 ;
            RECT 7.535 5.36 18.385 5.56 ;
            RECT 18.095 7.04 43.825 7.24 ;
            RECT 16.175 6.62 18.865 6.82 ;
            RECT 8.975 1.16 26.065 1.36 ;
            RECT 8.015 2.42 9.265 2.62 ;
    END
END mcml_dlat_x4
END LIBRARY

