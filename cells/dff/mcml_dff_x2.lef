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
    SIZE 82.08 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 38.3 3.215 38.5 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 38.78 3.215 38.98 4.345 ;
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
                RECT 62.78 3.215 62.98 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 63.74 3.215 63.94 4.345 ;
        END
    END Q_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 82.08 0.22 ;
                RECT 0 7.34 82.08 7.78 ;
                RECT 0.09 1.865 81.99 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 81.78 0 81.99 2.075 ;
                RECT 0.09 5.485 81.99 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 81.78 5.59 81.99 7.665 ;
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
                RECT 0 3.56 82.08 4 ;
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
                RECT 0 0.32 82.08 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 82.08 3.04 ;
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
            RECT 17.475 5.875 17.905 6.085 ;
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
            RECT 1.425 5.875 8.725 6.085 ;
            RECT 9.585 5.875 16.885 6.085 ;
            RECT 0.915 6.91 17.395 7.12 ;
            RECT 18.095 5.875 18.525 6.085 ;
            RECT 34.755 5.875 35.185 6.085 ;
            RECT 18.195 6.445 18.355 7.12 ;
            RECT 18.705 5.875 18.865 6.705 ;
            RECT 19.215 6.445 19.375 7.12 ;
            RECT 19.725 5.875 19.885 6.705 ;
            RECT 20.235 6.445 20.395 7.12 ;
            RECT 20.745 5.875 20.905 6.705 ;
            RECT 21.255 6.445 21.415 7.12 ;
            RECT 21.765 5.875 21.925 6.705 ;
            RECT 22.275 6.445 22.435 7.12 ;
            RECT 22.785 5.875 22.945 6.705 ;
            RECT 23.295 6.445 23.455 7.12 ;
            RECT 23.805 5.875 23.965 6.705 ;
            RECT 24.315 6.445 24.475 7.12 ;
            RECT 24.825 5.875 24.985 6.705 ;
            RECT 25.335 6.445 25.495 7.12 ;
            RECT 25.845 5.875 26.005 6.705 ;
            RECT 26.355 6.445 26.515 7.12 ;
            RECT 26.865 5.875 27.025 6.705 ;
            RECT 27.375 6.445 27.535 7.12 ;
            RECT 27.885 5.875 28.045 6.705 ;
            RECT 28.395 6.445 28.555 7.12 ;
            RECT 28.905 5.875 29.065 6.705 ;
            RECT 29.415 6.445 29.575 7.12 ;
            RECT 29.925 5.875 30.085 6.705 ;
            RECT 30.435 6.445 30.595 7.12 ;
            RECT 30.945 5.875 31.105 6.705 ;
            RECT 31.455 6.445 31.615 7.12 ;
            RECT 31.965 5.875 32.125 6.705 ;
            RECT 32.475 6.445 32.635 7.12 ;
            RECT 32.985 5.875 33.145 6.705 ;
            RECT 33.495 6.445 33.655 7.12 ;
            RECT 34.005 5.875 34.165 6.705 ;
            RECT 34.515 6.445 34.675 7.12 ;
            RECT 18.705 5.875 26.005 6.085 ;
            RECT 26.865 5.875 34.165 6.085 ;
            RECT 18.195 6.91 34.675 7.12 ;
            RECT 35.375 5.875 35.805 6.085 ;
            RECT 35.475 6.415 35.635 7.12 ;
            RECT 35.985 5.875 36.145 6.675 ;
            RECT 36.495 6.415 36.655 7.12 ;
            RECT 37.005 5.875 37.165 6.675 ;
            RECT 37.515 6.415 37.675 7.12 ;
            RECT 38.025 5.875 38.185 6.675 ;
            RECT 38.535 6.415 38.695 7.12 ;
            RECT 39.045 5.875 39.205 6.675 ;
            RECT 39.555 6.415 39.715 7.12 ;
            RECT 40.065 5.875 40.225 6.675 ;
            RECT 40.575 6.415 40.735 7.12 ;
            RECT 41.085 5.875 41.245 6.675 ;
            RECT 41.595 6.415 41.755 7.12 ;
            RECT 35.985 5.875 41.245 6.085 ;
            RECT 35.475 6.91 41.755 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 42.095 5.875 42.525 6.085 ;
            RECT 42.195 6.415 42.355 7.12 ;
            RECT 42.705 5.875 42.865 6.675 ;
            RECT 43.215 6.415 43.375 7.12 ;
            RECT 43.725 5.875 43.885 6.675 ;
            RECT 44.235 6.415 44.395 7.12 ;
            RECT 44.745 5.875 44.905 6.675 ;
            RECT 45.255 6.415 45.415 7.12 ;
            RECT 45.765 5.875 45.925 6.675 ;
            RECT 46.275 6.415 46.435 7.12 ;
            RECT 46.785 5.875 46.945 6.675 ;
            RECT 47.295 6.415 47.455 7.12 ;
            RECT 47.805 5.875 47.965 6.675 ;
            RECT 48.315 6.415 48.475 7.12 ;
            RECT 42.705 5.875 47.965 6.085 ;
            RECT 42.195 6.91 48.475 7.12 ;
            RECT 2.735 5.05 3.165 5.26 ;
            RECT 3.345 4.38 3.505 5.26 ;
            RECT 3.345 5.05 3.985 5.26 ;
            RECT 45.935 1.475 46.365 1.685 ;
            RECT 63.075 1.475 63.505 1.685 ;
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
            RECT 54.945 0.855 55.105 1.685 ;
            RECT 55.455 0.44 55.615 1.115 ;
            RECT 55.965 0.855 56.125 1.685 ;
            RECT 56.475 0.44 56.635 1.115 ;
            RECT 56.985 0.855 57.145 1.685 ;
            RECT 57.495 0.44 57.655 1.115 ;
            RECT 58.005 0.855 58.165 1.685 ;
            RECT 58.515 0.44 58.675 1.115 ;
            RECT 59.025 0.855 59.185 1.685 ;
            RECT 59.535 0.44 59.695 1.115 ;
            RECT 60.045 0.855 60.205 1.685 ;
            RECT 60.555 0.44 60.715 1.115 ;
            RECT 61.065 0.855 61.225 1.685 ;
            RECT 61.575 0.44 61.735 1.115 ;
            RECT 62.085 0.855 62.245 1.685 ;
            RECT 62.595 0.44 62.755 1.115 ;
            RECT 46.785 1.475 54.085 1.685 ;
            RECT 54.945 1.475 62.245 1.685 ;
            RECT 46.275 0.44 62.755 0.65 ;
            RECT 48.815 5.875 49.245 6.085 ;
            RECT 48.915 6.415 49.075 7.12 ;
            RECT 49.425 5.875 49.585 6.675 ;
            RECT 49.935 6.415 50.095 7.12 ;
            RECT 50.445 5.875 50.605 6.675 ;
            RECT 50.955 6.415 51.115 7.12 ;
            RECT 51.465 5.875 51.625 6.675 ;
            RECT 51.975 6.415 52.135 7.12 ;
            RECT 52.485 5.875 52.645 6.675 ;
            RECT 52.995 6.415 53.155 7.12 ;
            RECT 53.505 5.875 53.665 6.675 ;
            RECT 54.015 6.415 54.175 7.12 ;
            RECT 54.525 5.875 54.685 6.675 ;
            RECT 55.035 6.415 55.195 7.12 ;
            RECT 49.425 5.875 54.685 6.085 ;
            RECT 48.915 6.91 55.195 7.12 ;
            RECT 4.655 5.05 5.085 5.26 ;
            RECT 5.265 4.38 5.425 5.26 ;
            RECT 5.265 5.05 5.905 5.26 ;
            RECT 55.535 5.875 55.965 6.085 ;
            RECT 55.635 6.415 55.795 7.12 ;
            RECT 56.145 5.875 56.305 6.675 ;
            RECT 56.655 6.415 56.815 7.12 ;
            RECT 57.165 5.875 57.325 6.675 ;
            RECT 57.675 6.415 57.835 7.12 ;
            RECT 58.185 5.875 58.345 6.675 ;
            RECT 58.695 6.415 58.855 7.12 ;
            RECT 59.205 5.875 59.365 6.675 ;
            RECT 59.715 6.415 59.875 7.12 ;
            RECT 60.225 5.875 60.385 6.675 ;
            RECT 60.735 6.415 60.895 7.12 ;
            RECT 61.245 5.875 61.405 6.675 ;
            RECT 61.755 6.415 61.915 7.12 ;
            RECT 56.145 5.875 61.405 6.085 ;
            RECT 55.635 6.91 61.915 7.12 ;
            RECT 6.575 5.05 7.005 5.26 ;
            RECT 7.185 4.38 7.345 5.26 ;
            RECT 7.185 5.05 7.825 5.26 ;
            RECT 63.695 1.475 64.125 1.685 ;
            RECT 80.835 1.475 81.265 1.685 ;
            RECT 64.035 0.44 64.195 1.115 ;
            RECT 64.545 0.855 64.705 1.685 ;
            RECT 65.055 0.44 65.215 1.115 ;
            RECT 65.565 0.855 65.725 1.685 ;
            RECT 66.075 0.44 66.235 1.115 ;
            RECT 66.585 0.855 66.745 1.685 ;
            RECT 67.095 0.44 67.255 1.115 ;
            RECT 67.605 0.855 67.765 1.685 ;
            RECT 68.115 0.44 68.275 1.115 ;
            RECT 68.625 0.855 68.785 1.685 ;
            RECT 69.135 0.44 69.295 1.115 ;
            RECT 69.645 0.855 69.805 1.685 ;
            RECT 70.155 0.44 70.315 1.115 ;
            RECT 70.665 0.855 70.825 1.685 ;
            RECT 71.175 0.44 71.335 1.115 ;
            RECT 71.685 0.855 71.845 1.685 ;
            RECT 72.195 0.44 72.355 1.115 ;
            RECT 72.705 0.855 72.865 1.685 ;
            RECT 73.215 0.44 73.375 1.115 ;
            RECT 73.725 0.855 73.885 1.685 ;
            RECT 74.235 0.44 74.395 1.115 ;
            RECT 74.745 0.855 74.905 1.685 ;
            RECT 75.255 0.44 75.415 1.115 ;
            RECT 75.765 0.855 75.925 1.685 ;
            RECT 76.275 0.44 76.435 1.115 ;
            RECT 76.785 0.855 76.945 1.685 ;
            RECT 77.295 0.44 77.455 1.115 ;
            RECT 77.805 0.855 77.965 1.685 ;
            RECT 78.315 0.44 78.475 1.115 ;
            RECT 78.825 0.855 78.985 1.685 ;
            RECT 79.335 0.44 79.495 1.115 ;
            RECT 79.845 0.855 80.005 1.685 ;
            RECT 80.355 0.44 80.515 1.115 ;
            RECT 64.545 1.475 71.845 1.685 ;
            RECT 72.705 1.475 80.005 1.685 ;
            RECT 64.035 0.44 80.515 0.65 ;
        LAYER Metal2 ;
            RECT 17.66 5.57 17.86 6.29 ;
            RECT 34.94 5.57 35.14 6.29 ;
            RECT 40.22 4.345 40.42 6.025 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 1.34 4.895 1.54 6.025 ;
            RECT 18.14 4.895 18.34 6.125 ;
            RECT 39.74 4.345 39.94 5.185 ;
            RECT 38.78 4.345 38.98 5.605 ;
            RECT 42.14 5.315 42.34 6.125 ;
            RECT 35.42 4.475 35.62 6.125 ;
            RECT 38.3 4.345 38.5 4.765 ;
            RECT 8.06 1.955 8.26 6.125 ;
            RECT 46.46 0.275 46.66 2.245 ;
            RECT 33.5 1.115 33.7 6.125 ;
            RECT 64.22 0.275 64.42 1.405 ;
            RECT 1.82 3.215 2.02 5.3 ;
            RECT 36.38 3.215 36.58 6.125 ;
            RECT 46.94 1.435 47.14 3.505 ;
            RECT 55.58 3.215 55.78 6.125 ;
            RECT 63.26 1.435 63.46 3.925 ;
            RECT 0.38 1.535 0.58 6.865 ;
            RECT 3.74 4.895 3.94 6.865 ;
            RECT 34.46 5.315 34.66 7.285 ;
            RECT 43.1 5.735 43.3 7.285 ;
            RECT 45.98 0.695 46.18 1.825 ;
            RECT 48.86 5.57 49.06 6.29 ;
            RECT 55.1 0.695 55.3 1.825 ;
            RECT 5.66 3.635 5.86 5.3 ;
            RECT 54.14 3.635 54.34 6.125 ;
            RECT 61.82 4.475 62.02 5.605 ;
            RECT 63.74 4.345 63.94 5.605 ;
            RECT 64.7 1.435 64.9 3.505 ;
            RECT 81.02 1.435 81.22 3.505 ;
            RECT 4.22 2.375 4.42 6.445 ;
            RECT 7.58 4.895 7.78 6.445 ;
            RECT 48.38 6.155 48.58 7.285 ;
            RECT 56.54 5.735 56.74 7.285 ;
            RECT 62.78 1.535 62.98 3.215 ;
            RECT 63.74 0.695 63.94 1.825 ;
            RECT 72.86 0.695 73.06 1.825 ;
            RECT 2.3 1.435 2.5 7.285 ;
            RECT 25.82 1.435 26.02 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 24.38 0.275 24.58 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 2.78 2.795 2.98 5.3 ;
            RECT 4.7 2.795 4.9 5.3 ;
            RECT 6.62 2.795 6.82 5.3 ;
            RECT 16.22 5.735 16.42 6.865 ;
            RECT 41.18 6.57 41.38 7.29 ;
            RECT 42.62 6.57 42.82 7.29 ;
            RECT 25.34 4.055 25.54 6.125 ;
            RECT 54.62 4.055 54.82 7.285 ;
            RECT 56.06 6.57 56.26 7.29 ;
        LAYER Metal3 ;
            RECT 17.615 5.78 40.465 5.98 ;
            RECT 1.295 4.94 39.985 5.14 ;
            RECT 0.815 5.78 1.585 5.98 ;
            RECT 38.735 5.36 42.385 5.56 ;
            RECT 35.375 4.52 38.545 4.72 ;
            RECT 8.015 2 46.705 2.2 ;
            RECT 33.455 1.16 64.465 1.36 ;
            RECT 1.775 3.26 55.825 3.46 ;
            RECT 55.535 3.68 63.505 3.88 ;
            RECT 45.935 0.74 55.345 0.94 ;
            RECT 0.335 1.58 46.225 1.78 ;
            RECT 3.695 5.36 34.705 5.56 ;
            RECT 43.055 5.78 49.105 5.98 ;
            RECT 0.335 6.62 3.985 6.82 ;
            RECT 34.415 7.04 43.345 7.24 ;
            RECT 63.695 3.26 81.265 3.46 ;
            RECT 5.615 3.68 54.385 3.88 ;
            RECT 54.095 4.52 62.065 4.72 ;
            RECT 61.775 5.36 63.985 5.56 ;
            RECT 63.695 0.74 73.105 0.94 ;
            RECT 62.735 1.58 63.985 1.78 ;
            RECT 4.175 2.42 63.025 2.62 ;
            RECT 4.175 6.2 48.625 6.4 ;
            RECT 48.335 7.04 56.785 7.24 ;
            RECT 16.175 6.62 42.865 6.82 ;
            RECT 25.295 4.1 54.865 4.3 ;
            RECT 54.575 6.62 56.305 6.82 ;
    END
END mcml_dff_x2
END LIBRARY

