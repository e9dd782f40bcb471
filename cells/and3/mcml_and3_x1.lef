VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_and3_x1
    CLASS CORE  ;
    FOREIGN mcml_and3_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 44.64 BY 7.56 ;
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
    PIN C_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 29.18 3.215 29.38 4.345 ;
        END
    END C_P
    PIN C_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 29.66 3.215 29.86 4.345 ;
        END
    END C_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 31.58 3.215 31.78 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 32.06 3.215 32.26 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 44.64 0.22 ;
                RECT 0 7.34 44.64 7.78 ;
                RECT 0.09 1.865 44.55 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 44.34 0 44.55 2.075 ;
                RECT 0.09 5.485 44.55 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 44.34 5.59 44.55 7.665 ;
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
                RECT 0 3.56 44.64 4 ;
                RECT 14.255 5.875 14.685 6.085 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 2.305 3.78 2.465 4.64 ;
                RECT 30.575 1.475 31.005 1.685 ;
                RECT 37.295 1.475 37.725 1.685 ;
            LAYER Metal2 ;
                RECT 14.3 2.375 14.5 6.125 ;
                RECT 30.62 1.435 30.82 2.665 ;
                RECT 37.34 1.435 37.54 2.665 ;
            LAYER Metal3 ;
                RECT 14.255 2.42 37.585 2.62 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 44.64 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 44.64 3.04 ;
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
            RECT 1.425 5.875 6.685 6.085 ;
            RECT 0.915 6.91 7.195 7.12 ;
            RECT 7.535 5.875 7.965 6.085 ;
            RECT 7.635 6.44 7.795 7.12 ;
            RECT 8.145 5.875 8.305 6.7 ;
            RECT 8.655 6.44 8.815 7.12 ;
            RECT 9.165 5.875 9.325 6.7 ;
            RECT 9.675 6.44 9.835 7.12 ;
            RECT 10.185 5.875 10.345 6.7 ;
            RECT 10.695 6.44 10.855 7.12 ;
            RECT 11.205 5.875 11.365 6.7 ;
            RECT 11.715 6.44 11.875 7.12 ;
            RECT 12.225 5.875 12.385 6.7 ;
            RECT 12.735 6.44 12.895 7.12 ;
            RECT 13.245 5.875 13.405 6.7 ;
            RECT 13.755 6.44 13.915 7.12 ;
            RECT 8.145 5.875 13.405 6.085 ;
            RECT 7.635 6.91 13.915 7.12 ;
            RECT 12.335 1.475 12.765 1.685 ;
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
            RECT 12.945 1.475 20.245 1.685 ;
            RECT 12.435 0.44 20.755 0.65 ;
            RECT 21.455 1.475 21.885 1.685 ;
            RECT 21.555 0.44 21.715 1.175 ;
            RECT 22.065 0.915 22.225 1.685 ;
            RECT 22.575 0.44 22.735 1.175 ;
            RECT 23.085 0.915 23.245 1.685 ;
            RECT 23.595 0.44 23.755 1.175 ;
            RECT 24.105 0.915 24.265 1.685 ;
            RECT 24.615 0.44 24.775 1.175 ;
            RECT 25.125 0.915 25.285 1.685 ;
            RECT 25.635 0.44 25.795 1.175 ;
            RECT 26.145 0.915 26.305 1.685 ;
            RECT 26.655 0.44 26.815 1.175 ;
            RECT 27.165 0.915 27.325 1.685 ;
            RECT 27.675 0.44 27.835 1.175 ;
            RECT 28.185 0.915 28.345 1.685 ;
            RECT 28.695 0.44 28.855 1.175 ;
            RECT 29.205 0.915 29.365 1.685 ;
            RECT 29.715 0.44 29.875 1.175 ;
            RECT 22.065 1.475 29.365 1.685 ;
            RECT 21.555 0.44 29.875 0.65 ;
            RECT 14.355 6.385 14.515 7.12 ;
            RECT 14.865 5.875 15.025 6.645 ;
            RECT 15.375 6.385 15.535 7.12 ;
            RECT 15.885 5.875 16.045 6.645 ;
            RECT 16.395 6.385 16.555 7.12 ;
            RECT 16.905 5.875 17.065 6.645 ;
            RECT 17.415 6.385 17.575 7.12 ;
            RECT 17.925 5.875 18.085 6.645 ;
            RECT 18.435 6.385 18.595 7.12 ;
            RECT 18.945 5.875 19.105 6.645 ;
            RECT 19.455 6.385 19.615 7.12 ;
            RECT 19.965 5.875 20.125 6.645 ;
            RECT 20.475 6.385 20.635 7.12 ;
            RECT 20.985 5.875 21.145 6.645 ;
            RECT 21.495 6.385 21.655 7.12 ;
            RECT 22.005 5.875 22.165 6.645 ;
            RECT 22.515 6.385 22.675 7.12 ;
            RECT 14.865 5.875 22.165 6.085 ;
            RECT 14.355 6.91 22.675 7.12 ;
            RECT 23.375 5.875 23.805 6.085 ;
            RECT 23.475 6.42 23.635 7.12 ;
            RECT 23.985 5.875 24.145 6.68 ;
            RECT 24.495 6.42 24.655 7.12 ;
            RECT 25.005 5.875 25.165 6.68 ;
            RECT 25.515 6.42 25.675 7.12 ;
            RECT 26.025 5.875 26.185 6.68 ;
            RECT 26.535 6.42 26.695 7.12 ;
            RECT 27.045 5.875 27.205 6.68 ;
            RECT 27.555 6.42 27.715 7.12 ;
            RECT 28.065 5.875 28.225 6.68 ;
            RECT 28.575 6.42 28.735 7.12 ;
            RECT 29.085 5.875 29.245 6.68 ;
            RECT 29.595 6.42 29.755 7.12 ;
            RECT 23.985 5.875 29.245 6.085 ;
            RECT 23.475 6.91 29.755 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 30.095 5.875 30.525 6.085 ;
            RECT 30.195 6.42 30.355 7.12 ;
            RECT 30.705 5.875 30.865 6.68 ;
            RECT 31.215 6.42 31.375 7.12 ;
            RECT 31.725 5.875 31.885 6.68 ;
            RECT 32.235 6.42 32.395 7.12 ;
            RECT 32.745 5.875 32.905 6.68 ;
            RECT 33.255 6.42 33.415 7.12 ;
            RECT 33.765 5.875 33.925 6.68 ;
            RECT 34.275 6.42 34.435 7.12 ;
            RECT 34.785 5.875 34.945 6.68 ;
            RECT 35.295 6.42 35.455 7.12 ;
            RECT 35.805 5.875 35.965 6.68 ;
            RECT 36.315 6.42 36.475 7.12 ;
            RECT 30.705 5.875 35.965 6.085 ;
            RECT 30.195 6.91 36.475 7.12 ;
            RECT 2.255 5.05 2.685 5.26 ;
            RECT 2.865 4.38 3.025 5.26 ;
            RECT 2.865 5.05 3.505 5.26 ;
            RECT 30.675 0.44 30.835 1.14 ;
            RECT 31.185 0.88 31.345 1.685 ;
            RECT 31.695 0.44 31.855 1.14 ;
            RECT 32.205 0.88 32.365 1.685 ;
            RECT 32.715 0.44 32.875 1.14 ;
            RECT 33.225 0.88 33.385 1.685 ;
            RECT 33.735 0.44 33.895 1.14 ;
            RECT 34.245 0.88 34.405 1.685 ;
            RECT 34.755 0.44 34.915 1.14 ;
            RECT 35.265 0.88 35.425 1.685 ;
            RECT 35.775 0.44 35.935 1.14 ;
            RECT 36.285 0.88 36.445 1.685 ;
            RECT 36.795 0.44 36.955 1.14 ;
            RECT 31.185 1.475 36.445 1.685 ;
            RECT 30.675 0.44 36.955 0.65 ;
            RECT 37.395 0.44 37.555 1.14 ;
            RECT 37.905 0.88 38.065 1.685 ;
            RECT 38.415 0.44 38.575 1.14 ;
            RECT 38.925 0.88 39.085 1.685 ;
            RECT 39.435 0.44 39.595 1.14 ;
            RECT 39.945 0.88 40.105 1.685 ;
            RECT 40.455 0.44 40.615 1.14 ;
            RECT 40.965 0.88 41.125 1.685 ;
            RECT 41.475 0.44 41.635 1.14 ;
            RECT 41.985 0.88 42.145 1.685 ;
            RECT 42.495 0.44 42.655 1.14 ;
            RECT 43.005 0.88 43.165 1.685 ;
            RECT 43.515 0.44 43.675 1.14 ;
            RECT 37.905 1.475 43.165 1.685 ;
            RECT 37.395 0.44 43.675 0.65 ;
        LAYER Metal2 ;
            RECT 30.14 3.215 30.34 6.125 ;
            RECT 23.42 4.055 23.62 6.125 ;
            RECT 21.5 1.27 21.7 1.99 ;
            RECT 28.22 1.535 28.42 3.215 ;
            RECT 12.38 1.435 12.58 3.925 ;
            RECT 27.26 3.63 27.46 4.35 ;
            RECT 7.58 5.57 7.78 6.29 ;
            RECT 29.66 4.345 29.86 6.025 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 2.78 1.115 2.98 6.025 ;
            RECT 29.18 1.115 29.38 3.215 ;
            RECT 6.62 1.435 6.82 7.285 ;
            RECT 8.06 6.715 8.26 7.44 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 2.3 2.795 2.5 5.3 ;
            RECT 21.5 5.315 21.7 6.125 ;
            RECT 31.1 0.275 31.3 5.605 ;
            RECT 6.14 2.375 6.34 6.125 ;
            RECT 12.86 0.275 13.06 2.665 ;
            RECT 21.98 0.27 22.18 0.99 ;
            RECT 19.58 1.435 19.78 5.185 ;
            RECT 29.18 4.895 29.38 7.285 ;
            RECT 30.62 6.715 30.82 7.44 ;
            RECT 12.86 5.735 13.06 7.285 ;
            RECT 14.78 6.715 14.98 7.44 ;
            RECT 28.7 0.695 28.9 1.825 ;
            RECT 37.82 0.27 38.02 0.99 ;
            RECT 1.82 4.895 2.02 6.445 ;
            RECT 28.7 4.055 28.9 6.445 ;
            RECT 3.26 1.955 3.46 5.3 ;
            RECT 31.58 1.435 31.78 3.215 ;
            RECT 33.02 1.535 33.22 6.125 ;
            RECT 38.3 1.27 38.5 1.99 ;
        LAYER Metal3 ;
            RECT 26.735 3.26 30.385 3.46 ;
            RECT 23.375 4.1 26.545 4.3 ;
            RECT 21.455 1.58 28.465 1.78 ;
            RECT 12.335 3.68 27.505 3.88 ;
            RECT 27.215 4.1 27.985 4.3 ;
            RECT 7.535 5.78 29.905 5.98 ;
            RECT 2.735 1.16 29.425 1.36 ;
            RECT 0.815 5.78 3.025 5.98 ;
            RECT 6.575 7.04 8.305 7.24 ;
            RECT 21.455 5.36 31.345 5.56 ;
            RECT 12.815 0.74 22.225 0.94 ;
            RECT 6.095 2.42 13.105 2.62 ;
            RECT 19.535 4.94 29.425 5.14 ;
            RECT 29.135 7.04 30.865 7.24 ;
            RECT 12.815 7.04 15.025 7.24 ;
            RECT 28.655 0.74 38.065 0.94 ;
            RECT 28.655 4.1 32.305 4.3 ;
            RECT 1.775 6.2 28.945 6.4 ;
            RECT 31.535 1.58 38.545 1.78 ;
            RECT 3.215 2 31.825 2.2 ;
    END
END mcml_and3_x1
END LIBRARY

