VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_inv_x8
    CLASS CORE  ;
    FOREIGN mcml_inv_x8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 38.88 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.02 3.215 9.22 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.5 3.215 9.7 4.345 ;
        END
    END A_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 18.14 3.215 18.34 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 18.62 3.215 18.82 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 38.88 0.22 ;
                RECT 0 7.34 38.88 7.78 ;
                RECT 0.09 1.865 38.79 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 38.58 0 38.79 2.075 ;
                RECT 0.09 5.485 38.79 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 38.58 5.59 38.79 7.665 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
                RECT 4.065 0 4.225 1.18 ;
                RECT 5.825 0 5.985 1.18 ;
                RECT 7.585 0 7.745 1.18 ;
                RECT 9.345 0 9.505 1.18 ;
                RECT 11.105 0 11.265 1.18 ;
                RECT 12.865 0 13.025 1.18 ;
                RECT 14.625 0 14.785 1.18 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 38.88 4 ;
                RECT 0.775 3.78 0.935 4.605 ;
                RECT 3.035 3.78 3.195 4.605 ;
                RECT 5.295 3.78 5.455 4.605 ;
                RECT 7.555 3.78 7.715 4.605 ;
                RECT 9.815 3.78 9.975 4.605 ;
                RECT 12.075 3.78 12.235 4.605 ;
                RECT 14.335 3.78 14.495 4.605 ;
                RECT 16.595 3.78 16.755 4.605 ;
                RECT 18.855 3.78 19.015 4.605 ;
                RECT 19.495 3.78 19.655 4.605 ;
                RECT 21.755 3.78 21.915 4.605 ;
                RECT 24.015 3.78 24.175 4.605 ;
                RECT 26.275 3.78 26.435 4.605 ;
                RECT 28.535 3.78 28.695 4.605 ;
                RECT 30.795 3.78 30.955 4.605 ;
                RECT 33.055 3.78 33.215 4.605 ;
                RECT 35.315 3.78 35.475 4.605 ;
                RECT 37.575 3.78 37.735 4.605 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 38.88 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 38.88 3.04 ;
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
            RECT 0.815 5.875 1.245 6.085 ;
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
            RECT 1.425 5.875 16.885 6.085 ;
            RECT 0.915 6.91 17.395 7.12 ;
            RECT 1.295 5.05 1.725 5.26 ;
            RECT 1.905 4.345 2.065 5.26 ;
            RECT 4.165 4.345 4.325 5.26 ;
            RECT 6.425 4.345 6.585 5.26 ;
            RECT 8.685 4.345 8.845 5.26 ;
            RECT 10.945 4.345 11.105 5.26 ;
            RECT 13.205 4.345 13.365 5.26 ;
            RECT 15.465 4.345 15.625 5.26 ;
            RECT 17.725 4.345 17.885 5.26 ;
            RECT 1.905 5.05 17.885 5.26 ;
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
            RECT 20.015 5.05 20.445 5.26 ;
            RECT 20.625 4.345 20.785 5.26 ;
            RECT 22.885 4.345 23.045 5.26 ;
            RECT 25.145 4.345 25.305 5.26 ;
            RECT 27.405 4.345 27.565 5.26 ;
            RECT 29.665 4.345 29.825 5.26 ;
            RECT 31.925 4.345 32.085 5.26 ;
            RECT 34.185 4.345 34.345 5.26 ;
            RECT 36.445 4.345 36.605 5.26 ;
            RECT 20.625 5.05 36.605 5.26 ;
        LAYER Metal2 ;
            RECT 9.5 1.955 9.7 3.215 ;
            RECT 18.14 5.735 18.34 6.865 ;
            RECT 19.58 6.57 19.78 7.29 ;
            RECT 21.98 1.955 22.18 7.285 ;
            RECT 0.86 3.215 1.06 6.125 ;
            RECT 8.54 3.215 8.74 4.345 ;
            RECT 1.82 1.435 2.02 7.285 ;
            RECT 18.62 6.715 18.82 7.44 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.795 1.54 5.3 ;
            RECT 20.06 2.795 20.26 5.3 ;
            RECT 19.1 4.055 19.3 6.125 ;
            RECT 21.02 4.055 21.22 5.3 ;
            RECT 16.22 5.57 16.42 6.29 ;
            RECT 17.18 3.215 17.38 6.025 ;
        LAYER Metal3 ;
            RECT 9.455 2 22.225 2.2 ;
            RECT 18.095 6.62 19.825 6.82 ;
            RECT 19.535 7.04 22.225 7.24 ;
            RECT 0.815 3.26 8.785 3.46 ;
            RECT 8.495 4.1 9.265 4.3 ;
            RECT 1.775 7.04 18.865 7.24 ;
            RECT 18.575 4.1 21.265 4.3 ;
            RECT 17.135 3.26 18.385 3.46 ;
            RECT 16.175 5.78 17.425 5.98 ;
    END
END mcml_inv_x8
END LIBRARY

