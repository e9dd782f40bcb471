VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_dff_x4
    CLASS CORE  ;
    FOREIGN mcml_dff_x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 135.36 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 26.3 3.215 26.5 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 26.78 3.215 26.98 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 27.74 3.215 27.94 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 28.22 3.215 28.42 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 83.42 3.215 83.62 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 84.38 3.215 84.58 4.345 ;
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
                RECT 8.225 0 8.385 1.18 ;
                RECT 9.985 0 10.145 1.18 ;
                RECT 11.745 0 11.905 1.18 ;
                RECT 13.505 0 13.665 1.18 ;
                RECT 15.265 0 15.425 1.18 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 135.36 4 ;
                RECT 0.775 3.78 0.935 4.6 ;
                RECT 3.035 3.78 3.195 4.6 ;
                RECT 5.295 3.78 5.455 4.6 ;
                RECT 7.555 3.78 7.715 4.6 ;
                RECT 9.815 3.78 9.975 4.6 ;
                RECT 10.375 3.78 10.535 4.6 ;
                RECT 12.635 3.78 12.795 4.6 ;
                RECT 14.895 3.78 15.055 4.6 ;
                RECT 17.155 3.78 17.315 4.6 ;
                RECT 19.415 3.78 19.575 4.6 ;
                RECT 19.975 3.78 20.135 4.6 ;
                RECT 22.235 3.78 22.395 4.6 ;
                RECT 24.495 3.78 24.655 4.6 ;
                RECT 26.755 3.78 26.915 4.6 ;
                RECT 29.015 3.78 29.175 4.6 ;
                RECT 29.575 3.78 29.735 4.6 ;
                RECT 31.835 3.78 31.995 4.6 ;
                RECT 34.095 3.78 34.255 4.6 ;
                RECT 36.355 3.78 36.515 4.6 ;
                RECT 38.615 3.78 38.775 4.6 ;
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
            RECT 1.425 1.475 6.865 1.685 ;
            RECT 8.495 1.475 8.925 1.685 ;
            RECT 9.105 0.58 9.265 1.685 ;
            RECT 10.865 0.58 11.025 1.685 ;
            RECT 12.625 0.58 12.785 1.685 ;
            RECT 14.385 0.58 14.545 1.685 ;
            RECT 9.105 1.475 14.545 1.685 ;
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
            RECT 15.695 1.475 16.125 1.685 ;
            RECT 32.355 1.475 32.785 1.685 ;
            RECT 15.795 0.44 15.955 1.19 ;
            RECT 16.305 0.93 16.465 1.685 ;
            RECT 16.815 0.44 16.975 1.19 ;
            RECT 17.325 0.93 17.485 1.685 ;
            RECT 17.835 0.44 17.995 1.19 ;
            RECT 18.345 0.93 18.505 1.685 ;
            RECT 18.855 0.44 19.015 1.19 ;
            RECT 19.365 0.93 19.525 1.685 ;
            RECT 19.875 0.44 20.035 1.19 ;
            RECT 20.385 0.93 20.545 1.685 ;
            RECT 20.895 0.44 21.055 1.19 ;
            RECT 21.405 0.93 21.565 1.685 ;
            RECT 21.915 0.44 22.075 1.19 ;
            RECT 22.425 0.93 22.585 1.685 ;
            RECT 22.935 0.44 23.095 1.19 ;
            RECT 23.445 0.93 23.605 1.685 ;
            RECT 23.955 0.44 24.115 1.19 ;
            RECT 24.465 0.93 24.625 1.685 ;
            RECT 24.975 0.44 25.135 1.19 ;
            RECT 25.485 0.93 25.645 1.685 ;
            RECT 25.995 0.44 26.155 1.19 ;
            RECT 26.505 0.93 26.665 1.685 ;
            RECT 27.015 0.44 27.175 1.19 ;
            RECT 27.525 0.93 27.685 1.685 ;
            RECT 28.035 0.44 28.195 1.19 ;
            RECT 28.545 0.93 28.705 1.685 ;
            RECT 29.055 0.44 29.215 1.19 ;
            RECT 29.565 0.93 29.725 1.685 ;
            RECT 30.075 0.44 30.235 1.19 ;
            RECT 30.585 0.93 30.745 1.685 ;
            RECT 31.095 0.44 31.255 1.19 ;
            RECT 31.605 0.93 31.765 1.685 ;
            RECT 32.115 0.44 32.275 1.19 ;
            RECT 16.305 1.475 23.605 1.685 ;
            RECT 24.465 1.475 31.765 1.685 ;
            RECT 15.795 0.44 32.275 0.65 ;
            RECT 18.095 5.875 18.525 6.085 ;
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
            RECT 18.705 5.875 34.165 6.085 ;
            RECT 18.195 6.91 34.675 7.12 ;
            RECT 1.295 5.05 1.725 5.26 ;
            RECT 1.905 4.34 2.065 5.26 ;
            RECT 4.165 4.34 4.325 5.26 ;
            RECT 6.425 4.34 6.585 5.26 ;
            RECT 8.685 4.34 8.845 5.26 ;
            RECT 1.905 5.05 8.845 5.26 ;
            RECT 35.375 5.875 35.805 6.085 ;
            RECT 35.475 6.37 35.635 7.12 ;
            RECT 35.985 5.875 36.145 6.63 ;
            RECT 36.495 6.37 36.655 7.12 ;
            RECT 37.005 5.875 37.165 6.63 ;
            RECT 37.515 6.37 37.675 7.12 ;
            RECT 38.025 5.875 38.185 6.63 ;
            RECT 38.535 6.37 38.695 7.12 ;
            RECT 39.045 5.875 39.205 6.63 ;
            RECT 39.555 6.37 39.715 7.12 ;
            RECT 40.065 5.875 40.225 6.63 ;
            RECT 40.575 6.37 40.735 7.12 ;
            RECT 41.085 5.875 41.245 6.63 ;
            RECT 41.595 6.37 41.755 7.12 ;
            RECT 42.105 5.875 42.265 6.63 ;
            RECT 42.615 6.37 42.775 7.12 ;
            RECT 43.125 5.875 43.285 6.63 ;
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
            RECT 35.985 5.875 51.445 6.085 ;
            RECT 35.475 6.91 51.955 7.12 ;
            RECT 10.895 5.05 11.325 5.26 ;
            RECT 11.505 4.34 11.665 5.26 ;
            RECT 13.765 4.34 13.925 5.26 ;
            RECT 16.025 4.34 16.185 5.26 ;
            RECT 18.285 4.34 18.445 5.26 ;
            RECT 11.505 5.05 18.445 5.26 ;
            RECT 32.975 1.475 33.405 1.685 ;
            RECT 82.755 1.475 83.185 1.685 ;
            RECT 33.315 0.44 33.475 1.19 ;
            RECT 33.825 0.93 33.985 1.685 ;
            RECT 34.335 0.44 34.495 1.19 ;
            RECT 34.845 0.93 35.005 1.685 ;
            RECT 35.355 0.44 35.515 1.19 ;
            RECT 35.865 0.93 36.025 1.685 ;
            RECT 36.375 0.44 36.535 1.19 ;
            RECT 36.885 0.93 37.045 1.685 ;
            RECT 37.395 0.44 37.555 1.19 ;
            RECT 37.905 0.93 38.065 1.685 ;
            RECT 38.415 0.44 38.575 1.19 ;
            RECT 38.925 0.93 39.085 1.685 ;
            RECT 39.435 0.44 39.595 1.19 ;
            RECT 39.945 0.93 40.105 1.685 ;
            RECT 40.455 0.44 40.615 1.19 ;
            RECT 40.965 0.93 41.125 1.685 ;
            RECT 41.475 0.44 41.635 1.19 ;
            RECT 41.985 0.93 42.145 1.685 ;
            RECT 42.495 0.44 42.655 1.19 ;
            RECT 43.005 0.93 43.165 1.685 ;
            RECT 43.515 0.44 43.675 1.19 ;
            RECT 44.025 0.93 44.185 1.685 ;
            RECT 44.535 0.44 44.695 1.19 ;
            RECT 45.045 0.93 45.205 1.685 ;
            RECT 45.555 0.44 45.715 1.19 ;
            RECT 46.065 0.93 46.225 1.685 ;
            RECT 46.575 0.44 46.735 1.19 ;
            RECT 47.085 0.93 47.245 1.685 ;
            RECT 47.595 0.44 47.755 1.19 ;
            RECT 48.105 0.93 48.265 1.685 ;
            RECT 48.615 0.44 48.775 1.19 ;
            RECT 49.125 0.93 49.285 1.685 ;
            RECT 49.635 0.44 49.795 1.19 ;
            RECT 50.145 0.93 50.305 1.685 ;
            RECT 50.655 0.44 50.815 1.19 ;
            RECT 51.165 0.93 51.325 1.685 ;
            RECT 51.675 0.44 51.835 1.19 ;
            RECT 52.185 0.93 52.345 1.685 ;
            RECT 52.695 0.44 52.855 1.19 ;
            RECT 53.205 0.93 53.365 1.685 ;
            RECT 53.715 0.44 53.875 1.19 ;
            RECT 54.225 0.93 54.385 1.685 ;
            RECT 54.735 0.44 54.895 1.19 ;
            RECT 55.245 0.93 55.405 1.685 ;
            RECT 55.755 0.44 55.915 1.19 ;
            RECT 56.265 0.93 56.425 1.685 ;
            RECT 56.775 0.44 56.935 1.19 ;
            RECT 57.285 0.93 57.445 1.685 ;
            RECT 57.795 0.44 57.955 1.19 ;
            RECT 58.305 0.93 58.465 1.685 ;
            RECT 58.815 0.44 58.975 1.19 ;
            RECT 59.325 0.93 59.485 1.685 ;
            RECT 59.835 0.44 59.995 1.19 ;
            RECT 60.345 0.93 60.505 1.685 ;
            RECT 60.855 0.44 61.015 1.19 ;
            RECT 61.365 0.93 61.525 1.685 ;
            RECT 61.875 0.44 62.035 1.19 ;
            RECT 62.385 0.93 62.545 1.685 ;
            RECT 62.895 0.44 63.055 1.19 ;
            RECT 63.405 0.93 63.565 1.685 ;
            RECT 63.915 0.44 64.075 1.19 ;
            RECT 64.425 0.93 64.585 1.685 ;
            RECT 64.935 0.44 65.095 1.19 ;
            RECT 65.445 0.93 65.605 1.685 ;
            RECT 65.955 0.44 66.115 1.19 ;
            RECT 66.465 0.93 66.625 1.685 ;
            RECT 66.975 0.44 67.135 1.19 ;
            RECT 67.485 0.93 67.645 1.685 ;
            RECT 67.995 0.44 68.155 1.19 ;
            RECT 68.505 0.93 68.665 1.685 ;
            RECT 69.015 0.44 69.175 1.19 ;
            RECT 69.525 0.93 69.685 1.685 ;
            RECT 70.035 0.44 70.195 1.19 ;
            RECT 70.545 0.93 70.705 1.685 ;
            RECT 71.055 0.44 71.215 1.19 ;
            RECT 71.565 0.93 71.725 1.685 ;
            RECT 72.075 0.44 72.235 1.19 ;
            RECT 72.585 0.93 72.745 1.685 ;
            RECT 73.095 0.44 73.255 1.19 ;
            RECT 73.605 0.93 73.765 1.685 ;
            RECT 74.115 0.44 74.275 1.19 ;
            RECT 74.625 0.93 74.785 1.685 ;
            RECT 75.135 0.44 75.295 1.19 ;
            RECT 75.645 0.93 75.805 1.685 ;
            RECT 76.155 0.44 76.315 1.19 ;
            RECT 76.665 0.93 76.825 1.685 ;
            RECT 77.175 0.44 77.335 1.19 ;
            RECT 77.685 0.93 77.845 1.685 ;
            RECT 78.195 0.44 78.355 1.19 ;
            RECT 78.705 0.93 78.865 1.685 ;
            RECT 79.215 0.44 79.375 1.19 ;
            RECT 79.725 0.93 79.885 1.685 ;
            RECT 80.235 0.44 80.395 1.19 ;
            RECT 80.745 0.93 80.905 1.685 ;
            RECT 81.255 0.44 81.415 1.19 ;
            RECT 81.765 0.93 81.925 1.685 ;
            RECT 82.275 0.44 82.435 1.19 ;
            RECT 33.825 1.475 57.445 1.685 ;
            RECT 58.305 1.475 81.925 1.685 ;
            RECT 33.315 0.44 82.435 0.65 ;
            RECT 52.655 5.875 53.085 6.085 ;
            RECT 52.755 6.37 52.915 7.12 ;
            RECT 53.265 5.875 53.425 6.63 ;
            RECT 53.775 6.37 53.935 7.12 ;
            RECT 54.285 5.875 54.445 6.63 ;
            RECT 54.795 6.37 54.955 7.12 ;
            RECT 55.305 5.875 55.465 6.63 ;
            RECT 55.815 6.37 55.975 7.12 ;
            RECT 56.325 5.875 56.485 6.63 ;
            RECT 56.835 6.37 56.995 7.12 ;
            RECT 57.345 5.875 57.505 6.63 ;
            RECT 57.855 6.37 58.015 7.12 ;
            RECT 58.365 5.875 58.525 6.63 ;
            RECT 58.875 6.37 59.035 7.12 ;
            RECT 59.385 5.875 59.545 6.63 ;
            RECT 59.895 6.37 60.055 7.12 ;
            RECT 60.405 5.875 60.565 6.63 ;
            RECT 60.915 6.37 61.075 7.12 ;
            RECT 61.425 5.875 61.585 6.63 ;
            RECT 61.935 6.37 62.095 7.12 ;
            RECT 62.445 5.875 62.605 6.63 ;
            RECT 62.955 6.37 63.115 7.12 ;
            RECT 63.465 5.875 63.625 6.63 ;
            RECT 63.975 6.37 64.135 7.12 ;
            RECT 64.485 5.875 64.645 6.63 ;
            RECT 64.995 6.37 65.155 7.12 ;
            RECT 65.505 5.875 65.665 6.63 ;
            RECT 66.015 6.37 66.175 7.12 ;
            RECT 66.525 5.875 66.685 6.63 ;
            RECT 67.035 6.37 67.195 7.12 ;
            RECT 67.545 5.875 67.705 6.63 ;
            RECT 68.055 6.37 68.215 7.12 ;
            RECT 68.565 5.875 68.725 6.63 ;
            RECT 69.075 6.37 69.235 7.12 ;
            RECT 53.265 5.875 68.725 6.085 ;
            RECT 52.755 6.91 69.235 7.12 ;
            RECT 20.495 5.05 20.925 5.26 ;
            RECT 21.105 4.34 21.265 5.26 ;
            RECT 23.365 4.34 23.525 5.26 ;
            RECT 25.625 4.34 25.785 5.26 ;
            RECT 27.885 4.34 28.045 5.26 ;
            RECT 21.105 5.05 28.045 5.26 ;
            RECT 69.935 5.875 70.365 6.085 ;
            RECT 70.035 6.37 70.195 7.12 ;
            RECT 70.545 5.875 70.705 6.63 ;
            RECT 71.055 6.37 71.215 7.12 ;
            RECT 71.565 5.875 71.725 6.63 ;
            RECT 72.075 6.37 72.235 7.12 ;
            RECT 72.585 5.875 72.745 6.63 ;
            RECT 73.095 6.37 73.255 7.12 ;
            RECT 73.605 5.875 73.765 6.63 ;
            RECT 74.115 6.37 74.275 7.12 ;
            RECT 74.625 5.875 74.785 6.63 ;
            RECT 75.135 6.37 75.295 7.12 ;
            RECT 75.645 5.875 75.805 6.63 ;
            RECT 76.155 6.37 76.315 7.12 ;
            RECT 76.665 5.875 76.825 6.63 ;
            RECT 77.175 6.37 77.335 7.12 ;
            RECT 77.685 5.875 77.845 6.63 ;
            RECT 78.195 6.37 78.355 7.12 ;
            RECT 78.705 5.875 78.865 6.63 ;
            RECT 79.215 6.37 79.375 7.12 ;
            RECT 79.725 5.875 79.885 6.63 ;
            RECT 80.235 6.37 80.395 7.12 ;
            RECT 80.745 5.875 80.905 6.63 ;
            RECT 81.255 6.37 81.415 7.12 ;
            RECT 81.765 5.875 81.925 6.63 ;
            RECT 82.275 6.37 82.435 7.12 ;
            RECT 82.785 5.875 82.945 6.63 ;
            RECT 83.295 6.37 83.455 7.12 ;
            RECT 83.805 5.875 83.965 6.63 ;
            RECT 84.315 6.37 84.475 7.12 ;
            RECT 84.825 5.875 84.985 6.63 ;
            RECT 85.335 6.37 85.495 7.12 ;
            RECT 85.845 5.875 86.005 6.63 ;
            RECT 86.355 6.37 86.515 7.12 ;
            RECT 70.545 5.875 86.005 6.085 ;
            RECT 70.035 6.91 86.515 7.12 ;
            RECT 30.095 5.05 30.525 5.26 ;
            RECT 30.705 4.34 30.865 5.26 ;
            RECT 32.965 4.34 33.125 5.26 ;
            RECT 35.225 4.34 35.385 5.26 ;
            RECT 37.485 4.34 37.645 5.26 ;
            RECT 30.705 5.05 37.645 5.26 ;
            RECT 83.375 1.475 83.805 1.685 ;
            RECT 133.155 1.475 133.585 1.685 ;
            RECT 83.715 0.44 83.875 1.19 ;
            RECT 84.225 0.93 84.385 1.685 ;
            RECT 84.735 0.44 84.895 1.19 ;
            RECT 85.245 0.93 85.405 1.685 ;
            RECT 85.755 0.44 85.915 1.19 ;
            RECT 86.265 0.93 86.425 1.685 ;
            RECT 86.775 0.44 86.935 1.19 ;
            RECT 87.285 0.93 87.445 1.685 ;
            RECT 87.795 0.44 87.955 1.19 ;
            RECT 88.305 0.93 88.465 1.685 ;
            RECT 88.815 0.44 88.975 1.19 ;
            RECT 89.325 0.93 89.485 1.685 ;
            RECT 89.835 0.44 89.995 1.19 ;
            RECT 90.345 0.93 90.505 1.685 ;
            RECT 90.855 0.44 91.015 1.19 ;
            RECT 91.365 0.93 91.525 1.685 ;
            RECT 91.875 0.44 92.035 1.19 ;
            RECT 92.385 0.93 92.545 1.685 ;
            RECT 92.895 0.44 93.055 1.19 ;
            RECT 93.405 0.93 93.565 1.685 ;
            RECT 93.915 0.44 94.075 1.19 ;
            RECT 94.425 0.93 94.585 1.685 ;
            RECT 94.935 0.44 95.095 1.19 ;
            RECT 95.445 0.93 95.605 1.685 ;
            RECT 95.955 0.44 96.115 1.19 ;
            RECT 96.465 0.93 96.625 1.685 ;
            RECT 96.975 0.44 97.135 1.19 ;
            RECT 97.485 0.93 97.645 1.685 ;
            RECT 97.995 0.44 98.155 1.19 ;
            RECT 98.505 0.93 98.665 1.685 ;
            RECT 99.015 0.44 99.175 1.19 ;
            RECT 99.525 0.93 99.685 1.685 ;
            RECT 100.035 0.44 100.195 1.19 ;
            RECT 100.545 0.93 100.705 1.685 ;
            RECT 101.055 0.44 101.215 1.19 ;
            RECT 101.565 0.93 101.725 1.685 ;
            RECT 102.075 0.44 102.235 1.19 ;
            RECT 102.585 0.93 102.745 1.685 ;
            RECT 103.095 0.44 103.255 1.19 ;
            RECT 103.605 0.93 103.765 1.685 ;
            RECT 104.115 0.44 104.275 1.19 ;
            RECT 104.625 0.93 104.785 1.685 ;
            RECT 105.135 0.44 105.295 1.19 ;
            RECT 105.645 0.93 105.805 1.685 ;
            RECT 106.155 0.44 106.315 1.19 ;
            RECT 106.665 0.93 106.825 1.685 ;
            RECT 107.175 0.44 107.335 1.19 ;
            RECT 107.685 0.93 107.845 1.685 ;
            RECT 108.195 0.44 108.355 1.19 ;
            RECT 108.705 0.93 108.865 1.685 ;
            RECT 109.215 0.44 109.375 1.19 ;
            RECT 109.725 0.93 109.885 1.685 ;
            RECT 110.235 0.44 110.395 1.19 ;
            RECT 110.745 0.93 110.905 1.685 ;
            RECT 111.255 0.44 111.415 1.19 ;
            RECT 111.765 0.93 111.925 1.685 ;
            RECT 112.275 0.44 112.435 1.19 ;
            RECT 112.785 0.93 112.945 1.685 ;
            RECT 113.295 0.44 113.455 1.19 ;
            RECT 113.805 0.93 113.965 1.685 ;
            RECT 114.315 0.44 114.475 1.19 ;
            RECT 114.825 0.93 114.985 1.685 ;
            RECT 115.335 0.44 115.495 1.19 ;
            RECT 115.845 0.93 116.005 1.685 ;
            RECT 116.355 0.44 116.515 1.19 ;
            RECT 116.865 0.93 117.025 1.685 ;
            RECT 117.375 0.44 117.535 1.19 ;
            RECT 117.885 0.93 118.045 1.685 ;
            RECT 118.395 0.44 118.555 1.19 ;
            RECT 118.905 0.93 119.065 1.685 ;
            RECT 119.415 0.44 119.575 1.19 ;
            RECT 119.925 0.93 120.085 1.685 ;
            RECT 120.435 0.44 120.595 1.19 ;
            RECT 120.945 0.93 121.105 1.685 ;
            RECT 121.455 0.44 121.615 1.19 ;
            RECT 121.965 0.93 122.125 1.685 ;
            RECT 122.475 0.44 122.635 1.19 ;
            RECT 122.985 0.93 123.145 1.685 ;
            RECT 123.495 0.44 123.655 1.19 ;
            RECT 124.005 0.93 124.165 1.685 ;
            RECT 124.515 0.44 124.675 1.19 ;
            RECT 125.025 0.93 125.185 1.685 ;
            RECT 125.535 0.44 125.695 1.19 ;
            RECT 126.045 0.93 126.205 1.685 ;
            RECT 126.555 0.44 126.715 1.19 ;
            RECT 127.065 0.93 127.225 1.685 ;
            RECT 127.575 0.44 127.735 1.19 ;
            RECT 128.085 0.93 128.245 1.685 ;
            RECT 128.595 0.44 128.755 1.19 ;
            RECT 129.105 0.93 129.265 1.685 ;
            RECT 129.615 0.44 129.775 1.19 ;
            RECT 130.125 0.93 130.285 1.685 ;
            RECT 130.635 0.44 130.795 1.19 ;
            RECT 131.145 0.93 131.305 1.685 ;
            RECT 131.655 0.44 131.815 1.19 ;
            RECT 132.165 0.93 132.325 1.685 ;
            RECT 132.675 0.44 132.835 1.19 ;
            RECT 84.225 1.475 107.845 1.685 ;
            RECT 108.705 1.475 132.325 1.685 ;
            RECT 83.715 0.44 132.835 0.65 ;
        LAYER Metal2 ;
            RECT 17.66 2.375 17.86 6.125 ;
            RECT 28.22 2.375 28.42 3.215 ;
            RECT 32.54 1.435 32.74 2.665 ;
            RECT 0.86 5.735 1.06 6.865 ;
            RECT 15.74 1.435 15.94 6.865 ;
            RECT 18.62 3.635 18.82 6.865 ;
            RECT 25.34 3.63 25.54 4.35 ;
            RECT 26.78 1.535 26.98 3.215 ;
            RECT 35.42 1.535 35.62 6.125 ;
            RECT 18.14 5.315 18.34 6.125 ;
            RECT 19.58 5.315 19.78 6.865 ;
            RECT 26.3 4.345 26.5 6.865 ;
            RECT 8.06 1.115 8.26 6.125 ;
            RECT 33.5 0.275 33.7 1.405 ;
            RECT 31.1 0.695 31.3 1.825 ;
            RECT 80.54 0.695 80.74 1.825 ;
            RECT 84.86 0.275 85.06 1.825 ;
            RECT 8.54 3.215 8.74 5.3 ;
            RECT 33.5 3.215 33.7 6.125 ;
            RECT 57.02 1.435 57.22 3.505 ;
            RECT 69.98 3.215 70.18 6.125 ;
            RECT 82.94 1.435 83.14 6.025 ;
            RECT 7.58 1.955 7.78 6.445 ;
            RECT 11.9 4.895 12.1 6.445 ;
            RECT 17.18 6.155 17.38 7.285 ;
            RECT 33.02 1.435 33.22 2.245 ;
            RECT 36.38 5.735 36.58 7.285 ;
            RECT 52.7 5.735 52.9 7.285 ;
            RECT 81.5 0.695 81.7 1.825 ;
            RECT 83.9 0.695 84.1 7.285 ;
            RECT 27.74 4.895 27.94 6.865 ;
            RECT 68.06 5.735 68.26 6.865 ;
            RECT 84.38 1.115 84.58 3.215 ;
            RECT 107.9 0.69 108.1 1.41 ;
            RECT 109.82 0.695 110.02 6.865 ;
            RECT 133.34 1.435 133.54 3.505 ;
            RECT 37.34 4.475 37.54 5.3 ;
            RECT 83.42 1.435 83.62 3.215 ;
            RECT 83.42 4.345 83.62 6.125 ;
            RECT 108.86 1.435 109.06 5.605 ;
            RECT 1.82 1.435 2.02 7.285 ;
            RECT 14.3 0.695 14.5 1.825 ;
            RECT 16.22 0.27 16.42 0.99 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 8.54 0.275 8.74 1.825 ;
            RECT 1.34 2.795 1.54 5.3 ;
            RECT 10.94 2.795 11.14 5.3 ;
            RECT 20.54 2.795 20.74 5.3 ;
            RECT 30.14 2.795 30.34 5.3 ;
            RECT 16.22 5.57 16.42 6.29 ;
            RECT 19.1 5.735 19.3 7.285 ;
            RECT 35.9 6.155 36.1 7.285 ;
            RECT 22.94 1.435 23.14 5.605 ;
            RECT 53.18 5.315 53.38 7.285 ;
            RECT 70.46 5.315 70.66 7.285 ;
        LAYER Metal3 ;
            RECT 17.615 2.42 32.785 2.62 ;
            RECT 18.575 3.68 25.585 3.88 ;
            RECT 25.295 4.1 27.985 4.3 ;
            RECT 0.815 6.62 18.865 6.82 ;
            RECT 26.735 1.58 35.665 1.78 ;
            RECT 18.095 5.36 19.825 5.56 ;
            RECT 19.535 6.62 26.545 6.82 ;
            RECT 8.015 1.16 33.745 1.36 ;
            RECT 31.055 0.74 80.785 0.94 ;
            RECT 80.495 1.58 85.105 1.78 ;
            RECT 8.495 3.26 70.225 3.46 ;
            RECT 69.935 5.78 83.185 5.98 ;
            RECT 81.455 0.74 84.145 0.94 ;
            RECT 7.535 2 33.265 2.2 ;
            RECT 36.335 5.78 52.945 5.98 ;
            RECT 7.535 6.2 17.425 6.4 ;
            RECT 17.135 7.04 36.625 7.24 ;
            RECT 52.655 7.04 84.145 7.24 ;
            RECT 107.855 0.74 110.065 0.94 ;
            RECT 84.335 1.16 108.145 1.36 ;
            RECT 109.775 3.26 133.585 3.46 ;
            RECT 27.695 6.62 110.065 6.82 ;
            RECT 37.295 4.52 83.665 4.72 ;
            RECT 83.375 5.36 109.105 5.56 ;
            RECT 14.255 0.74 16.465 0.94 ;
            RECT 16.175 5.78 19.345 5.98 ;
            RECT 19.055 6.2 36.145 6.4 ;
            RECT 22.895 5.36 70.705 5.56 ;
    END
END mcml_dff_x4
END LIBRARY

