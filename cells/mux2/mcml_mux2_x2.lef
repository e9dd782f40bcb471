VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_mux2_x2
    CLASS CORE  ;
    FOREIGN mcml_mux2_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 37.44 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 26.3 3.215 26.5 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 26.78 3.215 26.98 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 27.74 3.215 27.94 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 28.22 3.215 28.42 4.345 ;
        END
    END B_N
    PIN S_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 29.18 3.215 29.38 4.345 ;
        END
    END S_P
    PIN S_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 29.66 3.215 29.86 4.345 ;
        END
    END S_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 30.62 3.215 30.82 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 31.1 3.215 31.3 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 37.44 0.22 ;
                RECT 0 7.34 37.44 7.78 ;
                RECT 0.09 1.865 37.35 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 37.14 0 37.35 2.075 ;
                RECT 0.09 5.485 37.35 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 37.14 5.59 37.35 7.665 ;
                RECT 0.525 0 0.685 0.86 ;
                RECT 3.285 0 3.445 0.86 ;
                RECT 6.045 0 6.205 0.86 ;
                RECT 8.805 0 8.965 0.86 ;
                RECT 11.565 0 11.725 0.86 ;
                RECT 14.325 0 14.485 0.86 ;
                RECT 17.085 0 17.245 0.86 ;
                RECT 19.845 0 20.005 0.86 ;
                RECT 22.605 0 22.765 0.86 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 37.44 4 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 1.985 3.78 2.145 4.64 ;
                RECT 2.785 3.78 2.945 4.64 ;
                RECT 3.905 3.78 4.065 4.64 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 37.44 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 37.44 3.04 ;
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
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 0.915 6.41 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.67 ;
            RECT 1.935 6.41 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.67 ;
            RECT 2.955 6.41 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.67 ;
            RECT 3.975 6.41 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.67 ;
            RECT 4.995 6.41 5.155 7.12 ;
            RECT 5.505 5.875 5.665 6.67 ;
            RECT 6.015 6.41 6.175 7.12 ;
            RECT 6.525 5.875 6.685 6.67 ;
            RECT 7.035 6.41 7.195 7.12 ;
            RECT 7.545 5.875 7.705 6.67 ;
            RECT 8.055 6.41 8.215 7.12 ;
            RECT 8.565 5.875 8.725 6.67 ;
            RECT 9.075 6.41 9.235 7.12 ;
            RECT 1.425 5.875 8.725 6.085 ;
            RECT 0.915 6.91 9.235 7.12 ;
            RECT 9.935 5.875 10.365 6.085 ;
            RECT 10.035 6.41 10.195 7.12 ;
            RECT 10.545 5.875 10.705 6.67 ;
            RECT 11.055 6.41 11.215 7.12 ;
            RECT 11.565 5.875 11.725 6.67 ;
            RECT 12.075 6.41 12.235 7.12 ;
            RECT 12.585 5.875 12.745 6.67 ;
            RECT 13.095 6.41 13.255 7.12 ;
            RECT 13.605 5.875 13.765 6.67 ;
            RECT 14.115 6.41 14.275 7.12 ;
            RECT 14.625 5.875 14.785 6.67 ;
            RECT 15.135 6.41 15.295 7.12 ;
            RECT 15.645 5.875 15.805 6.67 ;
            RECT 16.155 6.41 16.315 7.12 ;
            RECT 16.665 5.875 16.825 6.67 ;
            RECT 17.175 6.41 17.335 7.12 ;
            RECT 17.685 5.875 17.845 6.67 ;
            RECT 18.195 6.41 18.355 7.12 ;
            RECT 10.545 5.875 17.845 6.085 ;
            RECT 10.035 6.91 18.355 7.12 ;
            RECT 19.055 5.875 19.485 6.085 ;
            RECT 19.155 6.43 19.315 7.12 ;
            RECT 19.665 5.875 19.825 6.69 ;
            RECT 20.175 6.43 20.335 7.12 ;
            RECT 20.685 5.875 20.845 6.69 ;
            RECT 21.195 6.43 21.355 7.12 ;
            RECT 21.705 5.875 21.865 6.69 ;
            RECT 22.215 6.43 22.375 7.12 ;
            RECT 22.725 5.875 22.885 6.69 ;
            RECT 23.235 6.43 23.395 7.12 ;
            RECT 23.745 5.875 23.905 6.69 ;
            RECT 24.255 6.43 24.415 7.12 ;
            RECT 24.765 5.875 24.925 6.69 ;
            RECT 25.275 6.43 25.435 7.12 ;
            RECT 19.665 5.875 24.925 6.085 ;
            RECT 19.155 6.91 25.435 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 25.775 5.875 26.205 6.085 ;
            RECT 25.875 6.43 26.035 7.12 ;
            RECT 26.385 5.875 26.545 6.69 ;
            RECT 26.895 6.43 27.055 7.12 ;
            RECT 27.405 5.875 27.565 6.69 ;
            RECT 27.915 6.43 28.075 7.12 ;
            RECT 28.425 5.875 28.585 6.69 ;
            RECT 28.935 6.43 29.095 7.12 ;
            RECT 29.445 5.875 29.605 6.69 ;
            RECT 29.955 6.43 30.115 7.12 ;
            RECT 30.465 5.875 30.625 6.69 ;
            RECT 30.975 6.43 31.135 7.12 ;
            RECT 31.485 5.875 31.645 6.69 ;
            RECT 31.995 6.43 32.155 7.12 ;
            RECT 26.385 5.875 31.645 6.085 ;
            RECT 25.875 6.91 32.155 7.12 ;
            RECT 2.735 5.05 3.165 5.26 ;
            RECT 3.345 4.38 3.505 5.26 ;
            RECT 3.345 5.05 3.985 5.26 ;
            RECT 23.375 1.475 23.805 1.685 ;
            RECT 23.475 0.44 23.635 1.13 ;
            RECT 23.985 0.87 24.145 1.685 ;
            RECT 24.495 0.44 24.655 1.13 ;
            RECT 25.005 0.87 25.165 1.685 ;
            RECT 25.515 0.44 25.675 1.13 ;
            RECT 26.025 0.87 26.185 1.685 ;
            RECT 26.535 0.44 26.695 1.13 ;
            RECT 27.045 0.87 27.205 1.685 ;
            RECT 27.555 0.44 27.715 1.13 ;
            RECT 28.065 0.87 28.225 1.685 ;
            RECT 28.575 0.44 28.735 1.13 ;
            RECT 29.085 0.87 29.245 1.685 ;
            RECT 29.595 0.44 29.755 1.13 ;
            RECT 23.985 1.475 29.245 1.685 ;
            RECT 23.475 0.44 29.755 0.65 ;
            RECT 30.095 1.475 30.525 1.685 ;
            RECT 30.195 0.44 30.355 1.13 ;
            RECT 30.705 0.87 30.865 1.685 ;
            RECT 31.215 0.44 31.375 1.13 ;
            RECT 31.725 0.87 31.885 1.685 ;
            RECT 32.235 0.44 32.395 1.13 ;
            RECT 32.745 0.87 32.905 1.685 ;
            RECT 33.255 0.44 33.415 1.13 ;
            RECT 33.765 0.87 33.925 1.685 ;
            RECT 34.275 0.44 34.435 1.13 ;
            RECT 34.785 0.87 34.945 1.685 ;
            RECT 35.295 0.44 35.455 1.13 ;
            RECT 35.805 0.87 35.965 1.685 ;
            RECT 36.315 0.44 36.475 1.13 ;
            RECT 30.705 1.475 35.965 1.685 ;
            RECT 30.195 0.44 36.475 0.65 ;
        LAYER Metal2 ;
            RECT 26.78 4.345 26.98 5.185 ;
            RECT 30.14 1.435 30.34 5.185 ;
            RECT 23.42 1.435 23.62 3.505 ;
            RECT 25.82 5.57 26.02 6.29 ;
            RECT 28.22 4.345 28.42 6.025 ;
            RECT 19.1 1.955 19.3 6.125 ;
            RECT 27.74 1.955 27.94 3.215 ;
            RECT 9.98 5.57 10.18 6.29 ;
            RECT 11.42 5.73 11.62 6.45 ;
            RECT 29.66 1.955 29.86 3.215 ;
            RECT 31.58 1.955 31.78 6.445 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 1.34 4.055 1.54 6.025 ;
            RECT 2.3 1.435 2.5 7.285 ;
            RECT 10.46 6.155 10.66 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 2.78 2.795 2.98 5.3 ;
            RECT 17.18 2.375 17.38 6.125 ;
            RECT 29.18 0.275 29.38 2.665 ;
            RECT 30.62 0.27 30.82 0.99 ;
            RECT 8.06 5.735 8.26 6.865 ;
            RECT 24.86 6.57 25.06 7.29 ;
            RECT 26.3 6.57 26.5 7.29 ;
            RECT 1.82 3.635 2.02 5.3 ;
            RECT 24.38 3.635 24.58 6.125 ;
            RECT 28.7 1.435 28.9 4.765 ;
            RECT 3.74 4.735 3.94 5.46 ;
            RECT 9.02 4.895 9.22 7.285 ;
            RECT 30.62 4.345 30.82 7.285 ;
            RECT 32.06 1.435 32.26 5.605 ;
        LAYER Metal3 ;
            RECT 26.735 4.94 30.385 5.14 ;
            RECT 23.375 3.26 26.545 3.46 ;
            RECT 25.775 5.78 28.465 5.98 ;
            RECT 19.055 2 27.985 2.2 ;
            RECT 29.615 2 31.825 2.2 ;
            RECT 9.935 5.78 11.665 5.98 ;
            RECT 11.375 6.2 31.825 6.4 ;
            RECT 1.295 4.1 29.425 4.3 ;
            RECT 0.815 5.78 1.585 5.98 ;
            RECT 2.255 6.2 10.705 6.4 ;
            RECT 29.135 0.74 30.865 0.94 ;
            RECT 17.135 2.42 29.425 2.62 ;
            RECT 8.015 6.62 26.545 6.82 ;
            RECT 28.655 3.26 31.345 3.46 ;
            RECT 1.775 3.68 24.625 3.88 ;
            RECT 24.335 4.52 28.945 4.72 ;
            RECT 3.695 4.94 9.265 5.14 ;
            RECT 30.575 5.36 32.305 5.56 ;
            RECT 8.975 7.04 30.865 7.24 ;
    END
END mcml_mux2_x2
END LIBRARY

