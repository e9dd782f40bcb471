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
    SIZE 70.56 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 14.3 3.215 14.5 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 14.78 3.215 14.98 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 15.74 3.215 15.94 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 16.22 3.215 16.42 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 45.5 3.215 45.7 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 46.46 3.215 46.66 4.345 ;
        END
    END Q_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 70.56 0.22 ;
                RECT 0 7.34 70.56 7.78 ;
                RECT 0.09 1.865 70.47 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 70.26 0 70.47 2.075 ;
                RECT 0.09 5.485 70.47 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 70.26 5.59 70.47 7.665 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
                RECT 4.065 0 4.225 1.18 ;
                RECT 4.865 0 5.025 1.18 ;
                RECT 6.625 0 6.785 1.18 ;
                RECT 8.385 0 8.545 1.18 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 70.56 4 ;
                RECT 0.775 3.78 0.935 4.6 ;
                RECT 3.035 3.78 3.195 4.6 ;
                RECT 5.295 3.78 5.455 4.6 ;
                RECT 6.055 3.78 6.215 4.6 ;
                RECT 8.315 3.78 8.475 4.6 ;
                RECT 10.575 3.78 10.735 4.6 ;
                RECT 11.335 3.78 11.495 4.6 ;
                RECT 13.595 3.78 13.755 4.6 ;
                RECT 15.855 3.78 16.015 4.6 ;
                RECT 16.615 3.78 16.775 4.6 ;
                RECT 18.875 3.78 19.035 4.6 ;
                RECT 21.135 3.78 21.295 4.6 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 70.56 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 70.56 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 0.815 1.475 1.245 1.685 ;
            RECT 1.425 0.58 1.585 1.685 ;
            RECT 3.185 0.58 3.345 1.685 ;
            RECT 1.425 1.475 3.345 1.685 ;
            RECT 5.135 1.475 5.565 1.685 ;
            RECT 5.745 0.58 5.905 1.685 ;
            RECT 7.505 0.58 7.665 1.685 ;
            RECT 5.745 1.475 7.665 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 9.315 5.875 9.745 6.085 ;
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
            RECT 1.425 5.875 4.645 6.085 ;
            RECT 5.505 5.875 8.725 6.085 ;
            RECT 0.915 6.91 9.235 7.12 ;
            RECT 8.975 1.475 9.405 1.685 ;
            RECT 17.475 1.475 17.905 1.685 ;
            RECT 9.075 0.44 9.235 1.19 ;
            RECT 9.585 0.93 9.745 1.685 ;
            RECT 10.095 0.44 10.255 1.19 ;
            RECT 10.605 0.93 10.765 1.685 ;
            RECT 11.115 0.44 11.275 1.19 ;
            RECT 11.625 0.93 11.785 1.685 ;
            RECT 12.135 0.44 12.295 1.19 ;
            RECT 12.645 0.93 12.805 1.685 ;
            RECT 13.155 0.44 13.315 1.19 ;
            RECT 13.665 0.93 13.825 1.685 ;
            RECT 14.175 0.44 14.335 1.19 ;
            RECT 14.685 0.93 14.845 1.685 ;
            RECT 15.195 0.44 15.355 1.19 ;
            RECT 15.705 0.93 15.865 1.685 ;
            RECT 16.215 0.44 16.375 1.19 ;
            RECT 16.725 0.93 16.885 1.685 ;
            RECT 17.235 0.44 17.395 1.19 ;
            RECT 9.585 1.475 12.805 1.685 ;
            RECT 13.665 1.475 16.885 1.685 ;
            RECT 9.075 0.44 17.395 0.65 ;
            RECT 9.935 5.875 10.365 6.085 ;
            RECT 10.035 6.37 10.195 7.12 ;
            RECT 10.545 5.875 10.705 6.63 ;
            RECT 11.055 6.37 11.215 7.12 ;
            RECT 11.565 5.875 11.725 6.63 ;
            RECT 12.075 6.37 12.235 7.12 ;
            RECT 12.585 5.875 12.745 6.63 ;
            RECT 13.095 6.37 13.255 7.12 ;
            RECT 13.605 5.875 13.765 6.63 ;
            RECT 14.115 6.37 14.275 7.12 ;
            RECT 14.625 5.875 14.785 6.63 ;
            RECT 15.135 6.37 15.295 7.12 ;
            RECT 15.645 5.875 15.805 6.63 ;
            RECT 16.155 6.37 16.315 7.12 ;
            RECT 16.665 5.875 16.825 6.63 ;
            RECT 17.175 6.37 17.335 7.12 ;
            RECT 17.685 5.875 17.845 6.63 ;
            RECT 18.195 6.37 18.355 7.12 ;
            RECT 10.545 5.875 17.845 6.085 ;
            RECT 10.035 6.91 18.355 7.12 ;
            RECT 1.295 5.05 1.725 5.26 ;
            RECT 1.905 4.34 2.065 5.26 ;
            RECT 4.165 4.34 4.325 5.26 ;
            RECT 1.905 5.05 4.325 5.26 ;
            RECT 19.055 5.875 19.485 6.085 ;
            RECT 19.155 6.37 19.315 7.12 ;
            RECT 19.665 5.875 19.825 6.63 ;
            RECT 20.175 6.37 20.335 7.12 ;
            RECT 20.685 5.875 20.845 6.63 ;
            RECT 21.195 6.37 21.355 7.12 ;
            RECT 21.705 5.875 21.865 6.63 ;
            RECT 22.215 6.37 22.375 7.12 ;
            RECT 22.725 5.875 22.885 6.63 ;
            RECT 23.235 6.37 23.395 7.12 ;
            RECT 23.745 5.875 23.905 6.63 ;
            RECT 24.255 6.37 24.415 7.12 ;
            RECT 24.765 5.875 24.925 6.63 ;
            RECT 25.275 6.37 25.435 7.12 ;
            RECT 25.785 5.875 25.945 6.63 ;
            RECT 26.295 6.37 26.455 7.12 ;
            RECT 26.805 5.875 26.965 6.63 ;
            RECT 27.315 6.37 27.475 7.12 ;
            RECT 19.665 5.875 26.965 6.085 ;
            RECT 19.155 6.91 27.475 7.12 ;
            RECT 6.575 5.05 7.005 5.26 ;
            RECT 7.185 4.34 7.345 5.26 ;
            RECT 9.445 4.34 9.605 5.26 ;
            RECT 7.185 5.05 9.605 5.26 ;
            RECT 18.095 1.475 18.525 1.685 ;
            RECT 43.395 1.475 43.825 1.685 ;
            RECT 18.435 0.44 18.595 1.19 ;
            RECT 18.945 0.93 19.105 1.685 ;
            RECT 19.455 0.44 19.615 1.19 ;
            RECT 19.965 0.93 20.125 1.685 ;
            RECT 20.475 0.44 20.635 1.19 ;
            RECT 20.985 0.93 21.145 1.685 ;
            RECT 21.495 0.44 21.655 1.19 ;
            RECT 22.005 0.93 22.165 1.685 ;
            RECT 22.515 0.44 22.675 1.19 ;
            RECT 23.025 0.93 23.185 1.685 ;
            RECT 23.535 0.44 23.695 1.19 ;
            RECT 24.045 0.93 24.205 1.685 ;
            RECT 24.555 0.44 24.715 1.19 ;
            RECT 25.065 0.93 25.225 1.685 ;
            RECT 25.575 0.44 25.735 1.19 ;
            RECT 26.085 0.93 26.245 1.685 ;
            RECT 26.595 0.44 26.755 1.19 ;
            RECT 27.105 0.93 27.265 1.685 ;
            RECT 27.615 0.44 27.775 1.19 ;
            RECT 28.125 0.93 28.285 1.685 ;
            RECT 28.635 0.44 28.795 1.19 ;
            RECT 29.145 0.93 29.305 1.685 ;
            RECT 29.655 0.44 29.815 1.19 ;
            RECT 30.165 0.93 30.325 1.685 ;
            RECT 30.675 0.44 30.835 1.19 ;
            RECT 31.185 0.93 31.345 1.685 ;
            RECT 31.695 0.44 31.855 1.19 ;
            RECT 32.205 0.93 32.365 1.685 ;
            RECT 32.715 0.44 32.875 1.19 ;
            RECT 33.225 0.93 33.385 1.685 ;
            RECT 33.735 0.44 33.895 1.19 ;
            RECT 34.245 0.93 34.405 1.685 ;
            RECT 34.755 0.44 34.915 1.19 ;
            RECT 35.265 0.93 35.425 1.685 ;
            RECT 35.775 0.44 35.935 1.19 ;
            RECT 36.285 0.93 36.445 1.685 ;
            RECT 36.795 0.44 36.955 1.19 ;
            RECT 37.305 0.93 37.465 1.685 ;
            RECT 37.815 0.44 37.975 1.19 ;
            RECT 38.325 0.93 38.485 1.685 ;
            RECT 38.835 0.44 38.995 1.19 ;
            RECT 39.345 0.93 39.505 1.685 ;
            RECT 39.855 0.44 40.015 1.19 ;
            RECT 40.365 0.93 40.525 1.685 ;
            RECT 40.875 0.44 41.035 1.19 ;
            RECT 41.385 0.93 41.545 1.685 ;
            RECT 41.895 0.44 42.055 1.19 ;
            RECT 42.405 0.93 42.565 1.685 ;
            RECT 42.915 0.44 43.075 1.19 ;
            RECT 18.945 1.475 30.325 1.685 ;
            RECT 31.185 1.475 42.565 1.685 ;
            RECT 18.435 0.44 43.075 0.65 ;
            RECT 28.175 5.875 28.605 6.085 ;
            RECT 28.275 6.37 28.435 7.12 ;
            RECT 28.785 5.875 28.945 6.63 ;
            RECT 29.295 6.37 29.455 7.12 ;
            RECT 29.805 5.875 29.965 6.63 ;
            RECT 30.315 6.37 30.475 7.12 ;
            RECT 30.825 5.875 30.985 6.63 ;
            RECT 31.335 6.37 31.495 7.12 ;
            RECT 31.845 5.875 32.005 6.63 ;
            RECT 32.355 6.37 32.515 7.12 ;
            RECT 32.865 5.875 33.025 6.63 ;
            RECT 33.375 6.37 33.535 7.12 ;
            RECT 33.885 5.875 34.045 6.63 ;
            RECT 34.395 6.37 34.555 7.12 ;
            RECT 34.905 5.875 35.065 6.63 ;
            RECT 35.415 6.37 35.575 7.12 ;
            RECT 35.925 5.875 36.085 6.63 ;
            RECT 36.435 6.37 36.595 7.12 ;
            RECT 28.785 5.875 36.085 6.085 ;
            RECT 28.275 6.91 36.595 7.12 ;
            RECT 11.855 5.05 12.285 5.26 ;
            RECT 12.465 4.34 12.625 5.26 ;
            RECT 14.725 4.34 14.885 5.26 ;
            RECT 12.465 5.05 14.885 5.26 ;
            RECT 37.295 5.875 37.725 6.085 ;
            RECT 37.395 6.37 37.555 7.12 ;
            RECT 37.905 5.875 38.065 6.63 ;
            RECT 38.415 6.37 38.575 7.12 ;
            RECT 38.925 5.875 39.085 6.63 ;
            RECT 39.435 6.37 39.595 7.12 ;
            RECT 39.945 5.875 40.105 6.63 ;
            RECT 40.455 6.37 40.615 7.12 ;
            RECT 40.965 5.875 41.125 6.63 ;
            RECT 41.475 6.37 41.635 7.12 ;
            RECT 41.985 5.875 42.145 6.63 ;
            RECT 42.495 6.37 42.655 7.12 ;
            RECT 43.005 5.875 43.165 6.63 ;
            RECT 43.515 6.37 43.675 7.12 ;
            RECT 44.025 5.875 44.185 6.63 ;
            RECT 44.535 6.37 44.695 7.12 ;
            RECT 45.045 5.875 45.205 6.63 ;
            RECT 45.555 6.37 45.715 7.12 ;
            RECT 37.905 5.875 45.205 6.085 ;
            RECT 37.395 6.91 45.715 7.12 ;
            RECT 17.135 5.05 17.565 5.26 ;
            RECT 17.745 4.34 17.905 5.26 ;
            RECT 20.005 4.34 20.165 5.26 ;
            RECT 17.745 5.05 20.165 5.26 ;
            RECT 44.015 1.475 44.445 1.685 ;
            RECT 69.315 1.475 69.745 1.685 ;
            RECT 44.355 0.44 44.515 1.19 ;
            RECT 44.865 0.93 45.025 1.685 ;
            RECT 45.375 0.44 45.535 1.19 ;
            RECT 45.885 0.93 46.045 1.685 ;
            RECT 46.395 0.44 46.555 1.19 ;
            RECT 46.905 0.93 47.065 1.685 ;
            RECT 47.415 0.44 47.575 1.19 ;
            RECT 47.925 0.93 48.085 1.685 ;
            RECT 48.435 0.44 48.595 1.19 ;
            RECT 48.945 0.93 49.105 1.685 ;
            RECT 49.455 0.44 49.615 1.19 ;
            RECT 49.965 0.93 50.125 1.685 ;
            RECT 50.475 0.44 50.635 1.19 ;
            RECT 50.985 0.93 51.145 1.685 ;
            RECT 51.495 0.44 51.655 1.19 ;
            RECT 52.005 0.93 52.165 1.685 ;
            RECT 52.515 0.44 52.675 1.19 ;
            RECT 53.025 0.93 53.185 1.685 ;
            RECT 53.535 0.44 53.695 1.19 ;
            RECT 54.045 0.93 54.205 1.685 ;
            RECT 54.555 0.44 54.715 1.19 ;
            RECT 55.065 0.93 55.225 1.685 ;
            RECT 55.575 0.44 55.735 1.19 ;
            RECT 56.085 0.93 56.245 1.685 ;
            RECT 56.595 0.44 56.755 1.19 ;
            RECT 57.105 0.93 57.265 1.685 ;
            RECT 57.615 0.44 57.775 1.19 ;
            RECT 58.125 0.93 58.285 1.685 ;
            RECT 58.635 0.44 58.795 1.19 ;
            RECT 59.145 0.93 59.305 1.685 ;
            RECT 59.655 0.44 59.815 1.19 ;
            RECT 60.165 0.93 60.325 1.685 ;
            RECT 60.675 0.44 60.835 1.19 ;
            RECT 61.185 0.93 61.345 1.685 ;
            RECT 61.695 0.44 61.855 1.19 ;
            RECT 62.205 0.93 62.365 1.685 ;
            RECT 62.715 0.44 62.875 1.19 ;
            RECT 63.225 0.93 63.385 1.685 ;
            RECT 63.735 0.44 63.895 1.19 ;
            RECT 64.245 0.93 64.405 1.685 ;
            RECT 64.755 0.44 64.915 1.19 ;
            RECT 65.265 0.93 65.425 1.685 ;
            RECT 65.775 0.44 65.935 1.19 ;
            RECT 66.285 0.93 66.445 1.685 ;
            RECT 66.795 0.44 66.955 1.19 ;
            RECT 67.305 0.93 67.465 1.685 ;
            RECT 67.815 0.44 67.975 1.19 ;
            RECT 68.325 0.93 68.485 1.685 ;
            RECT 68.835 0.44 68.995 1.19 ;
            RECT 44.865 1.475 56.245 1.685 ;
            RECT 57.105 1.475 68.485 1.685 ;
            RECT 44.355 0.44 68.995 0.65 ;
        LAYER Metal2 ;
            RECT 9.5 5.57 9.7 6.29 ;
            RECT 10.46 1.955 10.66 6.025 ;
            RECT 16.22 1.955 16.42 3.215 ;
            RECT 17.66 1.435 17.86 2.245 ;
            RECT 0.86 5.735 1.06 7.285 ;
            RECT 8.54 1.535 8.74 7.285 ;
            RECT 9.02 1.27 9.22 1.99 ;
            RECT 11.42 4.055 11.62 7.285 ;
            RECT 14.78 4.345 14.98 5.185 ;
            RECT 16.22 4.895 16.42 6.025 ;
            RECT 19.1 5.57 19.3 6.29 ;
            RECT 9.98 3.215 10.18 6.125 ;
            RECT 4.22 1.115 4.42 6.125 ;
            RECT 18.62 0.275 18.82 1.405 ;
            RECT 15.74 1.27 15.94 1.99 ;
            RECT 44.54 0.275 44.74 1.825 ;
            RECT 3.74 3.635 3.94 5.3 ;
            RECT 10.94 3.635 11.14 4.765 ;
            RECT 16.7 4.475 16.9 6.125 ;
            RECT 29.66 1.435 29.86 6.025 ;
            RECT 37.34 5.57 37.54 6.29 ;
            RECT 43.58 1.435 43.78 6.025 ;
            RECT 0.38 2.375 0.58 6.445 ;
            RECT 9.02 4.895 9.22 6.865 ;
            RECT 18.14 0.695 18.34 2.665 ;
            RECT 20.06 5.735 20.26 6.865 ;
            RECT 28.22 5.735 28.42 6.865 ;
            RECT 31.58 0.695 31.78 1.825 ;
            RECT 13.34 4.895 13.54 7.285 ;
            RECT 35.42 5.735 35.62 7.285 ;
            RECT 46.46 0.695 46.66 3.215 ;
            RECT 58.46 0.695 58.66 7.285 ;
            RECT 69.5 1.435 69.7 3.505 ;
            RECT 18.14 3.215 18.34 5.3 ;
            RECT 44.06 1.435 44.26 3.505 ;
            RECT 44.54 5.57 44.74 6.29 ;
            RECT 45.5 4.345 45.7 6.025 ;
            RECT 57.5 1.435 57.7 6.025 ;
            RECT 1.82 1.435 2.02 7.285 ;
            RECT 7.1 0.695 7.3 1.825 ;
            RECT 9.5 0.27 9.7 0.99 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 5.18 0.275 5.38 1.825 ;
            RECT 1.34 2.795 1.54 5.3 ;
            RECT 6.62 2.795 6.82 5.3 ;
            RECT 11.9 2.795 12.1 5.3 ;
            RECT 17.18 2.795 17.38 5.3 ;
            RECT 8.06 5.315 8.26 6.125 ;
            RECT 10.94 5.315 11.14 7.285 ;
            RECT 19.58 5.315 19.78 7.285 ;
            RECT 12.38 1.435 12.58 6.445 ;
            RECT 28.7 6.155 28.9 7.285 ;
            RECT 37.82 6.155 38.02 7.285 ;
        LAYER Metal3 ;
            RECT 10.415 2 17.905 2.2 ;
            RECT 9.455 5.78 10.705 5.98 ;
            RECT 8.495 1.58 9.265 1.78 ;
            RECT 11.375 4.1 15.985 4.3 ;
            RECT 0.815 7.04 11.665 7.24 ;
            RECT 14.735 4.94 16.465 5.14 ;
            RECT 16.175 5.78 19.345 5.98 ;
            RECT 9.935 3.26 14.545 3.46 ;
            RECT 4.175 1.16 18.865 1.36 ;
            RECT 15.695 1.58 44.785 1.78 ;
            RECT 3.695 3.68 11.185 3.88 ;
            RECT 10.895 4.52 29.905 4.72 ;
            RECT 29.615 5.78 43.825 5.98 ;
            RECT 18.095 0.74 31.825 0.94 ;
            RECT 0.335 2.42 18.385 2.62 ;
            RECT 0.335 6.2 9.265 6.4 ;
            RECT 8.975 6.62 28.465 6.82 ;
            RECT 46.415 0.74 58.705 0.94 ;
            RECT 58.415 3.26 69.745 3.46 ;
            RECT 13.295 7.04 58.705 7.24 ;
            RECT 18.095 3.26 45.745 3.46 ;
            RECT 44.495 5.78 57.745 5.98 ;
            RECT 7.055 0.74 9.745 0.94 ;
            RECT 8.015 5.36 19.825 5.56 ;
            RECT 12.335 6.2 38.065 6.4 ;
    END
END mcml_dff_x2
END LIBRARY

