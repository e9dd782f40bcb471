VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_dff_x2
    CLASS CORE  ;
    FOREIGN mcml_dff_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 83.52 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 40.22 3.215 40.42 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 40.7 3.215 40.9 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 41.66 3.215 41.86 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 42.14 3.215 42.34 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 63.74 3.215 63.94 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 64.7 3.215 64.9 4.345 ;
        END
    END Q_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 83.52 0.22 ;
                RECT 0 7.34 83.52 7.78 ;
                RECT 0.09 1.865 83.43 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 83.22 0 83.43 2.075 ;
                RECT 0.09 5.485 83.43 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 83.22 5.59 83.43 7.665 ;
                RECT 0.525 0 0.685 0.86 ;
                RECT 3.285 0 3.445 0.86 ;
                RECT 6.045 0 6.205 0.86 ;
                RECT 8.805 0 8.965 0.86 ;
                RECT 11.565 0 11.725 0.86 ;
                RECT 14.325 0 14.485 0.86 ;
                RECT 17.085 0 17.245 0.86 ;
                RECT 19.845 0 20.005 0.86 ;
                RECT 22.605 0 22.765 0.86 ;
                RECT 23.565 0 23.725 0.86 ;
                RECT 26.325 0 26.485 0.86 ;
                RECT 29.085 0 29.245 0.86 ;
                RECT 31.845 0 32.005 0.86 ;
                RECT 34.605 0 34.765 0.86 ;
                RECT 37.365 0 37.525 0.86 ;
                RECT 40.125 0 40.285 0.86 ;
                RECT 42.885 0 43.045 0.86 ;
                RECT 45.645 0 45.805 0.86 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 83.52 4 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 1.985 3.78 2.145 4.64 ;
                RECT 2.785 3.78 2.945 4.64 ;
                RECT 3.905 3.78 4.065 4.64 ;
                RECT 4.705 3.78 4.865 4.64 ;
                RECT 5.825 3.78 5.985 4.64 ;
                RECT 6.625 3.78 6.785 4.64 ;
                RECT 7.745 3.78 7.905 4.64 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 83.52 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 83.52 3.04 ;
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
            RECT 1.905 1.475 21.385 1.685 ;
            RECT 24.335 1.475 24.765 1.685 ;
            RECT 24.945 0.6 25.105 1.685 ;
            RECT 27.705 0.6 27.865 1.685 ;
            RECT 30.465 0.6 30.625 1.685 ;
            RECT 33.225 0.6 33.385 1.685 ;
            RECT 35.985 0.6 36.145 1.685 ;
            RECT 38.745 0.6 38.905 1.685 ;
            RECT 41.505 0.6 41.665 1.685 ;
            RECT 44.265 0.6 44.425 1.685 ;
            RECT 24.945 1.475 44.425 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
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
            RECT 1.425 5.875 8.725 6.085 ;
            RECT 0.915 6.91 9.235 7.12 ;
            RECT 9.935 5.875 10.365 6.085 ;
            RECT 10.035 6.445 10.195 7.12 ;
            RECT 10.545 5.875 10.705 6.705 ;
            RECT 11.055 6.445 11.215 7.12 ;
            RECT 11.565 5.875 11.725 6.705 ;
            RECT 12.075 6.445 12.235 7.12 ;
            RECT 12.585 5.875 12.745 6.705 ;
            RECT 13.095 6.445 13.255 7.12 ;
            RECT 13.605 5.875 13.765 6.705 ;
            RECT 14.115 6.445 14.275 7.12 ;
            RECT 14.625 5.875 14.785 6.705 ;
            RECT 15.135 6.445 15.295 7.12 ;
            RECT 15.645 5.875 15.805 6.705 ;
            RECT 16.155 6.445 16.315 7.12 ;
            RECT 16.665 5.875 16.825 6.705 ;
            RECT 17.175 6.445 17.335 7.12 ;
            RECT 17.685 5.875 17.845 6.705 ;
            RECT 18.195 6.445 18.355 7.12 ;
            RECT 10.545 5.875 17.845 6.085 ;
            RECT 10.035 6.91 18.355 7.12 ;
            RECT 19.055 5.875 19.485 6.085 ;
            RECT 19.155 6.445 19.315 7.12 ;
            RECT 19.665 5.875 19.825 6.705 ;
            RECT 20.175 6.445 20.335 7.12 ;
            RECT 20.685 5.875 20.845 6.705 ;
            RECT 21.195 6.445 21.355 7.12 ;
            RECT 21.705 5.875 21.865 6.705 ;
            RECT 22.215 6.445 22.375 7.12 ;
            RECT 22.725 5.875 22.885 6.705 ;
            RECT 23.235 6.445 23.395 7.12 ;
            RECT 23.745 5.875 23.905 6.705 ;
            RECT 24.255 6.445 24.415 7.12 ;
            RECT 24.765 5.875 24.925 6.705 ;
            RECT 25.275 6.445 25.435 7.12 ;
            RECT 25.785 5.875 25.945 6.705 ;
            RECT 26.295 6.445 26.455 7.12 ;
            RECT 26.805 5.875 26.965 6.705 ;
            RECT 27.315 6.445 27.475 7.12 ;
            RECT 19.665 5.875 26.965 6.085 ;
            RECT 19.155 6.91 27.475 7.12 ;
            RECT 28.175 5.875 28.605 6.085 ;
            RECT 28.275 6.445 28.435 7.12 ;
            RECT 28.785 5.875 28.945 6.705 ;
            RECT 29.295 6.445 29.455 7.12 ;
            RECT 29.805 5.875 29.965 6.705 ;
            RECT 30.315 6.445 30.475 7.12 ;
            RECT 30.825 5.875 30.985 6.705 ;
            RECT 31.335 6.445 31.495 7.12 ;
            RECT 31.845 5.875 32.005 6.705 ;
            RECT 32.355 6.445 32.515 7.12 ;
            RECT 32.865 5.875 33.025 6.705 ;
            RECT 33.375 6.445 33.535 7.12 ;
            RECT 33.885 5.875 34.045 6.705 ;
            RECT 34.395 6.445 34.555 7.12 ;
            RECT 34.905 5.875 35.065 6.705 ;
            RECT 35.415 6.445 35.575 7.12 ;
            RECT 35.925 5.875 36.085 6.705 ;
            RECT 36.435 6.445 36.595 7.12 ;
            RECT 28.785 5.875 36.085 6.085 ;
            RECT 28.275 6.91 36.595 7.12 ;
            RECT 37.295 5.875 37.725 6.085 ;
            RECT 37.395 6.415 37.555 7.12 ;
            RECT 37.905 5.875 38.065 6.675 ;
            RECT 38.415 6.415 38.575 7.12 ;
            RECT 38.925 5.875 39.085 6.675 ;
            RECT 39.435 6.415 39.595 7.12 ;
            RECT 39.945 5.875 40.105 6.675 ;
            RECT 40.455 6.415 40.615 7.12 ;
            RECT 40.965 5.875 41.125 6.675 ;
            RECT 41.475 6.415 41.635 7.12 ;
            RECT 41.985 5.875 42.145 6.675 ;
            RECT 42.495 6.415 42.655 7.12 ;
            RECT 43.005 5.875 43.165 6.675 ;
            RECT 43.515 6.415 43.675 7.12 ;
            RECT 37.905 5.875 43.165 6.085 ;
            RECT 37.395 6.91 43.675 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 44.015 5.875 44.445 6.085 ;
            RECT 44.115 6.415 44.275 7.12 ;
            RECT 44.625 5.875 44.785 6.675 ;
            RECT 45.135 6.415 45.295 7.12 ;
            RECT 45.645 5.875 45.805 6.675 ;
            RECT 46.155 6.415 46.315 7.12 ;
            RECT 46.665 5.875 46.825 6.675 ;
            RECT 47.175 6.415 47.335 7.12 ;
            RECT 47.685 5.875 47.845 6.675 ;
            RECT 48.195 6.415 48.355 7.12 ;
            RECT 48.705 5.875 48.865 6.675 ;
            RECT 49.215 6.415 49.375 7.12 ;
            RECT 49.725 5.875 49.885 6.675 ;
            RECT 50.235 6.415 50.395 7.12 ;
            RECT 44.625 5.875 49.885 6.085 ;
            RECT 44.115 6.91 50.395 7.12 ;
            RECT 2.735 5.05 3.165 5.26 ;
            RECT 3.345 4.38 3.505 5.26 ;
            RECT 3.345 5.05 3.985 5.26 ;
            RECT 45.935 1.475 46.365 1.685 ;
            RECT 46.275 0.44 46.435 1.115 ;
            RECT 46.785 0.855 46.945 1.685 ;
            RECT 47.295 0.44 47.455 1.115 ;
            RECT 47.805 0.855 47.965 1.685 ;
            RECT 48.315 0.44 48.475 1.115 ;
            RECT 48.825 0.855 48.985 1.685 ;
            RECT 49.335 0.44 49.495 1.115 ;
            RECT 49.845 0.855 50.005 1.685 ;
            RECT 50.355 0.44 50.515 1.115 ;
            RECT 50.865 0.855 51.025 1.685 ;
            RECT 51.375 0.44 51.535 1.115 ;
            RECT 51.885 0.855 52.045 1.685 ;
            RECT 52.395 0.44 52.555 1.115 ;
            RECT 52.905 0.855 53.065 1.685 ;
            RECT 53.415 0.44 53.575 1.115 ;
            RECT 53.925 0.855 54.085 1.685 ;
            RECT 54.435 0.44 54.595 1.115 ;
            RECT 46.785 1.475 54.085 1.685 ;
            RECT 46.275 0.44 54.595 0.65 ;
            RECT 55.055 1.475 55.485 1.685 ;
            RECT 55.395 0.44 55.555 1.115 ;
            RECT 55.905 0.855 56.065 1.685 ;
            RECT 56.415 0.44 56.575 1.115 ;
            RECT 56.925 0.855 57.085 1.685 ;
            RECT 57.435 0.44 57.595 1.115 ;
            RECT 57.945 0.855 58.105 1.685 ;
            RECT 58.455 0.44 58.615 1.115 ;
            RECT 58.965 0.855 59.125 1.685 ;
            RECT 59.475 0.44 59.635 1.115 ;
            RECT 59.985 0.855 60.145 1.685 ;
            RECT 60.495 0.44 60.655 1.115 ;
            RECT 61.005 0.855 61.165 1.685 ;
            RECT 61.515 0.44 61.675 1.115 ;
            RECT 62.025 0.855 62.185 1.685 ;
            RECT 62.535 0.44 62.695 1.115 ;
            RECT 63.045 0.855 63.205 1.685 ;
            RECT 63.555 0.44 63.715 1.115 ;
            RECT 55.905 1.475 63.205 1.685 ;
            RECT 55.395 0.44 63.715 0.65 ;
            RECT 50.735 5.875 51.165 6.085 ;
            RECT 50.835 6.415 50.995 7.12 ;
            RECT 51.345 5.875 51.505 6.675 ;
            RECT 51.855 6.415 52.015 7.12 ;
            RECT 52.365 5.875 52.525 6.675 ;
            RECT 52.875 6.415 53.035 7.12 ;
            RECT 53.385 5.875 53.545 6.675 ;
            RECT 53.895 6.415 54.055 7.12 ;
            RECT 54.405 5.875 54.565 6.675 ;
            RECT 54.915 6.415 55.075 7.12 ;
            RECT 55.425 5.875 55.585 6.675 ;
            RECT 55.935 6.415 56.095 7.12 ;
            RECT 56.445 5.875 56.605 6.675 ;
            RECT 56.955 6.415 57.115 7.12 ;
            RECT 51.345 5.875 56.605 6.085 ;
            RECT 50.835 6.91 57.115 7.12 ;
            RECT 4.655 5.05 5.085 5.26 ;
            RECT 5.265 4.38 5.425 5.26 ;
            RECT 5.265 5.05 5.905 5.26 ;
            RECT 57.455 5.875 57.885 6.085 ;
            RECT 57.555 6.415 57.715 7.12 ;
            RECT 58.065 5.875 58.225 6.675 ;
            RECT 58.575 6.415 58.735 7.12 ;
            RECT 59.085 5.875 59.245 6.675 ;
            RECT 59.595 6.415 59.755 7.12 ;
            RECT 60.105 5.875 60.265 6.675 ;
            RECT 60.615 6.415 60.775 7.12 ;
            RECT 61.125 5.875 61.285 6.675 ;
            RECT 61.635 6.415 61.795 7.12 ;
            RECT 62.145 5.875 62.305 6.675 ;
            RECT 62.655 6.415 62.815 7.12 ;
            RECT 63.165 5.875 63.325 6.675 ;
            RECT 63.675 6.415 63.835 7.12 ;
            RECT 58.065 5.875 63.325 6.085 ;
            RECT 57.555 6.91 63.835 7.12 ;
            RECT 6.575 5.05 7.005 5.26 ;
            RECT 7.185 4.38 7.345 5.26 ;
            RECT 7.185 5.05 7.825 5.26 ;
            RECT 64.175 1.475 64.605 1.685 ;
            RECT 64.515 0.44 64.675 1.115 ;
            RECT 65.025 0.855 65.185 1.685 ;
            RECT 65.535 0.44 65.695 1.115 ;
            RECT 66.045 0.855 66.205 1.685 ;
            RECT 66.555 0.44 66.715 1.115 ;
            RECT 67.065 0.855 67.225 1.685 ;
            RECT 67.575 0.44 67.735 1.115 ;
            RECT 68.085 0.855 68.245 1.685 ;
            RECT 68.595 0.44 68.755 1.115 ;
            RECT 69.105 0.855 69.265 1.685 ;
            RECT 69.615 0.44 69.775 1.115 ;
            RECT 70.125 0.855 70.285 1.685 ;
            RECT 70.635 0.44 70.795 1.115 ;
            RECT 71.145 0.855 71.305 1.685 ;
            RECT 71.655 0.44 71.815 1.115 ;
            RECT 72.165 0.855 72.325 1.685 ;
            RECT 72.675 0.44 72.835 1.115 ;
            RECT 65.025 1.475 72.325 1.685 ;
            RECT 64.515 0.44 72.835 0.65 ;
            RECT 73.295 1.475 73.725 1.685 ;
            RECT 73.635 0.44 73.795 1.115 ;
            RECT 74.145 0.855 74.305 1.685 ;
            RECT 74.655 0.44 74.815 1.115 ;
            RECT 75.165 0.855 75.325 1.685 ;
            RECT 75.675 0.44 75.835 1.115 ;
            RECT 76.185 0.855 76.345 1.685 ;
            RECT 76.695 0.44 76.855 1.115 ;
            RECT 77.205 0.855 77.365 1.685 ;
            RECT 77.715 0.44 77.875 1.115 ;
            RECT 78.225 0.855 78.385 1.685 ;
            RECT 78.735 0.44 78.895 1.115 ;
            RECT 79.245 0.855 79.405 1.685 ;
            RECT 79.755 0.44 79.915 1.115 ;
            RECT 80.265 0.855 80.425 1.685 ;
            RECT 80.775 0.44 80.935 1.115 ;
            RECT 81.285 0.855 81.445 1.685 ;
            RECT 81.795 0.44 81.955 1.115 ;
            RECT 74.145 1.475 81.445 1.685 ;
            RECT 73.635 0.44 81.955 0.65 ;
        LAYER Metal2 ;
            RECT 9.98 5.735 10.18 7.285 ;
            RECT 28.22 5.735 28.42 7.285 ;
            RECT 42.14 4.345 42.34 6.025 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 1.34 3.215 1.54 6.025 ;
            RECT 19.1 3.215 19.3 6.125 ;
            RECT 44.06 4.055 44.26 6.125 ;
            RECT 37.34 1.535 37.54 6.125 ;
            RECT 40.22 1.535 40.42 3.215 ;
            RECT 8.06 1.955 8.26 6.125 ;
            RECT 46.46 0.275 46.66 2.245 ;
            RECT 55.58 0.275 55.78 2.245 ;
            RECT 35.42 2.375 35.62 6.125 ;
            RECT 64.7 0.275 64.9 2.665 ;
            RECT 73.82 0.275 74.02 1.405 ;
            RECT 1.82 3.635 2.02 5.3 ;
            RECT 38.3 3.635 38.5 6.125 ;
            RECT 46.94 1.435 47.14 3.925 ;
            RECT 55.1 1.435 55.3 5.605 ;
            RECT 57.5 5.315 57.7 6.125 ;
            RECT 3.74 4.89 3.94 5.61 ;
            RECT 36.86 5.315 37.06 7.285 ;
            RECT 45.02 5.735 45.22 7.285 ;
            RECT 45.98 0.695 46.18 1.825 ;
            RECT 50.78 5.735 50.98 7.285 ;
            RECT 58.46 0.695 58.66 7.285 ;
            RECT 5.66 4.895 5.86 6.865 ;
            RECT 56.06 5.735 56.26 6.865 ;
            RECT 59.42 6.57 59.62 7.29 ;
            RECT 65.18 1.435 65.38 3.505 ;
            RECT 73.34 0.695 73.54 3.505 ;
            RECT 75.26 0.695 75.46 7.285 ;
            RECT 7.58 4.475 7.78 5.3 ;
            RECT 62.78 5.57 62.98 6.29 ;
            RECT 63.74 1.535 63.94 3.215 ;
            RECT 63.74 4.345 63.94 6.025 ;
            RECT 64.22 1.27 64.42 1.99 ;
            RECT 74.3 1.435 74.5 6.025 ;
            RECT 2.3 1.435 2.5 7.285 ;
            RECT 10.46 6.155 10.66 7.285 ;
            RECT 25.34 1.435 25.54 7.285 ;
            RECT 28.7 4.055 28.9 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 24.38 0.275 24.58 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 2.78 2.795 2.98 5.3 ;
            RECT 4.7 2.795 4.9 5.3 ;
            RECT 6.62 2.795 6.82 5.3 ;
            RECT 17.18 5.73 17.38 6.45 ;
            RECT 43.1 6.155 43.3 7.285 ;
            RECT 44.54 6.155 44.74 7.285 ;
            RECT 26.3 4.895 26.5 6.125 ;
            RECT 56.54 4.895 56.74 7.285 ;
            RECT 57.98 6.155 58.18 7.285 ;
        LAYER Metal3 ;
            RECT 28.175 5.78 42.385 5.98 ;
            RECT 9.935 7.04 28.465 7.24 ;
            RECT 1.295 3.26 41.905 3.46 ;
            RECT 0.815 5.78 1.585 5.98 ;
            RECT 40.655 4.1 44.305 4.3 ;
            RECT 37.295 1.58 40.465 1.78 ;
            RECT 8.015 2 55.825 2.2 ;
            RECT 64.655 1.16 74.065 1.36 ;
            RECT 35.375 2.42 64.945 2.62 ;
            RECT 46.895 1.58 55.345 1.78 ;
            RECT 1.775 3.68 47.185 3.88 ;
            RECT 55.055 5.36 57.745 5.56 ;
            RECT 45.935 0.74 58.705 0.94 ;
            RECT 3.695 5.36 37.105 5.56 ;
            RECT 44.975 5.78 51.025 5.98 ;
            RECT 36.815 7.04 45.265 7.24 ;
            RECT 50.735 7.04 58.705 7.24 ;
            RECT 73.295 0.74 75.505 0.94 ;
            RECT 64.655 3.26 73.585 3.46 ;
            RECT 5.615 6.62 59.665 6.82 ;
            RECT 59.375 7.04 75.505 7.24 ;
            RECT 63.695 1.58 64.465 1.78 ;
            RECT 7.535 4.52 63.985 4.72 ;
            RECT 62.735 5.78 74.545 5.98 ;
            RECT 2.255 6.2 10.705 6.4 ;
            RECT 25.295 4.1 28.945 4.3 ;
            RECT 17.135 6.2 44.785 6.4 ;
            RECT 26.255 4.94 56.785 5.14 ;
            RECT 56.495 6.2 58.225 6.4 ;
    END
END mcml_dff_x2
END LIBRARY

