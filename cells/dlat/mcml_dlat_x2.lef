VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_dlat_x2
    CLASS CORE  ;
    FOREIGN mcml_dlat_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 41.76 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.62 3.215 6.82 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 7.1 3.215 7.3 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 20.54 3.215 20.74 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 21.02 3.215 21.22 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 33.98 3.215 34.18 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 34.94 3.215 35.14 4.345 ;
        END
    END Q_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 41.76 0.22 ;
                RECT 0 7.34 41.76 7.78 ;
                RECT 0.09 1.865 41.67 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 41.46 0 41.67 2.075 ;
                RECT 0.09 5.485 41.67 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 41.46 5.59 41.67 7.665 ;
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
                RECT 0 3.56 41.76 4 ;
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
                RECT 0 0.32 41.76 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 41.76 3.04 ;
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
            RECT 18.195 6.415 18.355 7.12 ;
            RECT 18.705 5.875 18.865 6.675 ;
            RECT 19.215 6.415 19.375 7.12 ;
            RECT 19.725 5.875 19.885 6.675 ;
            RECT 20.235 6.415 20.395 7.12 ;
            RECT 20.745 5.875 20.905 6.675 ;
            RECT 21.255 6.415 21.415 7.12 ;
            RECT 21.765 5.875 21.925 6.675 ;
            RECT 22.275 6.415 22.435 7.12 ;
            RECT 22.785 5.875 22.945 6.675 ;
            RECT 23.295 6.415 23.455 7.12 ;
            RECT 23.805 5.875 23.965 6.675 ;
            RECT 24.315 6.415 24.475 7.12 ;
            RECT 18.705 5.875 23.965 6.085 ;
            RECT 18.195 6.91 24.475 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 24.815 5.875 25.245 6.085 ;
            RECT 24.915 6.415 25.075 7.12 ;
            RECT 25.425 5.875 25.585 6.675 ;
            RECT 25.935 6.415 26.095 7.12 ;
            RECT 26.445 5.875 26.605 6.675 ;
            RECT 26.955 6.415 27.115 7.12 ;
            RECT 27.465 5.875 27.625 6.675 ;
            RECT 27.975 6.415 28.135 7.12 ;
            RECT 28.485 5.875 28.645 6.675 ;
            RECT 28.995 6.415 29.155 7.12 ;
            RECT 29.505 5.875 29.665 6.675 ;
            RECT 30.015 6.415 30.175 7.12 ;
            RECT 30.525 5.875 30.685 6.675 ;
            RECT 31.035 6.415 31.195 7.12 ;
            RECT 25.425 5.875 30.685 6.085 ;
            RECT 24.915 6.91 31.195 7.12 ;
            RECT 2.735 5.05 3.165 5.26 ;
            RECT 3.345 4.38 3.505 5.26 ;
            RECT 3.345 5.05 3.985 5.26 ;
            RECT 22.895 1.475 23.325 1.685 ;
            RECT 40.035 1.475 40.465 1.685 ;
            RECT 23.235 0.44 23.395 1.115 ;
            RECT 23.745 0.855 23.905 1.685 ;
            RECT 24.255 0.44 24.415 1.115 ;
            RECT 24.765 0.855 24.925 1.685 ;
            RECT 25.275 0.44 25.435 1.115 ;
            RECT 25.785 0.855 25.945 1.685 ;
            RECT 26.295 0.44 26.455 1.115 ;
            RECT 26.805 0.855 26.965 1.685 ;
            RECT 27.315 0.44 27.475 1.115 ;
            RECT 27.825 0.855 27.985 1.685 ;
            RECT 28.335 0.44 28.495 1.115 ;
            RECT 28.845 0.855 29.005 1.685 ;
            RECT 29.355 0.44 29.515 1.115 ;
            RECT 29.865 0.855 30.025 1.685 ;
            RECT 30.375 0.44 30.535 1.115 ;
            RECT 30.885 0.855 31.045 1.685 ;
            RECT 31.395 0.44 31.555 1.115 ;
            RECT 31.905 0.855 32.065 1.685 ;
            RECT 32.415 0.44 32.575 1.115 ;
            RECT 32.925 0.855 33.085 1.685 ;
            RECT 33.435 0.44 33.595 1.115 ;
            RECT 33.945 0.855 34.105 1.685 ;
            RECT 34.455 0.44 34.615 1.115 ;
            RECT 34.965 0.855 35.125 1.685 ;
            RECT 35.475 0.44 35.635 1.115 ;
            RECT 35.985 0.855 36.145 1.685 ;
            RECT 36.495 0.44 36.655 1.115 ;
            RECT 37.005 0.855 37.165 1.685 ;
            RECT 37.515 0.44 37.675 1.115 ;
            RECT 38.025 0.855 38.185 1.685 ;
            RECT 38.535 0.44 38.695 1.115 ;
            RECT 39.045 0.855 39.205 1.685 ;
            RECT 39.555 0.44 39.715 1.115 ;
            RECT 23.745 1.475 31.045 1.685 ;
            RECT 31.905 1.475 39.205 1.685 ;
            RECT 23.235 0.44 39.715 0.65 ;
        LAYER Metal2 ;
            RECT 17.66 5.735 17.86 7.285 ;
            RECT 21.5 3.215 21.7 7.285 ;
            RECT 0.86 5.73 1.06 6.45 ;
            RECT 8.54 4.055 8.74 6.445 ;
            RECT 7.1 4.345 7.3 4.765 ;
            RECT 24.86 4.475 25.06 6.125 ;
            RECT 6.14 3.215 6.34 6.025 ;
            RECT 18.14 5.57 18.34 6.29 ;
            RECT 1.82 0.695 2.02 5.3 ;
            RECT 23.42 5.735 23.62 7.285 ;
            RECT 30.62 0.695 30.82 1.825 ;
            RECT 34.94 0.695 35.14 3.215 ;
            RECT 34.94 4.345 35.14 7.285 ;
            RECT 40.22 1.435 40.42 3.505 ;
            RECT 3.74 1.955 3.94 5.3 ;
            RECT 22.94 1.435 23.14 3.505 ;
            RECT 30.14 3.215 30.34 6.125 ;
            RECT 33.98 1.435 34.18 3.215 ;
            RECT 33.98 4.345 34.18 6.025 ;
            RECT 2.3 1.435 2.5 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 2.78 2.795 2.98 5.3 ;
            RECT 16.22 2.375 16.42 6.125 ;
            RECT 23.42 0.275 23.62 2.665 ;
            RECT 8.06 5.735 8.26 6.865 ;
            RECT 23.9 6.57 24.1 7.29 ;
            RECT 25.34 6.57 25.54 7.29 ;
        LAYER Metal3 ;
            RECT 20.975 3.26 21.745 3.46 ;
            RECT 17.615 7.04 21.745 7.24 ;
            RECT 8.495 4.1 20.785 4.3 ;
            RECT 0.815 6.2 8.785 6.4 ;
            RECT 7.055 4.52 25.105 4.72 ;
            RECT 6.095 3.26 6.865 3.46 ;
            RECT 6.095 5.78 18.385 5.98 ;
            RECT 1.775 0.74 35.185 0.94 ;
            RECT 34.895 3.26 40.465 3.46 ;
            RECT 23.375 7.04 35.185 7.24 ;
            RECT 3.695 2 23.185 2.2 ;
            RECT 22.895 3.26 30.385 3.46 ;
            RECT 30.095 5.78 34.225 5.98 ;
            RECT 16.175 2.42 23.665 2.62 ;
            RECT 8.015 6.62 25.585 6.82 ;
    END
END mcml_dlat_x2
END LIBRARY

