VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_mux4_x2
    CLASS CORE  ;
    FOREIGN mcml_mux4_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 59.04 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 48.38 3.215 48.58 4.345 ;
        END
    END D0_P
    PIN D0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 48.86 3.215 49.06 4.345 ;
        END
    END D0_N
    PIN D1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 49.82 3.215 50.02 4.345 ;
        END
    END D1_P
    PIN D1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 50.3 3.215 50.5 4.345 ;
        END
    END D1_N
    PIN D2_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 51.26 3.215 51.46 4.345 ;
        END
    END D2_P
    PIN D2_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 51.74 3.215 51.94 4.345 ;
        END
    END D2_N
    PIN D3_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 52.7 3.215 52.9 4.345 ;
        END
    END D3_P
    PIN D3_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 53.18 3.215 53.38 4.345 ;
        END
    END D3_N
    PIN S0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 54.14 3.215 54.34 4.345 ;
        END
    END S0_P
    PIN S0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 54.62 3.215 54.82 4.345 ;
        END
    END S0_N
    PIN S1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 55.58 3.215 55.78 4.345 ;
        END
    END S1_P
    PIN S1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 56.06 3.215 56.26 4.345 ;
        END
    END S1_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 57.02 3.215 57.22 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 57.5 3.215 57.7 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 59.04 0.22 ;
                RECT 0 7.34 59.04 7.78 ;
                RECT 0.09 1.865 58.95 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 58.74 0 58.95 2.075 ;
                RECT 0.09 5.485 58.95 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 58.74 5.59 58.95 7.665 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
                RECT 4.065 0 4.225 1.18 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 59.04 4 ;
                RECT 0.775 2.97 0.935 3.78 ;
                RECT 3.035 2.97 3.195 3.78 ;
                RECT 5.295 2.97 5.455 3.78 ;
                RECT 6.055 2.97 6.215 3.78 ;
                RECT 8.315 2.97 8.475 3.78 ;
                RECT 10.575 2.97 10.735 3.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 59.04 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 59.04 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 0.815 1.475 1.245 1.685 ;
            RECT 1.425 0.58 1.585 1.685 ;
            RECT 3.185 0.58 3.345 1.685 ;
            RECT 1.425 1.475 3.345 1.685 ;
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
            RECT 4.655 1.475 5.085 1.685 ;
            RECT 16.995 1.475 17.425 1.685 ;
            RECT 4.755 0.44 4.915 1.19 ;
            RECT 5.265 0.93 5.425 1.685 ;
            RECT 5.775 0.44 5.935 1.19 ;
            RECT 6.285 0.93 6.445 1.685 ;
            RECT 6.795 0.44 6.955 1.19 ;
            RECT 7.305 0.93 7.465 1.685 ;
            RECT 7.815 0.44 7.975 1.19 ;
            RECT 8.325 0.93 8.485 1.685 ;
            RECT 8.835 0.44 8.995 1.19 ;
            RECT 9.345 0.93 9.505 1.685 ;
            RECT 9.855 0.44 10.015 1.19 ;
            RECT 10.365 0.93 10.525 1.685 ;
            RECT 10.875 0.44 11.035 1.19 ;
            RECT 11.385 0.93 11.545 1.685 ;
            RECT 11.895 0.44 12.055 1.19 ;
            RECT 12.405 0.93 12.565 1.685 ;
            RECT 12.915 0.44 13.075 1.19 ;
            RECT 13.425 0.93 13.585 1.685 ;
            RECT 13.935 0.44 14.095 1.19 ;
            RECT 14.445 0.93 14.605 1.685 ;
            RECT 14.955 0.44 15.115 1.19 ;
            RECT 15.465 0.93 15.625 1.685 ;
            RECT 15.975 0.44 16.135 1.19 ;
            RECT 16.485 0.93 16.645 1.685 ;
            RECT 16.995 0.44 17.155 1.19 ;
            RECT 5.265 1.475 10.525 1.685 ;
            RECT 11.385 1.475 16.645 1.685 ;
            RECT 4.755 0.44 17.155 0.65 ;
            RECT 9.935 5.875 10.365 6.085 ;
            RECT 22.275 5.875 22.705 6.085 ;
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
            RECT 18.705 5.875 18.865 6.63 ;
            RECT 19.215 6.37 19.375 7.12 ;
            RECT 19.725 5.875 19.885 6.63 ;
            RECT 20.235 6.37 20.395 7.12 ;
            RECT 20.745 5.875 20.905 6.63 ;
            RECT 21.255 6.37 21.415 7.12 ;
            RECT 21.765 5.875 21.925 6.63 ;
            RECT 22.275 6.37 22.435 7.12 ;
            RECT 10.545 5.875 15.805 6.085 ;
            RECT 16.665 5.875 21.925 6.085 ;
            RECT 10.035 6.91 22.435 7.12 ;
            RECT 17.615 1.475 18.045 1.685 ;
            RECT 17.715 0.44 17.875 1.19 ;
            RECT 18.225 0.93 18.385 1.685 ;
            RECT 18.735 0.44 18.895 1.19 ;
            RECT 19.245 0.93 19.405 1.685 ;
            RECT 19.755 0.44 19.915 1.19 ;
            RECT 20.265 0.93 20.425 1.685 ;
            RECT 20.775 0.44 20.935 1.19 ;
            RECT 21.285 0.93 21.445 1.685 ;
            RECT 21.795 0.44 21.955 1.19 ;
            RECT 22.305 0.93 22.465 1.685 ;
            RECT 22.815 0.44 22.975 1.19 ;
            RECT 23.325 0.93 23.485 1.685 ;
            RECT 23.835 0.44 23.995 1.19 ;
            RECT 24.345 0.93 24.505 1.685 ;
            RECT 24.855 0.44 25.015 1.19 ;
            RECT 25.365 0.93 25.525 1.685 ;
            RECT 25.875 0.44 26.035 1.19 ;
            RECT 18.225 1.475 25.525 1.685 ;
            RECT 17.715 0.44 26.035 0.65 ;
            RECT 1.295 2.3 1.725 2.51 ;
            RECT 1.905 2.3 2.065 3.23 ;
            RECT 4.165 2.3 4.325 3.23 ;
            RECT 1.905 2.3 4.325 2.51 ;
            RECT 26.735 1.475 27.165 1.685 ;
            RECT 26.835 0.44 26.995 1.19 ;
            RECT 27.345 0.93 27.505 1.685 ;
            RECT 27.855 0.44 28.015 1.19 ;
            RECT 28.365 0.93 28.525 1.685 ;
            RECT 28.875 0.44 29.035 1.19 ;
            RECT 29.385 0.93 29.545 1.685 ;
            RECT 29.895 0.44 30.055 1.19 ;
            RECT 30.405 0.93 30.565 1.685 ;
            RECT 30.915 0.44 31.075 1.19 ;
            RECT 31.425 0.93 31.585 1.685 ;
            RECT 31.935 0.44 32.095 1.19 ;
            RECT 32.445 0.93 32.605 1.685 ;
            RECT 32.955 0.44 33.115 1.19 ;
            RECT 33.465 0.93 33.625 1.685 ;
            RECT 33.975 0.44 34.135 1.19 ;
            RECT 34.485 0.93 34.645 1.685 ;
            RECT 34.995 0.44 35.155 1.19 ;
            RECT 27.345 1.475 34.645 1.685 ;
            RECT 26.835 0.44 35.155 0.65 ;
            RECT 6.575 2.3 7.005 2.51 ;
            RECT 7.185 2.3 7.345 3.23 ;
            RECT 9.445 2.3 9.605 3.23 ;
            RECT 7.185 2.3 9.605 2.51 ;
            RECT 22.895 5.875 23.325 6.085 ;
            RECT 39.555 5.875 39.985 6.085 ;
            RECT 22.995 6.37 23.155 7.12 ;
            RECT 23.505 5.875 23.665 6.63 ;
            RECT 24.015 6.37 24.175 7.12 ;
            RECT 24.525 5.875 24.685 6.63 ;
            RECT 25.035 6.37 25.195 7.12 ;
            RECT 25.545 5.875 25.705 6.63 ;
            RECT 26.055 6.37 26.215 7.12 ;
            RECT 26.565 5.875 26.725 6.63 ;
            RECT 27.075 6.37 27.235 7.12 ;
            RECT 27.585 5.875 27.745 6.63 ;
            RECT 28.095 6.37 28.255 7.12 ;
            RECT 28.605 5.875 28.765 6.63 ;
            RECT 29.115 6.37 29.275 7.12 ;
            RECT 29.625 5.875 29.785 6.63 ;
            RECT 30.135 6.37 30.295 7.12 ;
            RECT 30.645 5.875 30.805 6.63 ;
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
            RECT 23.505 5.875 30.805 6.085 ;
            RECT 31.665 5.875 38.965 6.085 ;
            RECT 22.995 6.91 39.475 7.12 ;
            RECT 35.855 1.475 36.285 1.685 ;
            RECT 52.515 1.475 52.945 1.685 ;
            RECT 35.955 0.44 36.115 1.19 ;
            RECT 36.465 0.93 36.625 1.685 ;
            RECT 36.975 0.44 37.135 1.19 ;
            RECT 37.485 0.93 37.645 1.685 ;
            RECT 37.995 0.44 38.155 1.19 ;
            RECT 38.505 0.93 38.665 1.685 ;
            RECT 39.015 0.44 39.175 1.19 ;
            RECT 39.525 0.93 39.685 1.685 ;
            RECT 40.035 0.44 40.195 1.19 ;
            RECT 40.545 0.93 40.705 1.685 ;
            RECT 41.055 0.44 41.215 1.19 ;
            RECT 41.565 0.93 41.725 1.685 ;
            RECT 42.075 0.44 42.235 1.19 ;
            RECT 42.585 0.93 42.745 1.685 ;
            RECT 43.095 0.44 43.255 1.19 ;
            RECT 43.605 0.93 43.765 1.685 ;
            RECT 44.115 0.44 44.275 1.19 ;
            RECT 44.625 0.93 44.785 1.685 ;
            RECT 45.135 0.44 45.295 1.19 ;
            RECT 45.645 0.93 45.805 1.685 ;
            RECT 46.155 0.44 46.315 1.19 ;
            RECT 46.665 0.93 46.825 1.685 ;
            RECT 47.175 0.44 47.335 1.19 ;
            RECT 47.685 0.93 47.845 1.685 ;
            RECT 48.195 0.44 48.355 1.19 ;
            RECT 48.705 0.93 48.865 1.685 ;
            RECT 49.215 0.44 49.375 1.19 ;
            RECT 49.725 0.93 49.885 1.685 ;
            RECT 50.235 0.44 50.395 1.19 ;
            RECT 50.745 0.93 50.905 1.685 ;
            RECT 51.255 0.44 51.415 1.19 ;
            RECT 51.765 0.93 51.925 1.685 ;
            RECT 52.275 0.44 52.435 1.19 ;
            RECT 36.465 1.475 43.765 1.685 ;
            RECT 44.625 1.475 51.925 1.685 ;
            RECT 35.955 0.44 52.435 0.65 ;
            RECT 40.175 5.875 40.605 6.085 ;
            RECT 56.835 5.875 57.265 6.085 ;
            RECT 40.275 6.37 40.435 7.12 ;
            RECT 40.785 5.875 40.945 6.63 ;
            RECT 41.295 6.37 41.455 7.12 ;
            RECT 41.805 5.875 41.965 6.63 ;
            RECT 42.315 6.37 42.475 7.12 ;
            RECT 42.825 5.875 42.985 6.63 ;
            RECT 43.335 6.37 43.495 7.12 ;
            RECT 43.845 5.875 44.005 6.63 ;
            RECT 44.355 6.37 44.515 7.12 ;
            RECT 44.865 5.875 45.025 6.63 ;
            RECT 45.375 6.37 45.535 7.12 ;
            RECT 45.885 5.875 46.045 6.63 ;
            RECT 46.395 6.37 46.555 7.12 ;
            RECT 46.905 5.875 47.065 6.63 ;
            RECT 47.415 6.37 47.575 7.12 ;
            RECT 47.925 5.875 48.085 6.63 ;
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
            RECT 40.785 5.875 48.085 6.085 ;
            RECT 48.945 5.875 56.245 6.085 ;
            RECT 40.275 6.91 56.755 7.12 ;
        LAYER Metal2 ;
            RECT 48.86 4.345 49.06 5.185 ;
            RECT 57.02 4.895 57.22 6.125 ;
            RECT 40.22 4.475 40.42 6.125 ;
            RECT 48.38 4.345 48.58 4.765 ;
            RECT 50.3 1.955 50.5 3.215 ;
            RECT 52.7 1.435 52.9 2.245 ;
            RECT 35.9 1.27 36.1 1.99 ;
            RECT 49.82 1.535 50.02 3.215 ;
            RECT 39.74 3.215 39.94 6.125 ;
            RECT 22.94 5.73 23.14 6.45 ;
            RECT 51.26 4.345 51.46 6.445 ;
            RECT 26.78 1.435 26.98 2.665 ;
            RECT 53.18 2.375 53.38 3.215 ;
            RECT 17.66 1.435 17.86 2.245 ;
            RECT 49.34 1.955 49.54 4.765 ;
            RECT 52.7 4.345 52.9 4.765 ;
            RECT 17.18 1.27 17.38 1.99 ;
            RECT 22.46 1.535 22.66 6.125 ;
            RECT 54.62 4.345 54.82 6.025 ;
            RECT 4.7 1.435 4.9 5.605 ;
            RECT 9.98 5.315 10.18 6.125 ;
            RECT 54.14 4.345 54.34 5.605 ;
            RECT 9.5 5.735 9.7 6.865 ;
            RECT 56.06 4.345 56.26 6.865 ;
            RECT 0.86 4.895 1.06 6.125 ;
            RECT 28.22 1.115 28.42 5.185 ;
            RECT 55.58 1.115 55.78 3.215 ;
            RECT 1.82 1.435 2.02 7.285 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.26 1.54 3.085 ;
            RECT 6.62 2.26 6.82 3.085 ;
            RECT 21.5 3.635 21.7 6.125 ;
            RECT 40.7 3.635 40.9 7.285 ;
            RECT 15.26 3.215 15.46 6.125 ;
            RECT 36.38 0.275 36.58 3.505 ;
            RECT 16.22 1.435 16.42 7.285 ;
            RECT 23.42 6.715 23.62 7.44 ;
            RECT 9.98 1.11 10.18 1.83 ;
            RECT 18.14 0.275 18.34 1.405 ;
            RECT 27.26 0.275 27.46 1.405 ;
            RECT 8.06 5.735 8.26 7.285 ;
            RECT 10.46 6.715 10.66 7.44 ;
            RECT 4.22 0.695 4.42 6.125 ;
            RECT 5.18 0.27 5.38 0.99 ;
            RECT 3.74 2.26 3.94 4.345 ;
            RECT 24.86 1.435 25.06 4.345 ;
            RECT 30.14 4.055 30.34 6.125 ;
            RECT 43.1 1.435 43.3 4.345 ;
            RECT 47.42 4.055 47.62 6.125 ;
            RECT 9.02 0.695 9.22 2.665 ;
            RECT 33.98 0.695 34.18 1.825 ;
            RECT 38.3 5.735 38.5 7.285 ;
            RECT 51.26 0.695 51.46 1.825 ;
            RECT 55.58 5.735 55.78 7.285 ;
            RECT 57.02 1.535 57.22 3.215 ;
            RECT 58.46 1.535 58.66 6.025 ;
        LAYER Metal3 ;
            RECT 48.815 4.94 57.265 5.14 ;
            RECT 40.175 4.52 48.625 4.72 ;
            RECT 50.255 2 52.945 2.2 ;
            RECT 35.855 1.58 50.065 1.78 ;
            RECT 39.695 3.26 51.985 3.46 ;
            RECT 22.895 6.2 51.505 6.4 ;
            RECT 26.735 2.42 53.425 2.62 ;
            RECT 17.615 2 49.585 2.2 ;
            RECT 49.295 4.52 52.945 4.72 ;
            RECT 17.135 1.58 22.705 1.78 ;
            RECT 22.415 5.78 54.865 5.98 ;
            RECT 4.655 5.36 54.385 5.56 ;
            RECT 9.455 6.62 56.305 6.82 ;
            RECT 28.175 1.16 55.825 1.36 ;
            RECT 0.815 4.94 28.465 5.14 ;
            RECT 21.455 3.68 40.945 3.88 ;
            RECT 15.215 3.26 36.625 3.46 ;
            RECT 16.175 7.04 23.665 7.24 ;
            RECT 9.935 1.16 27.505 1.36 ;
            RECT 8.015 7.04 10.705 7.24 ;
            RECT 4.175 0.74 5.425 0.94 ;
            RECT 3.695 4.1 57.745 4.3 ;
            RECT 8.975 0.74 51.505 0.94 ;
            RECT 51.215 1.58 58.705 1.78 ;
            RECT 55.535 5.78 58.705 5.98 ;
            RECT 38.255 7.04 55.825 7.24 ;
    END
END mcml_mux4_x2
END LIBRARY

