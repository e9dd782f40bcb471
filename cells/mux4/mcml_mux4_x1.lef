VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_mux4_x1
    CLASS CORE  ;
    FOREIGN mcml_mux4_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 57.6 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 47.42 3.215 47.62 4.345 ;
        END
    END D0_P
    PIN D0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 47.9 3.215 48.1 4.345 ;
        END
    END D0_N
    PIN D1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 48.86 3.215 49.06 4.345 ;
        END
    END D1_P
    PIN D1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 49.34 3.215 49.54 4.345 ;
        END
    END D1_N
    PIN D2_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 50.3 3.215 50.5 4.345 ;
        END
    END D2_P
    PIN D2_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 50.78 3.215 50.98 4.345 ;
        END
    END D2_N
    PIN D3_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 51.74 3.215 51.94 4.345 ;
        END
    END D3_P
    PIN D3_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 52.22 3.215 52.42 4.345 ;
        END
    END D3_N
    PIN S0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 53.18 3.215 53.38 4.345 ;
        END
    END S0_P
    PIN S0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 53.66 3.215 53.86 4.345 ;
        END
    END S0_N
    PIN S1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 54.62 3.215 54.82 4.345 ;
        END
    END S1_P
    PIN S1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 55.1 3.215 55.3 4.345 ;
        END
    END S1_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 56.06 3.215 56.26 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 56.54 3.215 56.74 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 57.6 0.22 ;
                RECT 0 7.34 57.6 7.78 ;
                RECT 0.09 1.865 57.51 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 57.3 0 57.51 2.075 ;
                RECT 0.09 5.485 57.51 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 57.3 5.59 57.51 7.665 ;
                RECT 0.525 0 0.685 0.86 ;
                RECT 3.285 0 3.445 0.86 ;
                RECT 6.045 0 6.205 0.86 ;
                RECT 8.805 0 8.965 0.86 ;
                RECT 11.565 0 11.725 0.86 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 57.6 4 ;
                RECT 0.865 2.92 1.025 3.78 ;
                RECT 2.305 2.92 2.465 3.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 57.6 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 57.6 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 1.295 1.475 1.725 1.685 ;
            RECT 1.905 0.6 2.065 1.685 ;
            RECT 4.665 0.6 4.825 1.685 ;
            RECT 7.425 0.6 7.585 1.685 ;
            RECT 10.185 0.6 10.345 1.685 ;
            RECT 1.905 1.475 10.345 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 13.155 5.875 13.585 6.085 ;
            RECT 0.915 6.44 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.7 ;
            RECT 1.935 6.44 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.7 ;
            RECT 2.955 6.44 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.7 ;
            RECT 3.975 6.44 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.7 ;
            RECT 4.995 6.44 5.155 7.12 ;
            RECT 5.505 5.875 5.665 6.7 ;
            RECT 6.015 6.44 6.175 7.12 ;
            RECT 6.525 5.875 6.685 6.7 ;
            RECT 7.035 6.44 7.195 7.12 ;
            RECT 7.545 5.875 7.705 6.7 ;
            RECT 8.055 6.44 8.215 7.12 ;
            RECT 8.565 5.875 8.725 6.7 ;
            RECT 9.075 6.44 9.235 7.12 ;
            RECT 9.585 5.875 9.745 6.7 ;
            RECT 10.095 6.44 10.255 7.12 ;
            RECT 10.605 5.875 10.765 6.7 ;
            RECT 11.115 6.44 11.275 7.12 ;
            RECT 11.625 5.875 11.785 6.7 ;
            RECT 12.135 6.44 12.295 7.12 ;
            RECT 12.645 5.875 12.805 6.7 ;
            RECT 13.155 6.44 13.315 7.12 ;
            RECT 1.425 5.875 6.685 6.085 ;
            RECT 7.545 5.875 12.805 6.085 ;
            RECT 0.915 6.91 13.315 7.12 ;
            RECT 12.335 1.475 12.765 1.685 ;
            RECT 28.995 1.475 29.425 1.685 ;
            RECT 12.435 0.44 12.595 1.175 ;
            RECT 12.945 0.915 13.105 1.685 ;
            RECT 13.455 0.44 13.615 1.175 ;
            RECT 13.965 0.915 14.125 1.685 ;
            RECT 14.475 0.44 14.635 1.175 ;
            RECT 14.985 0.915 15.145 1.685 ;
            RECT 15.495 0.44 15.655 1.175 ;
            RECT 16.005 0.915 16.165 1.685 ;
            RECT 16.515 0.44 16.675 1.175 ;
            RECT 17.025 0.915 17.185 1.685 ;
            RECT 17.535 0.44 17.695 1.175 ;
            RECT 18.045 0.915 18.205 1.685 ;
            RECT 18.555 0.44 18.715 1.175 ;
            RECT 19.065 0.915 19.225 1.685 ;
            RECT 19.575 0.44 19.735 1.175 ;
            RECT 20.085 0.915 20.245 1.685 ;
            RECT 20.595 0.44 20.755 1.175 ;
            RECT 21.105 0.915 21.265 1.685 ;
            RECT 21.615 0.44 21.775 1.175 ;
            RECT 22.125 0.915 22.285 1.685 ;
            RECT 22.635 0.44 22.795 1.175 ;
            RECT 23.145 0.915 23.305 1.685 ;
            RECT 23.655 0.44 23.815 1.175 ;
            RECT 24.165 0.915 24.325 1.685 ;
            RECT 24.675 0.44 24.835 1.175 ;
            RECT 25.185 0.915 25.345 1.685 ;
            RECT 25.695 0.44 25.855 1.175 ;
            RECT 26.205 0.915 26.365 1.685 ;
            RECT 26.715 0.44 26.875 1.175 ;
            RECT 27.225 0.915 27.385 1.685 ;
            RECT 27.735 0.44 27.895 1.175 ;
            RECT 28.245 0.915 28.405 1.685 ;
            RECT 28.755 0.44 28.915 1.175 ;
            RECT 12.945 1.475 20.245 1.685 ;
            RECT 21.105 1.475 28.405 1.685 ;
            RECT 12.435 0.44 28.915 0.65 ;
            RECT 13.775 5.875 14.205 6.085 ;
            RECT 30.435 5.875 30.865 6.085 ;
            RECT 13.875 6.385 14.035 7.12 ;
            RECT 14.385 5.875 14.545 6.645 ;
            RECT 14.895 6.385 15.055 7.12 ;
            RECT 15.405 5.875 15.565 6.645 ;
            RECT 15.915 6.385 16.075 7.12 ;
            RECT 16.425 5.875 16.585 6.645 ;
            RECT 16.935 6.385 17.095 7.12 ;
            RECT 17.445 5.875 17.605 6.645 ;
            RECT 17.955 6.385 18.115 7.12 ;
            RECT 18.465 5.875 18.625 6.645 ;
            RECT 18.975 6.385 19.135 7.12 ;
            RECT 19.485 5.875 19.645 6.645 ;
            RECT 19.995 6.385 20.155 7.12 ;
            RECT 20.505 5.875 20.665 6.645 ;
            RECT 21.015 6.385 21.175 7.12 ;
            RECT 21.525 5.875 21.685 6.645 ;
            RECT 22.035 6.385 22.195 7.12 ;
            RECT 22.545 5.875 22.705 6.645 ;
            RECT 23.055 6.385 23.215 7.12 ;
            RECT 23.565 5.875 23.725 6.645 ;
            RECT 24.075 6.385 24.235 7.12 ;
            RECT 24.585 5.875 24.745 6.645 ;
            RECT 25.095 6.385 25.255 7.12 ;
            RECT 25.605 5.875 25.765 6.645 ;
            RECT 26.115 6.385 26.275 7.12 ;
            RECT 26.625 5.875 26.785 6.645 ;
            RECT 27.135 6.385 27.295 7.12 ;
            RECT 27.645 5.875 27.805 6.645 ;
            RECT 28.155 6.385 28.315 7.12 ;
            RECT 28.665 5.875 28.825 6.645 ;
            RECT 29.175 6.385 29.335 7.12 ;
            RECT 29.685 5.875 29.845 6.645 ;
            RECT 30.195 6.385 30.355 7.12 ;
            RECT 14.385 5.875 21.685 6.085 ;
            RECT 22.545 5.875 29.845 6.085 ;
            RECT 13.875 6.91 30.355 7.12 ;
            RECT 29.615 1.475 30.045 1.685 ;
            RECT 29.715 0.44 29.875 1.14 ;
            RECT 30.225 0.88 30.385 1.685 ;
            RECT 30.735 0.44 30.895 1.14 ;
            RECT 31.245 0.88 31.405 1.685 ;
            RECT 31.755 0.44 31.915 1.14 ;
            RECT 32.265 0.88 32.425 1.685 ;
            RECT 32.775 0.44 32.935 1.14 ;
            RECT 33.285 0.88 33.445 1.685 ;
            RECT 33.795 0.44 33.955 1.14 ;
            RECT 34.305 0.88 34.465 1.685 ;
            RECT 34.815 0.44 34.975 1.14 ;
            RECT 35.325 0.88 35.485 1.685 ;
            RECT 35.835 0.44 35.995 1.14 ;
            RECT 30.225 1.475 35.485 1.685 ;
            RECT 29.715 0.44 35.995 0.65 ;
            RECT 0.815 2.3 1.245 2.51 ;
            RECT 1.425 2.3 1.585 3.18 ;
            RECT 1.425 2.3 2.065 2.51 ;
            RECT 36.335 1.475 36.765 1.685 ;
            RECT 36.435 0.44 36.595 1.14 ;
            RECT 36.945 0.88 37.105 1.685 ;
            RECT 37.455 0.44 37.615 1.14 ;
            RECT 37.965 0.88 38.125 1.685 ;
            RECT 38.475 0.44 38.635 1.14 ;
            RECT 38.985 0.88 39.145 1.685 ;
            RECT 39.495 0.44 39.655 1.14 ;
            RECT 40.005 0.88 40.165 1.685 ;
            RECT 40.515 0.44 40.675 1.14 ;
            RECT 41.025 0.88 41.185 1.685 ;
            RECT 41.535 0.44 41.695 1.14 ;
            RECT 42.045 0.88 42.205 1.685 ;
            RECT 42.555 0.44 42.715 1.14 ;
            RECT 36.945 1.475 42.205 1.685 ;
            RECT 36.435 0.44 42.715 0.65 ;
            RECT 2.255 2.3 2.685 2.51 ;
            RECT 2.865 2.3 3.025 3.18 ;
            RECT 2.865 2.3 3.505 2.51 ;
            RECT 31.055 5.875 31.485 6.085 ;
            RECT 43.395 5.875 43.825 6.085 ;
            RECT 31.155 6.42 31.315 7.12 ;
            RECT 31.665 5.875 31.825 6.68 ;
            RECT 32.175 6.42 32.335 7.12 ;
            RECT 32.685 5.875 32.845 6.68 ;
            RECT 33.195 6.42 33.355 7.12 ;
            RECT 33.705 5.875 33.865 6.68 ;
            RECT 34.215 6.42 34.375 7.12 ;
            RECT 34.725 5.875 34.885 6.68 ;
            RECT 35.235 6.42 35.395 7.12 ;
            RECT 35.745 5.875 35.905 6.68 ;
            RECT 36.255 6.42 36.415 7.12 ;
            RECT 36.765 5.875 36.925 6.68 ;
            RECT 37.275 6.42 37.435 7.12 ;
            RECT 37.785 5.875 37.945 6.68 ;
            RECT 38.295 6.42 38.455 7.12 ;
            RECT 38.805 5.875 38.965 6.68 ;
            RECT 39.315 6.42 39.475 7.12 ;
            RECT 39.825 5.875 39.985 6.68 ;
            RECT 40.335 6.42 40.495 7.12 ;
            RECT 40.845 5.875 41.005 6.68 ;
            RECT 41.355 6.42 41.515 7.12 ;
            RECT 41.865 5.875 42.025 6.68 ;
            RECT 42.375 6.42 42.535 7.12 ;
            RECT 42.885 5.875 43.045 6.68 ;
            RECT 43.395 6.42 43.555 7.12 ;
            RECT 31.665 5.875 36.925 6.085 ;
            RECT 37.785 5.875 43.045 6.085 ;
            RECT 31.155 6.91 43.555 7.12 ;
            RECT 43.055 1.475 43.485 1.685 ;
            RECT 55.395 1.475 55.825 1.685 ;
            RECT 43.155 0.44 43.315 1.14 ;
            RECT 43.665 0.88 43.825 1.685 ;
            RECT 44.175 0.44 44.335 1.14 ;
            RECT 44.685 0.88 44.845 1.685 ;
            RECT 45.195 0.44 45.355 1.14 ;
            RECT 45.705 0.88 45.865 1.685 ;
            RECT 46.215 0.44 46.375 1.14 ;
            RECT 46.725 0.88 46.885 1.685 ;
            RECT 47.235 0.44 47.395 1.14 ;
            RECT 47.745 0.88 47.905 1.685 ;
            RECT 48.255 0.44 48.415 1.14 ;
            RECT 48.765 0.88 48.925 1.685 ;
            RECT 49.275 0.44 49.435 1.14 ;
            RECT 49.785 0.88 49.945 1.685 ;
            RECT 50.295 0.44 50.455 1.14 ;
            RECT 50.805 0.88 50.965 1.685 ;
            RECT 51.315 0.44 51.475 1.14 ;
            RECT 51.825 0.88 51.985 1.685 ;
            RECT 52.335 0.44 52.495 1.14 ;
            RECT 52.845 0.88 53.005 1.685 ;
            RECT 53.355 0.44 53.515 1.14 ;
            RECT 53.865 0.88 54.025 1.685 ;
            RECT 54.375 0.44 54.535 1.14 ;
            RECT 54.885 0.88 55.045 1.685 ;
            RECT 55.395 0.44 55.555 1.14 ;
            RECT 43.665 1.475 48.925 1.685 ;
            RECT 49.785 1.475 55.045 1.685 ;
            RECT 43.155 0.44 55.555 0.65 ;
            RECT 44.015 5.875 44.445 6.085 ;
            RECT 56.355 5.875 56.785 6.085 ;
            RECT 44.115 6.42 44.275 7.12 ;
            RECT 44.625 5.875 44.785 6.68 ;
            RECT 45.135 6.42 45.295 7.12 ;
            RECT 45.645 5.875 45.805 6.68 ;
            RECT 46.155 6.42 46.315 7.12 ;
            RECT 46.665 5.875 46.825 6.68 ;
            RECT 47.175 6.42 47.335 7.12 ;
            RECT 47.685 5.875 47.845 6.68 ;
            RECT 48.195 6.42 48.355 7.12 ;
            RECT 48.705 5.875 48.865 6.68 ;
            RECT 49.215 6.42 49.375 7.12 ;
            RECT 49.725 5.875 49.885 6.68 ;
            RECT 50.235 6.42 50.395 7.12 ;
            RECT 50.745 5.875 50.905 6.68 ;
            RECT 51.255 6.42 51.415 7.12 ;
            RECT 51.765 5.875 51.925 6.68 ;
            RECT 52.275 6.42 52.435 7.12 ;
            RECT 52.785 5.875 52.945 6.68 ;
            RECT 53.295 6.42 53.455 7.12 ;
            RECT 53.805 5.875 53.965 6.68 ;
            RECT 54.315 6.42 54.475 7.12 ;
            RECT 54.825 5.875 54.985 6.68 ;
            RECT 55.335 6.42 55.495 7.12 ;
            RECT 55.845 5.875 56.005 6.68 ;
            RECT 56.355 6.42 56.515 7.12 ;
            RECT 44.625 5.875 49.885 6.085 ;
            RECT 50.745 5.875 56.005 6.085 ;
            RECT 44.115 6.91 56.515 7.12 ;
        LAYER Metal2 ;
            RECT 47.9 4.345 48.1 6.445 ;
            RECT 56.54 5.73 56.74 6.45 ;
            RECT 44.06 3.215 44.26 6.125 ;
            RECT 49.34 1.535 49.54 3.215 ;
            RECT 55.58 1.27 55.78 1.99 ;
            RECT 43.1 1.11 43.3 1.83 ;
            RECT 48.86 1.115 49.06 3.215 ;
            RECT 43.58 5.735 43.78 6.865 ;
            RECT 50.78 4.345 50.98 6.865 ;
            RECT 31.1 5.57 31.3 6.29 ;
            RECT 50.3 4.345 50.5 6.025 ;
            RECT 36.38 1.435 36.58 2.245 ;
            RECT 52.22 1.955 52.42 3.215 ;
            RECT 29.66 1.435 29.86 2.665 ;
            RECT 51.74 2.375 51.94 3.215 ;
            RECT 29.18 1.435 29.38 4.345 ;
            RECT 30.62 4.055 30.82 6.125 ;
            RECT 12.38 1.435 12.58 3.925 ;
            RECT 13.82 3.635 14.02 6.125 ;
            RECT 13.34 5.315 13.54 6.125 ;
            RECT 55.1 4.345 55.3 5.605 ;
            RECT 0.86 4.895 1.06 6.125 ;
            RECT 54.62 4.345 54.82 5.185 ;
            RECT 2.78 1.435 2.98 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.26 1.06 3.085 ;
            RECT 2.3 2.26 2.5 3.085 ;
            RECT 29.18 5.73 29.38 6.45 ;
            RECT 44.54 6.155 44.74 7.285 ;
            RECT 21.02 1.535 21.22 6.125 ;
            RECT 43.58 0.275 43.78 1.825 ;
            RECT 27.74 1.435 27.94 6.865 ;
            RECT 31.58 6.57 31.78 7.29 ;
            RECT 19.58 1.11 19.78 1.83 ;
            RECT 35.42 0.275 35.62 1.405 ;
            RECT 36.86 0.275 37.06 1.405 ;
            RECT 12.38 5.735 12.58 6.865 ;
            RECT 14.3 6.57 14.5 7.29 ;
            RECT 6.14 1.955 6.34 6.125 ;
            RECT 12.86 0.275 13.06 2.245 ;
            RECT 1.82 2.26 2.02 4.765 ;
            RECT 34.94 1.435 35.14 4.765 ;
            RECT 36.38 4.475 36.58 6.125 ;
            RECT 48.38 1.435 48.58 6.125 ;
            RECT 0.38 1.115 0.58 7.285 ;
            RECT 3.26 0.695 3.46 2.665 ;
            RECT 37.34 0.695 37.54 1.825 ;
            RECT 42.62 5.735 42.82 7.285 ;
            RECT 50.3 0.695 50.5 1.825 ;
            RECT 55.58 5.735 55.78 7.285 ;
            RECT 56.06 4.345 56.26 6.025 ;
        LAYER Metal3 ;
            RECT 47.855 6.2 56.785 6.4 ;
            RECT 44.015 3.26 47.665 3.46 ;
            RECT 49.295 1.58 55.825 1.78 ;
            RECT 43.055 1.16 49.105 1.36 ;
            RECT 43.535 6.62 51.025 6.82 ;
            RECT 31.055 5.78 50.545 5.98 ;
            RECT 36.335 2 52.465 2.2 ;
            RECT 29.615 2.42 51.985 2.62 ;
            RECT 29.135 4.1 53.905 4.3 ;
            RECT 12.335 3.68 53.425 3.88 ;
            RECT 13.295 5.36 55.345 5.56 ;
            RECT 0.815 4.94 54.865 5.14 ;
            RECT 29.135 6.2 44.785 6.4 ;
            RECT 20.975 1.58 43.825 1.78 ;
            RECT 27.695 6.62 31.825 6.82 ;
            RECT 19.535 1.16 37.105 1.36 ;
            RECT 12.335 6.62 14.545 6.82 ;
            RECT 6.095 2 13.105 2.2 ;
            RECT 48.335 3.26 56.785 3.46 ;
            RECT 1.775 4.52 48.625 4.72 ;
            RECT 3.215 0.74 50.545 0.94 ;
            RECT 0.335 1.16 3.505 1.36 ;
            RECT 55.535 5.78 56.305 5.98 ;
            RECT 0.335 7.04 55.825 7.24 ;
    END
END mcml_mux4_x1
END LIBRARY

