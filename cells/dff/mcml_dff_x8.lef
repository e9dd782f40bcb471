VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_dff_x8
    CLASS CORE  ;
    FOREIGN mcml_dff_x8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 263.52 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 50.78 3.215 50.98 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 51.26 3.215 51.46 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 52.22 3.215 52.42 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 52.7 3.215 52.9 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 161.18 3.215 161.38 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 162.14 3.215 162.34 4.345 ;
        END
    END Q_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 263.52 0.22 ;
                RECT 0 7.34 263.52 7.78 ;
                RECT 0.09 1.865 263.43 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 263.22 0 263.43 2.075 ;
                RECT 0.09 5.485 263.43 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 263.22 5.59 263.43 7.665 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
                RECT 4.065 0 4.225 1.18 ;
                RECT 5.825 0 5.985 1.18 ;
                RECT 7.585 0 7.745 1.18 ;
                RECT 9.345 0 9.505 1.18 ;
                RECT 11.105 0 11.265 1.18 ;
                RECT 12.865 0 13.025 1.18 ;
                RECT 14.625 0 14.785 1.18 ;
                RECT 15.425 0 15.585 1.18 ;
                RECT 17.185 0 17.345 1.18 ;
                RECT 18.945 0 19.105 1.18 ;
                RECT 20.705 0 20.865 1.18 ;
                RECT 22.465 0 22.625 1.18 ;
                RECT 24.225 0 24.385 1.18 ;
                RECT 25.985 0 26.145 1.18 ;
                RECT 27.745 0 27.905 1.18 ;
                RECT 29.505 0 29.665 1.18 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 263.52 4 ;
                RECT 0.775 3.78 0.935 4.6 ;
                RECT 3.035 3.78 3.195 4.6 ;
                RECT 5.295 3.78 5.455 4.6 ;
                RECT 7.555 3.78 7.715 4.6 ;
                RECT 9.815 3.78 9.975 4.6 ;
                RECT 12.075 3.78 12.235 4.6 ;
                RECT 14.335 3.78 14.495 4.6 ;
                RECT 16.595 3.78 16.755 4.6 ;
                RECT 18.855 3.78 19.015 4.6 ;
                RECT 19.495 3.78 19.655 4.6 ;
                RECT 21.755 3.78 21.915 4.6 ;
                RECT 24.015 3.78 24.175 4.6 ;
                RECT 26.275 3.78 26.435 4.6 ;
                RECT 28.535 3.78 28.695 4.6 ;
                RECT 30.795 3.78 30.955 4.6 ;
                RECT 33.055 3.78 33.215 4.6 ;
                RECT 35.315 3.78 35.475 4.6 ;
                RECT 37.575 3.78 37.735 4.6 ;
                RECT 38.215 3.78 38.375 4.6 ;
                RECT 40.475 3.78 40.635 4.6 ;
                RECT 42.735 3.78 42.895 4.6 ;
                RECT 44.995 3.78 45.155 4.6 ;
                RECT 47.255 3.78 47.415 4.6 ;
                RECT 49.515 3.78 49.675 4.6 ;
                RECT 51.775 3.78 51.935 4.6 ;
                RECT 54.035 3.78 54.195 4.6 ;
                RECT 56.295 3.78 56.455 4.6 ;
                RECT 56.935 3.78 57.095 4.6 ;
                RECT 59.195 3.78 59.355 4.6 ;
                RECT 61.455 3.78 61.615 4.6 ;
                RECT 63.715 3.78 63.875 4.6 ;
                RECT 65.975 3.78 66.135 4.6 ;
                RECT 68.235 3.78 68.395 4.6 ;
                RECT 70.495 3.78 70.655 4.6 ;
                RECT 72.755 3.78 72.915 4.6 ;
                RECT 75.015 3.78 75.175 4.6 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 263.52 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 263.52 3.04 ;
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
            RECT 15.695 1.475 16.125 1.685 ;
            RECT 16.305 0.58 16.465 1.685 ;
            RECT 18.065 0.58 18.225 1.685 ;
            RECT 19.825 0.58 19.985 1.685 ;
            RECT 21.585 0.58 21.745 1.685 ;
            RECT 23.345 0.58 23.505 1.685 ;
            RECT 25.105 0.58 25.265 1.685 ;
            RECT 26.865 0.58 27.025 1.685 ;
            RECT 28.625 0.58 28.785 1.685 ;
            RECT 16.305 1.475 28.785 1.685 ;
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
            RECT 30.095 1.475 30.525 1.685 ;
            RECT 63.075 1.475 63.505 1.685 ;
            RECT 30.195 0.44 30.355 1.19 ;
            RECT 30.705 0.93 30.865 1.685 ;
            RECT 31.215 0.44 31.375 1.19 ;
            RECT 31.725 0.93 31.885 1.685 ;
            RECT 32.235 0.44 32.395 1.19 ;
            RECT 32.745 0.93 32.905 1.685 ;
            RECT 33.255 0.44 33.415 1.19 ;
            RECT 33.765 0.93 33.925 1.685 ;
            RECT 34.275 0.44 34.435 1.19 ;
            RECT 34.785 0.93 34.945 1.685 ;
            RECT 35.295 0.44 35.455 1.19 ;
            RECT 35.805 0.93 35.965 1.685 ;
            RECT 36.315 0.44 36.475 1.19 ;
            RECT 36.825 0.93 36.985 1.685 ;
            RECT 37.335 0.44 37.495 1.19 ;
            RECT 37.845 0.93 38.005 1.685 ;
            RECT 38.355 0.44 38.515 1.19 ;
            RECT 38.865 0.93 39.025 1.685 ;
            RECT 39.375 0.44 39.535 1.19 ;
            RECT 39.885 0.93 40.045 1.685 ;
            RECT 40.395 0.44 40.555 1.19 ;
            RECT 40.905 0.93 41.065 1.685 ;
            RECT 41.415 0.44 41.575 1.19 ;
            RECT 41.925 0.93 42.085 1.685 ;
            RECT 42.435 0.44 42.595 1.19 ;
            RECT 42.945 0.93 43.105 1.685 ;
            RECT 43.455 0.44 43.615 1.19 ;
            RECT 43.965 0.93 44.125 1.685 ;
            RECT 44.475 0.44 44.635 1.19 ;
            RECT 44.985 0.93 45.145 1.685 ;
            RECT 45.495 0.44 45.655 1.19 ;
            RECT 46.005 0.93 46.165 1.685 ;
            RECT 46.515 0.44 46.675 1.19 ;
            RECT 47.025 0.93 47.185 1.685 ;
            RECT 47.535 0.44 47.695 1.19 ;
            RECT 48.045 0.93 48.205 1.685 ;
            RECT 48.555 0.44 48.715 1.19 ;
            RECT 49.065 0.93 49.225 1.685 ;
            RECT 49.575 0.44 49.735 1.19 ;
            RECT 50.085 0.93 50.245 1.685 ;
            RECT 50.595 0.44 50.755 1.19 ;
            RECT 51.105 0.93 51.265 1.685 ;
            RECT 51.615 0.44 51.775 1.19 ;
            RECT 52.125 0.93 52.285 1.685 ;
            RECT 52.635 0.44 52.795 1.19 ;
            RECT 53.145 0.93 53.305 1.685 ;
            RECT 53.655 0.44 53.815 1.19 ;
            RECT 54.165 0.93 54.325 1.685 ;
            RECT 54.675 0.44 54.835 1.19 ;
            RECT 55.185 0.93 55.345 1.685 ;
            RECT 55.695 0.44 55.855 1.19 ;
            RECT 56.205 0.93 56.365 1.685 ;
            RECT 56.715 0.44 56.875 1.19 ;
            RECT 57.225 0.93 57.385 1.685 ;
            RECT 57.735 0.44 57.895 1.19 ;
            RECT 58.245 0.93 58.405 1.685 ;
            RECT 58.755 0.44 58.915 1.19 ;
            RECT 59.265 0.93 59.425 1.685 ;
            RECT 59.775 0.44 59.935 1.19 ;
            RECT 60.285 0.93 60.445 1.685 ;
            RECT 60.795 0.44 60.955 1.19 ;
            RECT 61.305 0.93 61.465 1.685 ;
            RECT 61.815 0.44 61.975 1.19 ;
            RECT 62.325 0.93 62.485 1.685 ;
            RECT 62.835 0.44 62.995 1.19 ;
            RECT 30.705 1.475 46.165 1.685 ;
            RECT 47.025 1.475 62.485 1.685 ;
            RECT 30.195 0.44 62.995 0.65 ;
            RECT 34.415 5.875 34.845 6.085 ;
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
            RECT 35.025 5.875 66.805 6.085 ;
            RECT 34.515 6.91 67.315 7.12 ;
            RECT 1.295 5.05 1.725 5.26 ;
            RECT 1.905 4.34 2.065 5.26 ;
            RECT 4.165 4.34 4.325 5.26 ;
            RECT 6.425 4.34 6.585 5.26 ;
            RECT 8.685 4.34 8.845 5.26 ;
            RECT 10.945 4.34 11.105 5.26 ;
            RECT 13.205 4.34 13.365 5.26 ;
            RECT 15.465 4.34 15.625 5.26 ;
            RECT 17.725 4.34 17.885 5.26 ;
            RECT 1.905 5.05 17.885 5.26 ;
            RECT 68.015 5.875 68.445 6.085 ;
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
            RECT 76.785 5.875 76.945 6.63 ;
            RECT 77.295 6.37 77.455 7.12 ;
            RECT 77.805 5.875 77.965 6.63 ;
            RECT 78.315 6.37 78.475 7.12 ;
            RECT 78.825 5.875 78.985 6.63 ;
            RECT 79.335 6.37 79.495 7.12 ;
            RECT 79.845 5.875 80.005 6.63 ;
            RECT 80.355 6.37 80.515 7.12 ;
            RECT 80.865 5.875 81.025 6.63 ;
            RECT 81.375 6.37 81.535 7.12 ;
            RECT 81.885 5.875 82.045 6.63 ;
            RECT 82.395 6.37 82.555 7.12 ;
            RECT 82.905 5.875 83.065 6.63 ;
            RECT 83.415 6.37 83.575 7.12 ;
            RECT 83.925 5.875 84.085 6.63 ;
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
            RECT 68.625 5.875 100.405 6.085 ;
            RECT 68.115 6.91 100.915 7.12 ;
            RECT 20.015 5.05 20.445 5.26 ;
            RECT 20.625 4.34 20.785 5.26 ;
            RECT 22.885 4.34 23.045 5.26 ;
            RECT 25.145 4.34 25.305 5.26 ;
            RECT 27.405 4.34 27.565 5.26 ;
            RECT 29.665 4.34 29.825 5.26 ;
            RECT 31.925 4.34 32.085 5.26 ;
            RECT 34.185 4.34 34.345 5.26 ;
            RECT 36.445 4.34 36.605 5.26 ;
            RECT 20.625 5.05 36.605 5.26 ;
            RECT 63.695 1.475 64.125 1.685 ;
            RECT 162.435 1.475 162.865 1.685 ;
            RECT 64.035 0.44 64.195 1.19 ;
            RECT 64.545 0.93 64.705 1.685 ;
            RECT 65.055 0.44 65.215 1.19 ;
            RECT 65.565 0.93 65.725 1.685 ;
            RECT 66.075 0.44 66.235 1.19 ;
            RECT 66.585 0.93 66.745 1.685 ;
            RECT 67.095 0.44 67.255 1.19 ;
            RECT 67.605 0.93 67.765 1.685 ;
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
            RECT 101.265 0.93 101.425 1.685 ;
            RECT 101.775 0.44 101.935 1.19 ;
            RECT 102.285 0.93 102.445 1.685 ;
            RECT 102.795 0.44 102.955 1.19 ;
            RECT 103.305 0.93 103.465 1.685 ;
            RECT 103.815 0.44 103.975 1.19 ;
            RECT 104.325 0.93 104.485 1.685 ;
            RECT 104.835 0.44 104.995 1.19 ;
            RECT 105.345 0.93 105.505 1.685 ;
            RECT 105.855 0.44 106.015 1.19 ;
            RECT 106.365 0.93 106.525 1.685 ;
            RECT 106.875 0.44 107.035 1.19 ;
            RECT 107.385 0.93 107.545 1.685 ;
            RECT 107.895 0.44 108.055 1.19 ;
            RECT 108.405 0.93 108.565 1.685 ;
            RECT 108.915 0.44 109.075 1.19 ;
            RECT 109.425 0.93 109.585 1.685 ;
            RECT 109.935 0.44 110.095 1.19 ;
            RECT 110.445 0.93 110.605 1.685 ;
            RECT 110.955 0.44 111.115 1.19 ;
            RECT 111.465 0.93 111.625 1.685 ;
            RECT 111.975 0.44 112.135 1.19 ;
            RECT 112.485 0.93 112.645 1.685 ;
            RECT 112.995 0.44 113.155 1.19 ;
            RECT 113.505 0.93 113.665 1.685 ;
            RECT 114.015 0.44 114.175 1.19 ;
            RECT 114.525 0.93 114.685 1.685 ;
            RECT 115.035 0.44 115.195 1.19 ;
            RECT 115.545 0.93 115.705 1.685 ;
            RECT 116.055 0.44 116.215 1.19 ;
            RECT 116.565 0.93 116.725 1.685 ;
            RECT 117.075 0.44 117.235 1.19 ;
            RECT 117.585 0.93 117.745 1.685 ;
            RECT 118.095 0.44 118.255 1.19 ;
            RECT 118.605 0.93 118.765 1.685 ;
            RECT 119.115 0.44 119.275 1.19 ;
            RECT 119.625 0.93 119.785 1.685 ;
            RECT 120.135 0.44 120.295 1.19 ;
            RECT 120.645 0.93 120.805 1.685 ;
            RECT 121.155 0.44 121.315 1.19 ;
            RECT 121.665 0.93 121.825 1.685 ;
            RECT 122.175 0.44 122.335 1.19 ;
            RECT 122.685 0.93 122.845 1.685 ;
            RECT 123.195 0.44 123.355 1.19 ;
            RECT 123.705 0.93 123.865 1.685 ;
            RECT 124.215 0.44 124.375 1.19 ;
            RECT 124.725 0.93 124.885 1.685 ;
            RECT 125.235 0.44 125.395 1.19 ;
            RECT 125.745 0.93 125.905 1.685 ;
            RECT 126.255 0.44 126.415 1.19 ;
            RECT 126.765 0.93 126.925 1.685 ;
            RECT 127.275 0.44 127.435 1.19 ;
            RECT 127.785 0.93 127.945 1.685 ;
            RECT 128.295 0.44 128.455 1.19 ;
            RECT 128.805 0.93 128.965 1.685 ;
            RECT 129.315 0.44 129.475 1.19 ;
            RECT 129.825 0.93 129.985 1.685 ;
            RECT 130.335 0.44 130.495 1.19 ;
            RECT 130.845 0.93 131.005 1.685 ;
            RECT 131.355 0.44 131.515 1.19 ;
            RECT 131.865 0.93 132.025 1.685 ;
            RECT 132.375 0.44 132.535 1.19 ;
            RECT 132.885 0.93 133.045 1.685 ;
            RECT 133.395 0.44 133.555 1.19 ;
            RECT 133.905 0.93 134.065 1.685 ;
            RECT 134.415 0.44 134.575 1.19 ;
            RECT 134.925 0.93 135.085 1.685 ;
            RECT 135.435 0.44 135.595 1.19 ;
            RECT 135.945 0.93 136.105 1.685 ;
            RECT 136.455 0.44 136.615 1.19 ;
            RECT 136.965 0.93 137.125 1.685 ;
            RECT 137.475 0.44 137.635 1.19 ;
            RECT 137.985 0.93 138.145 1.685 ;
            RECT 138.495 0.44 138.655 1.19 ;
            RECT 139.005 0.93 139.165 1.685 ;
            RECT 139.515 0.44 139.675 1.19 ;
            RECT 140.025 0.93 140.185 1.685 ;
            RECT 140.535 0.44 140.695 1.19 ;
            RECT 141.045 0.93 141.205 1.685 ;
            RECT 141.555 0.44 141.715 1.19 ;
            RECT 142.065 0.93 142.225 1.685 ;
            RECT 142.575 0.44 142.735 1.19 ;
            RECT 143.085 0.93 143.245 1.685 ;
            RECT 143.595 0.44 143.755 1.19 ;
            RECT 144.105 0.93 144.265 1.685 ;
            RECT 144.615 0.44 144.775 1.19 ;
            RECT 145.125 0.93 145.285 1.685 ;
            RECT 145.635 0.44 145.795 1.19 ;
            RECT 146.145 0.93 146.305 1.685 ;
            RECT 146.655 0.44 146.815 1.19 ;
            RECT 147.165 0.93 147.325 1.685 ;
            RECT 147.675 0.44 147.835 1.19 ;
            RECT 148.185 0.93 148.345 1.685 ;
            RECT 148.695 0.44 148.855 1.19 ;
            RECT 149.205 0.93 149.365 1.685 ;
            RECT 149.715 0.44 149.875 1.19 ;
            RECT 150.225 0.93 150.385 1.685 ;
            RECT 150.735 0.44 150.895 1.19 ;
            RECT 151.245 0.93 151.405 1.685 ;
            RECT 151.755 0.44 151.915 1.19 ;
            RECT 152.265 0.93 152.425 1.685 ;
            RECT 152.775 0.44 152.935 1.19 ;
            RECT 153.285 0.93 153.445 1.685 ;
            RECT 153.795 0.44 153.955 1.19 ;
            RECT 154.305 0.93 154.465 1.685 ;
            RECT 154.815 0.44 154.975 1.19 ;
            RECT 155.325 0.93 155.485 1.685 ;
            RECT 155.835 0.44 155.995 1.19 ;
            RECT 156.345 0.93 156.505 1.685 ;
            RECT 156.855 0.44 157.015 1.19 ;
            RECT 157.365 0.93 157.525 1.685 ;
            RECT 157.875 0.44 158.035 1.19 ;
            RECT 158.385 0.93 158.545 1.685 ;
            RECT 158.895 0.44 159.055 1.19 ;
            RECT 159.405 0.93 159.565 1.685 ;
            RECT 159.915 0.44 160.075 1.19 ;
            RECT 160.425 0.93 160.585 1.685 ;
            RECT 160.935 0.44 161.095 1.19 ;
            RECT 161.445 0.93 161.605 1.685 ;
            RECT 161.955 0.44 162.115 1.19 ;
            RECT 64.545 1.475 112.645 1.685 ;
            RECT 113.505 1.475 161.605 1.685 ;
            RECT 64.035 0.44 162.115 0.65 ;
            RECT 101.615 5.875 102.045 6.085 ;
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
            RECT 110.385 5.875 110.545 6.63 ;
            RECT 110.895 6.37 111.055 7.12 ;
            RECT 111.405 5.875 111.565 6.63 ;
            RECT 111.915 6.37 112.075 7.12 ;
            RECT 112.425 5.875 112.585 6.63 ;
            RECT 112.935 6.37 113.095 7.12 ;
            RECT 113.445 5.875 113.605 6.63 ;
            RECT 113.955 6.37 114.115 7.12 ;
            RECT 114.465 5.875 114.625 6.63 ;
            RECT 114.975 6.37 115.135 7.12 ;
            RECT 115.485 5.875 115.645 6.63 ;
            RECT 115.995 6.37 116.155 7.12 ;
            RECT 116.505 5.875 116.665 6.63 ;
            RECT 117.015 6.37 117.175 7.12 ;
            RECT 117.525 5.875 117.685 6.63 ;
            RECT 118.035 6.37 118.195 7.12 ;
            RECT 118.545 5.875 118.705 6.63 ;
            RECT 119.055 6.37 119.215 7.12 ;
            RECT 119.565 5.875 119.725 6.63 ;
            RECT 120.075 6.37 120.235 7.12 ;
            RECT 120.585 5.875 120.745 6.63 ;
            RECT 121.095 6.37 121.255 7.12 ;
            RECT 121.605 5.875 121.765 6.63 ;
            RECT 122.115 6.37 122.275 7.12 ;
            RECT 122.625 5.875 122.785 6.63 ;
            RECT 123.135 6.37 123.295 7.12 ;
            RECT 123.645 5.875 123.805 6.63 ;
            RECT 124.155 6.37 124.315 7.12 ;
            RECT 124.665 5.875 124.825 6.63 ;
            RECT 125.175 6.37 125.335 7.12 ;
            RECT 125.685 5.875 125.845 6.63 ;
            RECT 126.195 6.37 126.355 7.12 ;
            RECT 126.705 5.875 126.865 6.63 ;
            RECT 127.215 6.37 127.375 7.12 ;
            RECT 127.725 5.875 127.885 6.63 ;
            RECT 128.235 6.37 128.395 7.12 ;
            RECT 128.745 5.875 128.905 6.63 ;
            RECT 129.255 6.37 129.415 7.12 ;
            RECT 129.765 5.875 129.925 6.63 ;
            RECT 130.275 6.37 130.435 7.12 ;
            RECT 130.785 5.875 130.945 6.63 ;
            RECT 131.295 6.37 131.455 7.12 ;
            RECT 131.805 5.875 131.965 6.63 ;
            RECT 132.315 6.37 132.475 7.12 ;
            RECT 132.825 5.875 132.985 6.63 ;
            RECT 133.335 6.37 133.495 7.12 ;
            RECT 133.845 5.875 134.005 6.63 ;
            RECT 134.355 6.37 134.515 7.12 ;
            RECT 102.225 5.875 134.005 6.085 ;
            RECT 101.715 6.91 134.515 7.12 ;
            RECT 38.735 5.05 39.165 5.26 ;
            RECT 39.345 4.34 39.505 5.26 ;
            RECT 41.605 4.34 41.765 5.26 ;
            RECT 43.865 4.34 44.025 5.26 ;
            RECT 46.125 4.34 46.285 5.26 ;
            RECT 48.385 4.34 48.545 5.26 ;
            RECT 50.645 4.34 50.805 5.26 ;
            RECT 52.905 4.34 53.065 5.26 ;
            RECT 55.165 4.34 55.325 5.26 ;
            RECT 39.345 5.05 55.325 5.26 ;
            RECT 135.215 5.875 135.645 6.085 ;
            RECT 135.315 6.37 135.475 7.12 ;
            RECT 135.825 5.875 135.985 6.63 ;
            RECT 136.335 6.37 136.495 7.12 ;
            RECT 136.845 5.875 137.005 6.63 ;
            RECT 137.355 6.37 137.515 7.12 ;
            RECT 137.865 5.875 138.025 6.63 ;
            RECT 138.375 6.37 138.535 7.12 ;
            RECT 138.885 5.875 139.045 6.63 ;
            RECT 139.395 6.37 139.555 7.12 ;
            RECT 139.905 5.875 140.065 6.63 ;
            RECT 140.415 6.37 140.575 7.12 ;
            RECT 140.925 5.875 141.085 6.63 ;
            RECT 141.435 6.37 141.595 7.12 ;
            RECT 141.945 5.875 142.105 6.63 ;
            RECT 142.455 6.37 142.615 7.12 ;
            RECT 142.965 5.875 143.125 6.63 ;
            RECT 143.475 6.37 143.635 7.12 ;
            RECT 143.985 5.875 144.145 6.63 ;
            RECT 144.495 6.37 144.655 7.12 ;
            RECT 145.005 5.875 145.165 6.63 ;
            RECT 145.515 6.37 145.675 7.12 ;
            RECT 146.025 5.875 146.185 6.63 ;
            RECT 146.535 6.37 146.695 7.12 ;
            RECT 147.045 5.875 147.205 6.63 ;
            RECT 147.555 6.37 147.715 7.12 ;
            RECT 148.065 5.875 148.225 6.63 ;
            RECT 148.575 6.37 148.735 7.12 ;
            RECT 149.085 5.875 149.245 6.63 ;
            RECT 149.595 6.37 149.755 7.12 ;
            RECT 150.105 5.875 150.265 6.63 ;
            RECT 150.615 6.37 150.775 7.12 ;
            RECT 151.125 5.875 151.285 6.63 ;
            RECT 151.635 6.37 151.795 7.12 ;
            RECT 152.145 5.875 152.305 6.63 ;
            RECT 152.655 6.37 152.815 7.12 ;
            RECT 153.165 5.875 153.325 6.63 ;
            RECT 153.675 6.37 153.835 7.12 ;
            RECT 154.185 5.875 154.345 6.63 ;
            RECT 154.695 6.37 154.855 7.12 ;
            RECT 155.205 5.875 155.365 6.63 ;
            RECT 155.715 6.37 155.875 7.12 ;
            RECT 156.225 5.875 156.385 6.63 ;
            RECT 156.735 6.37 156.895 7.12 ;
            RECT 157.245 5.875 157.405 6.63 ;
            RECT 157.755 6.37 157.915 7.12 ;
            RECT 158.265 5.875 158.425 6.63 ;
            RECT 158.775 6.37 158.935 7.12 ;
            RECT 159.285 5.875 159.445 6.63 ;
            RECT 159.795 6.37 159.955 7.12 ;
            RECT 160.305 5.875 160.465 6.63 ;
            RECT 160.815 6.37 160.975 7.12 ;
            RECT 161.325 5.875 161.485 6.63 ;
            RECT 161.835 6.37 161.995 7.12 ;
            RECT 162.345 5.875 162.505 6.63 ;
            RECT 162.855 6.37 163.015 7.12 ;
            RECT 163.365 5.875 163.525 6.63 ;
            RECT 163.875 6.37 164.035 7.12 ;
            RECT 164.385 5.875 164.545 6.63 ;
            RECT 164.895 6.37 165.055 7.12 ;
            RECT 165.405 5.875 165.565 6.63 ;
            RECT 165.915 6.37 166.075 7.12 ;
            RECT 166.425 5.875 166.585 6.63 ;
            RECT 166.935 6.37 167.095 7.12 ;
            RECT 167.445 5.875 167.605 6.63 ;
            RECT 167.955 6.37 168.115 7.12 ;
            RECT 135.825 5.875 167.605 6.085 ;
            RECT 135.315 6.91 168.115 7.12 ;
            RECT 57.455 5.05 57.885 5.26 ;
            RECT 58.065 4.34 58.225 5.26 ;
            RECT 60.325 4.34 60.485 5.26 ;
            RECT 62.585 4.34 62.745 5.26 ;
            RECT 64.845 4.34 65.005 5.26 ;
            RECT 67.105 4.34 67.265 5.26 ;
            RECT 69.365 4.34 69.525 5.26 ;
            RECT 71.625 4.34 71.785 5.26 ;
            RECT 73.885 4.34 74.045 5.26 ;
            RECT 58.065 5.05 74.045 5.26 ;
            RECT 163.055 1.475 163.485 1.685 ;
            RECT 261.795 1.475 262.225 1.685 ;
            RECT 163.395 0.44 163.555 1.19 ;
            RECT 163.905 0.93 164.065 1.685 ;
            RECT 164.415 0.44 164.575 1.19 ;
            RECT 164.925 0.93 165.085 1.685 ;
            RECT 165.435 0.44 165.595 1.19 ;
            RECT 165.945 0.93 166.105 1.685 ;
            RECT 166.455 0.44 166.615 1.19 ;
            RECT 166.965 0.93 167.125 1.685 ;
            RECT 167.475 0.44 167.635 1.19 ;
            RECT 167.985 0.93 168.145 1.685 ;
            RECT 168.495 0.44 168.655 1.19 ;
            RECT 169.005 0.93 169.165 1.685 ;
            RECT 169.515 0.44 169.675 1.19 ;
            RECT 170.025 0.93 170.185 1.685 ;
            RECT 170.535 0.44 170.695 1.19 ;
            RECT 171.045 0.93 171.205 1.685 ;
            RECT 171.555 0.44 171.715 1.19 ;
            RECT 172.065 0.93 172.225 1.685 ;
            RECT 172.575 0.44 172.735 1.19 ;
            RECT 173.085 0.93 173.245 1.685 ;
            RECT 173.595 0.44 173.755 1.19 ;
            RECT 174.105 0.93 174.265 1.685 ;
            RECT 174.615 0.44 174.775 1.19 ;
            RECT 175.125 0.93 175.285 1.685 ;
            RECT 175.635 0.44 175.795 1.19 ;
            RECT 176.145 0.93 176.305 1.685 ;
            RECT 176.655 0.44 176.815 1.19 ;
            RECT 177.165 0.93 177.325 1.685 ;
            RECT 177.675 0.44 177.835 1.19 ;
            RECT 178.185 0.93 178.345 1.685 ;
            RECT 178.695 0.44 178.855 1.19 ;
            RECT 179.205 0.93 179.365 1.685 ;
            RECT 179.715 0.44 179.875 1.19 ;
            RECT 180.225 0.93 180.385 1.685 ;
            RECT 180.735 0.44 180.895 1.19 ;
            RECT 181.245 0.93 181.405 1.685 ;
            RECT 181.755 0.44 181.915 1.19 ;
            RECT 182.265 0.93 182.425 1.685 ;
            RECT 182.775 0.44 182.935 1.19 ;
            RECT 183.285 0.93 183.445 1.685 ;
            RECT 183.795 0.44 183.955 1.19 ;
            RECT 184.305 0.93 184.465 1.685 ;
            RECT 184.815 0.44 184.975 1.19 ;
            RECT 185.325 0.93 185.485 1.685 ;
            RECT 185.835 0.44 185.995 1.19 ;
            RECT 186.345 0.93 186.505 1.685 ;
            RECT 186.855 0.44 187.015 1.19 ;
            RECT 187.365 0.93 187.525 1.685 ;
            RECT 187.875 0.44 188.035 1.19 ;
            RECT 188.385 0.93 188.545 1.685 ;
            RECT 188.895 0.44 189.055 1.19 ;
            RECT 189.405 0.93 189.565 1.685 ;
            RECT 189.915 0.44 190.075 1.19 ;
            RECT 190.425 0.93 190.585 1.685 ;
            RECT 190.935 0.44 191.095 1.19 ;
            RECT 191.445 0.93 191.605 1.685 ;
            RECT 191.955 0.44 192.115 1.19 ;
            RECT 192.465 0.93 192.625 1.685 ;
            RECT 192.975 0.44 193.135 1.19 ;
            RECT 193.485 0.93 193.645 1.685 ;
            RECT 193.995 0.44 194.155 1.19 ;
            RECT 194.505 0.93 194.665 1.685 ;
            RECT 195.015 0.44 195.175 1.19 ;
            RECT 195.525 0.93 195.685 1.685 ;
            RECT 196.035 0.44 196.195 1.19 ;
            RECT 196.545 0.93 196.705 1.685 ;
            RECT 197.055 0.44 197.215 1.19 ;
            RECT 197.565 0.93 197.725 1.685 ;
            RECT 198.075 0.44 198.235 1.19 ;
            RECT 198.585 0.93 198.745 1.685 ;
            RECT 199.095 0.44 199.255 1.19 ;
            RECT 199.605 0.93 199.765 1.685 ;
            RECT 200.115 0.44 200.275 1.19 ;
            RECT 200.625 0.93 200.785 1.685 ;
            RECT 201.135 0.44 201.295 1.19 ;
            RECT 201.645 0.93 201.805 1.685 ;
            RECT 202.155 0.44 202.315 1.19 ;
            RECT 202.665 0.93 202.825 1.685 ;
            RECT 203.175 0.44 203.335 1.19 ;
            RECT 203.685 0.93 203.845 1.685 ;
            RECT 204.195 0.44 204.355 1.19 ;
            RECT 204.705 0.93 204.865 1.685 ;
            RECT 205.215 0.44 205.375 1.19 ;
            RECT 205.725 0.93 205.885 1.685 ;
            RECT 206.235 0.44 206.395 1.19 ;
            RECT 206.745 0.93 206.905 1.685 ;
            RECT 207.255 0.44 207.415 1.19 ;
            RECT 207.765 0.93 207.925 1.685 ;
            RECT 208.275 0.44 208.435 1.19 ;
            RECT 208.785 0.93 208.945 1.685 ;
            RECT 209.295 0.44 209.455 1.19 ;
            RECT 209.805 0.93 209.965 1.685 ;
            RECT 210.315 0.44 210.475 1.19 ;
            RECT 210.825 0.93 210.985 1.685 ;
            RECT 211.335 0.44 211.495 1.19 ;
            RECT 211.845 0.93 212.005 1.685 ;
            RECT 212.355 0.44 212.515 1.19 ;
            RECT 212.865 0.93 213.025 1.685 ;
            RECT 213.375 0.44 213.535 1.19 ;
            RECT 213.885 0.93 214.045 1.685 ;
            RECT 214.395 0.44 214.555 1.19 ;
            RECT 214.905 0.93 215.065 1.685 ;
            RECT 215.415 0.44 215.575 1.19 ;
            RECT 215.925 0.93 216.085 1.685 ;
            RECT 216.435 0.44 216.595 1.19 ;
            RECT 216.945 0.93 217.105 1.685 ;
            RECT 217.455 0.44 217.615 1.19 ;
            RECT 217.965 0.93 218.125 1.685 ;
            RECT 218.475 0.44 218.635 1.19 ;
            RECT 218.985 0.93 219.145 1.685 ;
            RECT 219.495 0.44 219.655 1.19 ;
            RECT 220.005 0.93 220.165 1.685 ;
            RECT 220.515 0.44 220.675 1.19 ;
            RECT 221.025 0.93 221.185 1.685 ;
            RECT 221.535 0.44 221.695 1.19 ;
            RECT 222.045 0.93 222.205 1.685 ;
            RECT 222.555 0.44 222.715 1.19 ;
            RECT 223.065 0.93 223.225 1.685 ;
            RECT 223.575 0.44 223.735 1.19 ;
            RECT 224.085 0.93 224.245 1.685 ;
            RECT 224.595 0.44 224.755 1.19 ;
            RECT 225.105 0.93 225.265 1.685 ;
            RECT 225.615 0.44 225.775 1.19 ;
            RECT 226.125 0.93 226.285 1.685 ;
            RECT 226.635 0.44 226.795 1.19 ;
            RECT 227.145 0.93 227.305 1.685 ;
            RECT 227.655 0.44 227.815 1.19 ;
            RECT 228.165 0.93 228.325 1.685 ;
            RECT 228.675 0.44 228.835 1.19 ;
            RECT 229.185 0.93 229.345 1.685 ;
            RECT 229.695 0.44 229.855 1.19 ;
            RECT 230.205 0.93 230.365 1.685 ;
            RECT 230.715 0.44 230.875 1.19 ;
            RECT 231.225 0.93 231.385 1.685 ;
            RECT 231.735 0.44 231.895 1.19 ;
            RECT 232.245 0.93 232.405 1.685 ;
            RECT 232.755 0.44 232.915 1.19 ;
            RECT 233.265 0.93 233.425 1.685 ;
            RECT 233.775 0.44 233.935 1.19 ;
            RECT 234.285 0.93 234.445 1.685 ;
            RECT 234.795 0.44 234.955 1.19 ;
            RECT 235.305 0.93 235.465 1.685 ;
            RECT 235.815 0.44 235.975 1.19 ;
            RECT 236.325 0.93 236.485 1.685 ;
            RECT 236.835 0.44 236.995 1.19 ;
            RECT 237.345 0.93 237.505 1.685 ;
            RECT 237.855 0.44 238.015 1.19 ;
            RECT 238.365 0.93 238.525 1.685 ;
            RECT 238.875 0.44 239.035 1.19 ;
            RECT 239.385 0.93 239.545 1.685 ;
            RECT 239.895 0.44 240.055 1.19 ;
            RECT 240.405 0.93 240.565 1.685 ;
            RECT 240.915 0.44 241.075 1.19 ;
            RECT 241.425 0.93 241.585 1.685 ;
            RECT 241.935 0.44 242.095 1.19 ;
            RECT 242.445 0.93 242.605 1.685 ;
            RECT 242.955 0.44 243.115 1.19 ;
            RECT 243.465 0.93 243.625 1.685 ;
            RECT 243.975 0.44 244.135 1.19 ;
            RECT 244.485 0.93 244.645 1.685 ;
            RECT 244.995 0.44 245.155 1.19 ;
            RECT 245.505 0.93 245.665 1.685 ;
            RECT 246.015 0.44 246.175 1.19 ;
            RECT 246.525 0.93 246.685 1.685 ;
            RECT 247.035 0.44 247.195 1.19 ;
            RECT 247.545 0.93 247.705 1.685 ;
            RECT 248.055 0.44 248.215 1.19 ;
            RECT 248.565 0.93 248.725 1.685 ;
            RECT 249.075 0.44 249.235 1.19 ;
            RECT 249.585 0.93 249.745 1.685 ;
            RECT 250.095 0.44 250.255 1.19 ;
            RECT 250.605 0.93 250.765 1.685 ;
            RECT 251.115 0.44 251.275 1.19 ;
            RECT 251.625 0.93 251.785 1.685 ;
            RECT 252.135 0.44 252.295 1.19 ;
            RECT 252.645 0.93 252.805 1.685 ;
            RECT 253.155 0.44 253.315 1.19 ;
            RECT 253.665 0.93 253.825 1.685 ;
            RECT 254.175 0.44 254.335 1.19 ;
            RECT 254.685 0.93 254.845 1.685 ;
            RECT 255.195 0.44 255.355 1.19 ;
            RECT 255.705 0.93 255.865 1.685 ;
            RECT 256.215 0.44 256.375 1.19 ;
            RECT 256.725 0.93 256.885 1.685 ;
            RECT 257.235 0.44 257.395 1.19 ;
            RECT 257.745 0.93 257.905 1.685 ;
            RECT 258.255 0.44 258.415 1.19 ;
            RECT 258.765 0.93 258.925 1.685 ;
            RECT 259.275 0.44 259.435 1.19 ;
            RECT 259.785 0.93 259.945 1.685 ;
            RECT 260.295 0.44 260.455 1.19 ;
            RECT 260.805 0.93 260.965 1.685 ;
            RECT 261.315 0.44 261.475 1.19 ;
            RECT 163.905 1.475 212.005 1.685 ;
            RECT 212.865 1.475 260.965 1.685 ;
            RECT 163.395 0.44 261.475 0.65 ;
        LAYER Metal2 ;
            RECT 33.98 2.375 34.18 6.125 ;
            RECT 52.7 2.375 52.9 3.215 ;
            RECT 63.26 1.435 63.46 2.665 ;
            RECT 0.86 5.735 1.06 6.865 ;
            RECT 30.14 1.435 30.34 6.865 ;
            RECT 52.22 4.345 52.42 6.865 ;
            RECT 51.26 1.535 51.46 3.215 ;
            RECT 68.06 1.535 68.26 6.125 ;
            RECT 34.46 3.635 34.66 6.125 ;
            RECT 49.82 3.63 50.02 4.35 ;
            RECT 15.74 4.475 15.94 6.125 ;
            RECT 64.22 0.275 64.42 4.765 ;
            RECT 61.82 1.11 62.02 1.83 ;
            RECT 164.06 0.275 164.26 1.405 ;
            RECT 17.18 3.215 17.38 5.3 ;
            RECT 66.14 3.215 66.34 6.125 ;
            RECT 112.22 1.435 112.42 3.505 ;
            RECT 135.26 3.215 135.46 6.125 ;
            RECT 162.62 1.435 162.82 6.025 ;
            RECT 16.22 1.955 16.42 6.445 ;
            RECT 21.02 4.895 21.22 6.445 ;
            RECT 33.5 6.155 33.7 7.285 ;
            RECT 63.74 1.435 63.94 2.245 ;
            RECT 69.02 5.735 69.22 7.285 ;
            RECT 101.66 5.735 101.86 7.285 ;
            RECT 160.7 0.695 160.9 1.825 ;
            RECT 163.58 0.695 163.78 7.285 ;
            RECT 54.62 4.895 54.82 6.865 ;
            RECT 133.34 5.735 133.54 6.865 ;
            RECT 162.14 4.345 162.34 6.865 ;
            RECT 163.1 4.475 163.3 5.605 ;
            RECT 211.58 0.695 211.78 1.825 ;
            RECT 213.98 0.695 214.18 4.765 ;
            RECT 261.98 1.435 262.18 4.765 ;
            RECT 73.34 4.475 73.54 5.3 ;
            RECT 161.18 1.955 161.38 3.215 ;
            RECT 161.18 4.345 161.38 6.125 ;
            RECT 163.1 1.435 163.3 3.505 ;
            RECT 213.02 1.435 213.22 3.505 ;
            RECT 1.82 1.435 2.02 7.285 ;
            RECT 28.22 0.695 28.42 1.825 ;
            RECT 30.62 0.27 30.82 0.99 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 15.74 0.275 15.94 1.825 ;
            RECT 1.34 2.795 1.54 5.3 ;
            RECT 20.06 2.795 20.26 5.3 ;
            RECT 38.78 2.795 38.98 5.3 ;
            RECT 57.5 2.795 57.7 5.3 ;
            RECT 32.54 5.57 32.74 6.29 ;
            RECT 34.94 5.735 35.14 7.285 ;
            RECT 68.54 6.155 68.74 7.285 ;
            RECT 45.5 1.435 45.7 5.605 ;
            RECT 102.14 5.315 102.34 7.285 ;
            RECT 135.74 5.315 135.94 7.285 ;
        LAYER Metal3 ;
            RECT 33.935 2.42 63.505 2.62 ;
            RECT 0.815 6.62 52.465 6.82 ;
            RECT 51.215 1.58 68.305 1.78 ;
            RECT 34.415 3.68 50.065 3.88 ;
            RECT 49.775 4.1 51.025 4.3 ;
            RECT 15.695 4.52 64.465 4.72 ;
            RECT 61.775 1.16 164.305 1.36 ;
            RECT 17.135 3.26 135.505 3.46 ;
            RECT 135.215 5.78 162.865 5.98 ;
            RECT 160.655 0.74 163.825 0.94 ;
            RECT 16.175 2 63.985 2.2 ;
            RECT 68.975 5.78 101.905 5.98 ;
            RECT 16.175 6.2 33.745 6.4 ;
            RECT 33.455 7.04 69.265 7.24 ;
            RECT 101.615 7.04 163.825 7.24 ;
            RECT 211.535 0.74 214.225 0.94 ;
            RECT 163.055 4.52 262.225 4.72 ;
            RECT 162.095 5.36 163.345 5.56 ;
            RECT 54.575 6.62 162.385 6.82 ;
            RECT 161.135 2 163.345 2.2 ;
            RECT 163.055 3.26 213.265 3.46 ;
            RECT 73.295 4.52 161.425 4.72 ;
            RECT 28.175 0.74 30.865 0.94 ;
            RECT 32.495 5.78 35.185 5.98 ;
            RECT 34.895 6.2 68.785 6.4 ;
            RECT 45.455 5.36 135.985 5.56 ;
    END
END mcml_dff_x8
END LIBRARY

