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
                RECT 29.18 3.215 29.38 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 29.66 3.215 29.86 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 30.62 3.215 30.82 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 31.1 3.215 31.3 4.345 ;
        END
    END B_N
    PIN S_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 32.06 3.215 32.26 4.345 ;
        END
    END S_P
    PIN S_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 32.54 3.215 32.74 4.345 ;
        END
    END S_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 33.5 3.215 33.7 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 33.98 3.215 34.18 4.345 ;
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
            RECT 17.475 5.875 17.905 6.085 ;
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
            RECT 9.585 5.875 9.745 6.67 ;
            RECT 10.095 6.41 10.255 7.12 ;
            RECT 10.605 5.875 10.765 6.67 ;
            RECT 11.115 6.41 11.275 7.12 ;
            RECT 11.625 5.875 11.785 6.67 ;
            RECT 12.135 6.41 12.295 7.12 ;
            RECT 12.645 5.875 12.805 6.67 ;
            RECT 13.155 6.41 13.315 7.12 ;
            RECT 13.665 5.875 13.825 6.67 ;
            RECT 14.175 6.41 14.335 7.12 ;
            RECT 14.685 5.875 14.845 6.67 ;
            RECT 15.195 6.41 15.355 7.12 ;
            RECT 15.705 5.875 15.865 6.67 ;
            RECT 16.215 6.41 16.375 7.12 ;
            RECT 16.725 5.875 16.885 6.67 ;
            RECT 17.235 6.41 17.395 7.12 ;
            RECT 1.425 5.875 8.725 6.085 ;
            RECT 9.585 5.875 16.885 6.085 ;
            RECT 0.915 6.91 17.395 7.12 ;
            RECT 18.095 5.875 18.525 6.085 ;
            RECT 18.195 6.43 18.355 7.12 ;
            RECT 18.705 5.875 18.865 6.69 ;
            RECT 19.215 6.43 19.375 7.12 ;
            RECT 19.725 5.875 19.885 6.69 ;
            RECT 20.235 6.43 20.395 7.12 ;
            RECT 20.745 5.875 20.905 6.69 ;
            RECT 21.255 6.43 21.415 7.12 ;
            RECT 21.765 5.875 21.925 6.69 ;
            RECT 22.275 6.43 22.435 7.12 ;
            RECT 22.785 5.875 22.945 6.69 ;
            RECT 23.295 6.43 23.455 7.12 ;
            RECT 23.805 5.875 23.965 6.69 ;
            RECT 24.315 6.43 24.475 7.12 ;
            RECT 18.705 5.875 23.965 6.085 ;
            RECT 18.195 6.91 24.475 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 24.815 5.875 25.245 6.085 ;
            RECT 24.915 6.43 25.075 7.12 ;
            RECT 25.425 5.875 25.585 6.69 ;
            RECT 25.935 6.43 26.095 7.12 ;
            RECT 26.445 5.875 26.605 6.69 ;
            RECT 26.955 6.43 27.115 7.12 ;
            RECT 27.465 5.875 27.625 6.69 ;
            RECT 27.975 6.43 28.135 7.12 ;
            RECT 28.485 5.875 28.645 6.69 ;
            RECT 28.995 6.43 29.155 7.12 ;
            RECT 29.505 5.875 29.665 6.69 ;
            RECT 30.015 6.43 30.175 7.12 ;
            RECT 30.525 5.875 30.685 6.69 ;
            RECT 31.035 6.43 31.195 7.12 ;
            RECT 25.425 5.875 30.685 6.085 ;
            RECT 24.915 6.91 31.195 7.12 ;
            RECT 2.735 5.05 3.165 5.26 ;
            RECT 3.345 4.38 3.505 5.26 ;
            RECT 3.345 5.05 3.985 5.26 ;
            RECT 23.375 1.475 23.805 1.685 ;
            RECT 35.715 1.475 36.145 1.685 ;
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
            RECT 30.105 0.87 30.265 1.685 ;
            RECT 30.615 0.44 30.775 1.13 ;
            RECT 31.125 0.87 31.285 1.685 ;
            RECT 31.635 0.44 31.795 1.13 ;
            RECT 32.145 0.87 32.305 1.685 ;
            RECT 32.655 0.44 32.815 1.13 ;
            RECT 33.165 0.87 33.325 1.685 ;
            RECT 33.675 0.44 33.835 1.13 ;
            RECT 34.185 0.87 34.345 1.685 ;
            RECT 34.695 0.44 34.855 1.13 ;
            RECT 35.205 0.87 35.365 1.685 ;
            RECT 35.715 0.44 35.875 1.13 ;
            RECT 23.985 1.475 29.245 1.685 ;
            RECT 30.105 1.475 35.365 1.685 ;
            RECT 23.475 0.44 35.875 0.65 ;
        LAYER Metal2 ;
            RECT 35.9 1.435 36.1 4.345 ;
            RECT 23.42 1.27 23.62 1.99 ;
            RECT 29.18 1.535 29.38 3.215 ;
            RECT 24.86 5.315 25.06 6.125 ;
            RECT 31.1 4.345 31.3 5.605 ;
            RECT 18.14 1.955 18.34 6.125 ;
            RECT 30.62 1.955 30.82 3.215 ;
            RECT 17.66 5.73 17.86 6.45 ;
            RECT 32.54 4.345 32.74 6.445 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 1.34 2.375 1.54 6.025 ;
            RECT 32.06 2.375 32.26 3.215 ;
            RECT 2.3 1.435 2.5 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 2.78 2.795 2.98 5.3 ;
            RECT 16.22 3.635 16.42 6.125 ;
            RECT 23.9 0.275 24.1 3.925 ;
            RECT 8.06 5.735 8.26 6.865 ;
            RECT 23.9 6.57 24.1 7.29 ;
            RECT 25.34 6.57 25.54 7.29 ;
            RECT 1.82 3.215 2.02 5.3 ;
            RECT 23.42 3.215 23.62 6.125 ;
            RECT 28.7 1.435 28.9 3.505 ;
            RECT 3.74 4.735 3.94 5.46 ;
            RECT 17.18 4.895 17.38 7.285 ;
            RECT 24.38 5.735 24.58 7.285 ;
            RECT 30.14 5.57 30.34 6.29 ;
            RECT 33.5 4.345 33.7 6.025 ;
            RECT 34.94 1.435 35.14 6.025 ;
        LAYER Metal3 ;
            RECT 29.615 4.1 36.145 4.3 ;
            RECT 23.375 1.58 29.425 1.78 ;
            RECT 24.815 5.36 31.345 5.56 ;
            RECT 18.095 2 30.865 2.2 ;
            RECT 17.615 6.2 32.785 6.4 ;
            RECT 1.295 2.42 32.305 2.62 ;
            RECT 0.815 5.78 1.585 5.98 ;
            RECT 16.175 3.68 24.145 3.88 ;
            RECT 8.015 6.62 25.585 6.82 ;
            RECT 1.775 3.26 34.225 3.46 ;
            RECT 3.695 4.94 17.425 5.14 ;
            RECT 24.335 5.78 35.185 5.98 ;
            RECT 17.135 7.04 24.625 7.24 ;
    END
END mcml_mux2_x2
END LIBRARY

