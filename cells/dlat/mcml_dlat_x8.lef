VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_dlat_x8
    CLASS CORE  ;
    FOREIGN mcml_dlat_x8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 135.36 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 31.58 3.215 31.78 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 32.06 3.215 32.26 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 33.02 3.215 33.22 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 33.5 3.215 33.7 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 60.86 3.215 61.06 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 61.82 3.215 62.02 4.345 ;
        END
    END Q_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 135.36 0.22 ;
                RECT 0 7.34 135.36 7.78 ;
                RECT 0.09 1.865 135.27 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 135.06 0 135.27 2.075 ;
                RECT 0.09 5.485 135.27 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 135.06 5.59 135.27 7.665 ;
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
                RECT 0 3.56 135.36 4 ;
                RECT 0.775 2.96 0.935 3.78 ;
                RECT 3.035 2.96 3.195 3.78 ;
                RECT 5.295 2.96 5.455 3.78 ;
                RECT 7.555 2.96 7.715 3.78 ;
                RECT 9.815 2.96 9.975 3.78 ;
                RECT 12.075 2.96 12.235 3.78 ;
                RECT 14.335 2.96 14.495 3.78 ;
                RECT 16.595 2.96 16.755 3.78 ;
                RECT 18.855 2.96 19.015 3.78 ;
                RECT 19.495 2.96 19.655 3.78 ;
                RECT 21.755 2.96 21.915 3.78 ;
                RECT 24.015 2.96 24.175 3.78 ;
                RECT 26.275 2.96 26.435 3.78 ;
                RECT 28.535 2.96 28.695 3.78 ;
                RECT 30.795 2.96 30.955 3.78 ;
                RECT 33.055 2.96 33.215 3.78 ;
                RECT 35.315 2.96 35.475 3.78 ;
                RECT 37.575 2.96 37.735 3.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 135.36 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 135.36 3.04 ;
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
            RECT 15.825 1.475 47.605 1.685 ;
            RECT 15.315 0.44 48.115 0.65 ;
            RECT 1.295 2.3 1.725 2.51 ;
            RECT 1.905 2.3 2.065 3.22 ;
            RECT 4.165 2.3 4.325 3.22 ;
            RECT 6.425 2.3 6.585 3.22 ;
            RECT 8.685 2.3 8.845 3.22 ;
            RECT 10.945 2.3 11.105 3.22 ;
            RECT 13.205 2.3 13.365 3.22 ;
            RECT 15.465 2.3 15.625 3.22 ;
            RECT 17.725 2.3 17.885 3.22 ;
            RECT 1.905 2.3 17.885 2.51 ;
            RECT 48.815 1.475 49.245 1.685 ;
            RECT 48.915 0.44 49.075 1.19 ;
            RECT 49.425 0.93 49.585 1.685 ;
            RECT 49.935 0.44 50.095 1.19 ;
            RECT 50.445 0.93 50.605 1.685 ;
            RECT 50.955 0.44 51.115 1.19 ;
            RECT 51.465 0.93 51.625 1.685 ;
            RECT 51.975 0.44 52.135 1.19 ;
            RECT 52.485 0.93 52.645 1.685 ;
            RECT 52.995 0.44 53.155 1.19 ;
            RECT 53.505 0.93 53.665 1.685 ;
            RECT 54.015 0.44 54.175 1.19 ;
            RECT 54.525 0.93 54.685 1.685 ;
            RECT 55.035 0.44 55.195 1.19 ;
            RECT 55.545 0.93 55.705 1.685 ;
            RECT 56.055 0.44 56.215 1.19 ;
            RECT 56.565 0.93 56.725 1.685 ;
            RECT 57.075 0.44 57.235 1.19 ;
            RECT 57.585 0.93 57.745 1.685 ;
            RECT 58.095 0.44 58.255 1.19 ;
            RECT 58.605 0.93 58.765 1.685 ;
            RECT 59.115 0.44 59.275 1.19 ;
            RECT 59.625 0.93 59.785 1.685 ;
            RECT 60.135 0.44 60.295 1.19 ;
            RECT 60.645 0.93 60.805 1.685 ;
            RECT 61.155 0.44 61.315 1.19 ;
            RECT 61.665 0.93 61.825 1.685 ;
            RECT 62.175 0.44 62.335 1.19 ;
            RECT 62.685 0.93 62.845 1.685 ;
            RECT 63.195 0.44 63.355 1.19 ;
            RECT 63.705 0.93 63.865 1.685 ;
            RECT 64.215 0.44 64.375 1.19 ;
            RECT 64.725 0.93 64.885 1.685 ;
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
            RECT 49.425 1.475 81.205 1.685 ;
            RECT 48.915 0.44 81.715 0.65 ;
            RECT 20.015 2.3 20.445 2.51 ;
            RECT 20.625 2.3 20.785 3.22 ;
            RECT 22.885 2.3 23.045 3.22 ;
            RECT 25.145 2.3 25.305 3.22 ;
            RECT 27.405 2.3 27.565 3.22 ;
            RECT 29.665 2.3 29.825 3.22 ;
            RECT 31.925 2.3 32.085 3.22 ;
            RECT 34.185 2.3 34.345 3.22 ;
            RECT 36.445 2.3 36.605 3.22 ;
            RECT 20.625 2.3 36.605 2.51 ;
            RECT 34.415 5.875 34.845 6.085 ;
            RECT 133.155 5.875 133.585 6.085 ;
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
            RECT 67.905 5.875 68.065 6.63 ;
            RECT 68.415 6.37 68.575 7.12 ;
            RECT 68.925 5.875 69.085 6.63 ;
            RECT 69.435 6.37 69.595 7.12 ;
            RECT 69.945 5.875 70.105 6.63 ;
            RECT 70.455 6.37 70.615 7.12 ;
            RECT 70.965 5.875 71.125 6.63 ;
            RECT 71.475 6.37 71.635 7.12 ;
            RECT 71.985 5.875 72.145 6.63 ;
            RECT 72.495 6.37 72.655 7.12 ;
            RECT 73.005 5.875 73.165 6.63 ;
            RECT 73.515 6.37 73.675 7.12 ;
            RECT 74.025 5.875 74.185 6.63 ;
            RECT 74.535 6.37 74.695 7.12 ;
            RECT 75.045 5.875 75.205 6.63 ;
            RECT 75.555 6.37 75.715 7.12 ;
            RECT 76.065 5.875 76.225 6.63 ;
            RECT 76.575 6.37 76.735 7.12 ;
            RECT 77.085 5.875 77.245 6.63 ;
            RECT 77.595 6.37 77.755 7.12 ;
            RECT 78.105 5.875 78.265 6.63 ;
            RECT 78.615 6.37 78.775 7.12 ;
            RECT 79.125 5.875 79.285 6.63 ;
            RECT 79.635 6.37 79.795 7.12 ;
            RECT 80.145 5.875 80.305 6.63 ;
            RECT 80.655 6.37 80.815 7.12 ;
            RECT 81.165 5.875 81.325 6.63 ;
            RECT 81.675 6.37 81.835 7.12 ;
            RECT 82.185 5.875 82.345 6.63 ;
            RECT 82.695 6.37 82.855 7.12 ;
            RECT 83.205 5.875 83.365 6.63 ;
            RECT 83.715 6.37 83.875 7.12 ;
            RECT 84.225 5.875 84.385 6.63 ;
            RECT 84.735 6.37 84.895 7.12 ;
            RECT 85.245 5.875 85.405 6.63 ;
            RECT 85.755 6.37 85.915 7.12 ;
            RECT 86.265 5.875 86.425 6.63 ;
            RECT 86.775 6.37 86.935 7.12 ;
            RECT 87.285 5.875 87.445 6.63 ;
            RECT 87.795 6.37 87.955 7.12 ;
            RECT 88.305 5.875 88.465 6.63 ;
            RECT 88.815 6.37 88.975 7.12 ;
            RECT 89.325 5.875 89.485 6.63 ;
            RECT 89.835 6.37 89.995 7.12 ;
            RECT 90.345 5.875 90.505 6.63 ;
            RECT 90.855 6.37 91.015 7.12 ;
            RECT 91.365 5.875 91.525 6.63 ;
            RECT 91.875 6.37 92.035 7.12 ;
            RECT 92.385 5.875 92.545 6.63 ;
            RECT 92.895 6.37 93.055 7.12 ;
            RECT 93.405 5.875 93.565 6.63 ;
            RECT 93.915 6.37 94.075 7.12 ;
            RECT 94.425 5.875 94.585 6.63 ;
            RECT 94.935 6.37 95.095 7.12 ;
            RECT 95.445 5.875 95.605 6.63 ;
            RECT 95.955 6.37 96.115 7.12 ;
            RECT 96.465 5.875 96.625 6.63 ;
            RECT 96.975 6.37 97.135 7.12 ;
            RECT 97.485 5.875 97.645 6.63 ;
            RECT 97.995 6.37 98.155 7.12 ;
            RECT 98.505 5.875 98.665 6.63 ;
            RECT 99.015 6.37 99.175 7.12 ;
            RECT 99.525 5.875 99.685 6.63 ;
            RECT 100.035 6.37 100.195 7.12 ;
            RECT 100.545 5.875 100.705 6.63 ;
            RECT 101.055 6.37 101.215 7.12 ;
            RECT 101.565 5.875 101.725 6.63 ;
            RECT 102.075 6.37 102.235 7.12 ;
            RECT 102.585 5.875 102.745 6.63 ;
            RECT 103.095 6.37 103.255 7.12 ;
            RECT 103.605 5.875 103.765 6.63 ;
            RECT 104.115 6.37 104.275 7.12 ;
            RECT 104.625 5.875 104.785 6.63 ;
            RECT 105.135 6.37 105.295 7.12 ;
            RECT 105.645 5.875 105.805 6.63 ;
            RECT 106.155 6.37 106.315 7.12 ;
            RECT 106.665 5.875 106.825 6.63 ;
            RECT 107.175 6.37 107.335 7.12 ;
            RECT 107.685 5.875 107.845 6.63 ;
            RECT 108.195 6.37 108.355 7.12 ;
            RECT 108.705 5.875 108.865 6.63 ;
            RECT 109.215 6.37 109.375 7.12 ;
            RECT 109.725 5.875 109.885 6.63 ;
            RECT 110.235 6.37 110.395 7.12 ;
            RECT 110.745 5.875 110.905 6.63 ;
            RECT 111.255 6.37 111.415 7.12 ;
            RECT 111.765 5.875 111.925 6.63 ;
            RECT 112.275 6.37 112.435 7.12 ;
            RECT 112.785 5.875 112.945 6.63 ;
            RECT 113.295 6.37 113.455 7.12 ;
            RECT 113.805 5.875 113.965 6.63 ;
            RECT 114.315 6.37 114.475 7.12 ;
            RECT 114.825 5.875 114.985 6.63 ;
            RECT 115.335 6.37 115.495 7.12 ;
            RECT 115.845 5.875 116.005 6.63 ;
            RECT 116.355 6.37 116.515 7.12 ;
            RECT 116.865 5.875 117.025 6.63 ;
            RECT 117.375 6.37 117.535 7.12 ;
            RECT 117.885 5.875 118.045 6.63 ;
            RECT 118.395 6.37 118.555 7.12 ;
            RECT 118.905 5.875 119.065 6.63 ;
            RECT 119.415 6.37 119.575 7.12 ;
            RECT 119.925 5.875 120.085 6.63 ;
            RECT 120.435 6.37 120.595 7.12 ;
            RECT 120.945 5.875 121.105 6.63 ;
            RECT 121.455 6.37 121.615 7.12 ;
            RECT 121.965 5.875 122.125 6.63 ;
            RECT 122.475 6.37 122.635 7.12 ;
            RECT 122.985 5.875 123.145 6.63 ;
            RECT 123.495 6.37 123.655 7.12 ;
            RECT 124.005 5.875 124.165 6.63 ;
            RECT 124.515 6.37 124.675 7.12 ;
            RECT 125.025 5.875 125.185 6.63 ;
            RECT 125.535 6.37 125.695 7.12 ;
            RECT 126.045 5.875 126.205 6.63 ;
            RECT 126.555 6.37 126.715 7.12 ;
            RECT 127.065 5.875 127.225 6.63 ;
            RECT 127.575 6.37 127.735 7.12 ;
            RECT 128.085 5.875 128.245 6.63 ;
            RECT 128.595 6.37 128.755 7.12 ;
            RECT 129.105 5.875 129.265 6.63 ;
            RECT 129.615 6.37 129.775 7.12 ;
            RECT 130.125 5.875 130.285 6.63 ;
            RECT 130.635 6.37 130.795 7.12 ;
            RECT 131.145 5.875 131.305 6.63 ;
            RECT 131.655 6.37 131.815 7.12 ;
            RECT 132.165 5.875 132.325 6.63 ;
            RECT 132.675 6.37 132.835 7.12 ;
            RECT 35.265 5.875 83.365 6.085 ;
            RECT 84.225 5.875 132.325 6.085 ;
            RECT 34.755 6.91 132.835 7.12 ;
        LAYER Metal2 ;
            RECT 33.98 3.215 34.18 6.125 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 33.02 4.345 33.22 6.025 ;
            RECT 32.06 1.535 32.26 3.215 ;
            RECT 48.86 1.27 49.06 1.99 ;
            RECT 15.26 1.435 15.46 4.765 ;
            RECT 31.58 4.345 31.78 4.765 ;
            RECT 17.18 2.26 17.38 4.345 ;
            RECT 46.94 1.435 47.14 5.605 ;
            RECT 61.82 4.345 62.02 6.125 ;
            RECT 133.34 4.475 133.54 6.125 ;
            RECT 34.46 5.735 34.66 7.285 ;
            RECT 35.9 0.695 36.1 2.665 ;
            RECT 60.86 0.695 61.06 3.215 ;
            RECT 131.9 5.735 132.1 7.285 ;
            RECT 134.3 1.955 134.5 7.285 ;
            RECT 1.82 1.435 2.02 7.285 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.26 1.54 3.085 ;
            RECT 20.06 2.26 20.26 3.085 ;
            RECT 32.54 5.735 32.74 6.865 ;
            RECT 34.94 6.57 35.14 7.29 ;
            RECT 15.74 0.275 15.94 6.125 ;
            RECT 49.34 0.275 49.54 1.405 ;
        LAYER Metal3 ;
            RECT 33.455 3.26 34.225 3.46 ;
            RECT 0.815 5.78 33.265 5.98 ;
            RECT 32.015 1.58 49.105 1.78 ;
            RECT 15.215 4.52 31.825 4.72 ;
            RECT 17.135 4.1 47.185 4.3 ;
            RECT 61.775 4.52 133.585 4.72 ;
            RECT 46.895 5.36 62.065 5.56 ;
            RECT 35.855 0.74 61.105 0.94 ;
            RECT 60.815 2 134.545 2.2 ;
            RECT 34.415 7.04 134.545 7.24 ;
            RECT 32.495 6.62 35.185 6.82 ;
            RECT 15.695 1.16 49.585 1.36 ;
    END
END mcml_dlat_x8
END LIBRARY

