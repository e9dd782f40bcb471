VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_dff_x1
    CLASS CORE  ;
    FOREIGN mcml_dff_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 44.64 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 7.1 3.215 7.3 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 7.58 3.215 7.78 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 21.98 3.215 22.18 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 22.46 3.215 22.66 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 36.38 3.215 36.58 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 37.34 3.215 37.54 4.345 ;
        END
    END Q_N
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
                RECT 12.525 0 12.685 0.86 ;
                RECT 15.285 0 15.445 0.86 ;
                RECT 18.045 0 18.205 0.86 ;
                RECT 20.805 0 20.965 0.86 ;
                RECT 23.565 0 23.725 0.86 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 44.64 4 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 2.305 3.78 2.465 4.64 ;
                RECT 3.745 3.78 3.905 4.64 ;
                RECT 5.185 3.78 5.345 4.64 ;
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
            RECT 13.295 1.475 13.725 1.685 ;
            RECT 13.905 0.6 14.065 1.685 ;
            RECT 16.665 0.6 16.825 1.685 ;
            RECT 19.425 0.6 19.585 1.685 ;
            RECT 22.185 0.6 22.345 1.685 ;
            RECT 13.905 1.475 22.345 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 0.915 6.445 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.705 ;
            RECT 1.935 6.445 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.705 ;
            RECT 2.955 6.445 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.705 ;
            RECT 3.975 6.445 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.705 ;
            RECT 4.995 6.445 5.155 7.12 ;
            RECT 1.425 5.875 4.645 6.085 ;
            RECT 0.915 6.91 5.155 7.12 ;
            RECT 5.615 5.875 6.045 6.085 ;
            RECT 5.715 6.445 5.875 7.12 ;
            RECT 6.225 5.875 6.385 6.705 ;
            RECT 6.735 6.445 6.895 7.12 ;
            RECT 7.245 5.875 7.405 6.705 ;
            RECT 7.755 6.445 7.915 7.12 ;
            RECT 8.265 5.875 8.425 6.705 ;
            RECT 8.775 6.445 8.935 7.12 ;
            RECT 9.285 5.875 9.445 6.705 ;
            RECT 9.795 6.445 9.955 7.12 ;
            RECT 6.225 5.875 9.445 6.085 ;
            RECT 5.715 6.91 9.955 7.12 ;
            RECT 10.415 5.875 10.845 6.085 ;
            RECT 10.515 6.445 10.675 7.12 ;
            RECT 11.025 5.875 11.185 6.705 ;
            RECT 11.535 6.445 11.695 7.12 ;
            RECT 12.045 5.875 12.205 6.705 ;
            RECT 12.555 6.445 12.715 7.12 ;
            RECT 13.065 5.875 13.225 6.705 ;
            RECT 13.575 6.445 13.735 7.12 ;
            RECT 14.085 5.875 14.245 6.705 ;
            RECT 14.595 6.445 14.755 7.12 ;
            RECT 11.025 5.875 14.245 6.085 ;
            RECT 10.515 6.91 14.755 7.12 ;
            RECT 15.215 5.875 15.645 6.085 ;
            RECT 15.315 6.445 15.475 7.12 ;
            RECT 15.825 5.875 15.985 6.705 ;
            RECT 16.335 6.445 16.495 7.12 ;
            RECT 16.845 5.875 17.005 6.705 ;
            RECT 17.355 6.445 17.515 7.12 ;
            RECT 17.865 5.875 18.025 6.705 ;
            RECT 18.375 6.445 18.535 7.12 ;
            RECT 18.885 5.875 19.045 6.705 ;
            RECT 19.395 6.445 19.555 7.12 ;
            RECT 15.825 5.875 19.045 6.085 ;
            RECT 15.315 6.91 19.555 7.12 ;
            RECT 20.015 5.875 20.445 6.085 ;
            RECT 20.115 6.415 20.275 7.12 ;
            RECT 20.625 5.875 20.785 6.675 ;
            RECT 21.135 6.415 21.295 7.12 ;
            RECT 21.645 5.875 21.805 6.675 ;
            RECT 22.155 6.415 22.315 7.12 ;
            RECT 22.665 5.875 22.825 6.675 ;
            RECT 23.175 6.415 23.335 7.12 ;
            RECT 20.625 5.875 22.825 6.085 ;
            RECT 20.115 6.91 23.335 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 23.855 5.875 24.285 6.085 ;
            RECT 23.955 6.415 24.115 7.12 ;
            RECT 24.465 5.875 24.625 6.675 ;
            RECT 24.975 6.415 25.135 7.12 ;
            RECT 25.485 5.875 25.645 6.675 ;
            RECT 25.995 6.415 26.155 7.12 ;
            RECT 26.505 5.875 26.665 6.675 ;
            RECT 27.015 6.415 27.175 7.12 ;
            RECT 24.465 5.875 26.665 6.085 ;
            RECT 23.955 6.91 27.175 7.12 ;
            RECT 2.255 5.05 2.685 5.26 ;
            RECT 2.865 4.38 3.025 5.26 ;
            RECT 2.865 5.05 3.505 5.26 ;
            RECT 23.855 1.475 24.285 1.685 ;
            RECT 24.195 0.44 24.355 1.115 ;
            RECT 24.705 0.855 24.865 1.685 ;
            RECT 25.215 0.44 25.375 1.115 ;
            RECT 25.725 0.855 25.885 1.685 ;
            RECT 26.235 0.44 26.395 1.115 ;
            RECT 26.745 0.855 26.905 1.685 ;
            RECT 27.255 0.44 27.415 1.115 ;
            RECT 27.765 0.855 27.925 1.685 ;
            RECT 28.275 0.44 28.435 1.115 ;
            RECT 24.705 1.475 27.925 1.685 ;
            RECT 24.195 0.44 28.435 0.65 ;
            RECT 28.655 1.475 29.085 1.685 ;
            RECT 28.995 0.44 29.155 1.115 ;
            RECT 29.505 0.855 29.665 1.685 ;
            RECT 30.015 0.44 30.175 1.115 ;
            RECT 30.525 0.855 30.685 1.685 ;
            RECT 31.035 0.44 31.195 1.115 ;
            RECT 31.545 0.855 31.705 1.685 ;
            RECT 32.055 0.44 32.215 1.115 ;
            RECT 32.565 0.855 32.725 1.685 ;
            RECT 33.075 0.44 33.235 1.115 ;
            RECT 29.505 1.475 32.725 1.685 ;
            RECT 28.995 0.44 33.235 0.65 ;
            RECT 27.695 5.875 28.125 6.085 ;
            RECT 27.795 6.415 27.955 7.12 ;
            RECT 28.305 5.875 28.465 6.675 ;
            RECT 28.815 6.415 28.975 7.12 ;
            RECT 29.325 5.875 29.485 6.675 ;
            RECT 29.835 6.415 29.995 7.12 ;
            RECT 30.345 5.875 30.505 6.675 ;
            RECT 30.855 6.415 31.015 7.12 ;
            RECT 28.305 5.875 30.505 6.085 ;
            RECT 27.795 6.91 31.015 7.12 ;
            RECT 3.695 5.05 4.125 5.26 ;
            RECT 4.305 4.38 4.465 5.26 ;
            RECT 4.305 5.05 4.945 5.26 ;
            RECT 31.535 5.875 31.965 6.085 ;
            RECT 31.635 6.415 31.795 7.12 ;
            RECT 32.145 5.875 32.305 6.675 ;
            RECT 32.655 6.415 32.815 7.12 ;
            RECT 33.165 5.875 33.325 6.675 ;
            RECT 33.675 6.415 33.835 7.12 ;
            RECT 34.185 5.875 34.345 6.675 ;
            RECT 34.695 6.415 34.855 7.12 ;
            RECT 32.145 5.875 34.345 6.085 ;
            RECT 31.635 6.91 34.855 7.12 ;
            RECT 5.135 5.05 5.565 5.26 ;
            RECT 5.745 4.38 5.905 5.26 ;
            RECT 5.745 5.05 6.385 5.26 ;
            RECT 33.455 1.475 33.885 1.685 ;
            RECT 33.795 0.44 33.955 1.115 ;
            RECT 34.305 0.855 34.465 1.685 ;
            RECT 34.815 0.44 34.975 1.115 ;
            RECT 35.325 0.855 35.485 1.685 ;
            RECT 35.835 0.44 35.995 1.115 ;
            RECT 36.345 0.855 36.505 1.685 ;
            RECT 36.855 0.44 37.015 1.115 ;
            RECT 37.365 0.855 37.525 1.685 ;
            RECT 37.875 0.44 38.035 1.115 ;
            RECT 34.305 1.475 37.525 1.685 ;
            RECT 33.795 0.44 38.035 0.65 ;
            RECT 38.255 1.475 38.685 1.685 ;
            RECT 38.595 0.44 38.755 1.115 ;
            RECT 39.105 0.855 39.265 1.685 ;
            RECT 39.615 0.44 39.775 1.115 ;
            RECT 40.125 0.855 40.285 1.685 ;
            RECT 40.635 0.44 40.795 1.115 ;
            RECT 41.145 0.855 41.305 1.685 ;
            RECT 41.655 0.44 41.815 1.115 ;
            RECT 42.165 0.855 42.325 1.685 ;
            RECT 42.675 0.44 42.835 1.115 ;
            RECT 39.105 1.475 42.325 1.685 ;
            RECT 38.595 0.44 42.835 0.65 ;
        LAYER Metal2 ;
            RECT 5.66 5.735 5.86 7.285 ;
            RECT 15.26 5.735 15.46 7.285 ;
            RECT 22.46 4.345 22.66 6.025 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 1.34 3.215 1.54 6.025 ;
            RECT 10.46 3.215 10.66 6.125 ;
            RECT 7.58 1.535 7.78 3.215 ;
            RECT 23.42 1.535 23.62 6.025 ;
            RECT 23.9 5.57 24.1 6.29 ;
            RECT 7.1 4.345 7.3 5.605 ;
            RECT 20.06 5.315 20.26 6.125 ;
            RECT 4.22 1.955 4.42 6.125 ;
            RECT 24.38 0.275 24.58 2.245 ;
            RECT 29.18 0.275 29.38 2.245 ;
            RECT 18.62 4.055 18.82 6.125 ;
            RECT 33.98 0.275 34.18 4.345 ;
            RECT 38.78 0.275 38.98 1.405 ;
            RECT 1.82 3.635 2.02 5.3 ;
            RECT 21.02 3.635 21.22 6.125 ;
            RECT 24.86 1.435 25.06 3.925 ;
            RECT 28.7 1.435 28.9 6.025 ;
            RECT 31.58 5.57 31.78 6.29 ;
            RECT 0.38 2.375 0.58 6.445 ;
            RECT 3.26 4.895 3.46 6.445 ;
            RECT 19.58 4.895 19.78 7.285 ;
            RECT 23.9 0.695 24.1 2.665 ;
            RECT 24.86 5.735 25.06 7.285 ;
            RECT 27.74 5.735 27.94 7.285 ;
            RECT 29.66 0.695 29.86 1.825 ;
            RECT 4.7 4.895 4.9 6.445 ;
            RECT 30.14 5.735 30.34 7.285 ;
            RECT 36.86 1.27 37.06 1.99 ;
            RECT 37.34 1.535 37.54 3.215 ;
            RECT 38.3 0.695 38.5 1.825 ;
            RECT 40.22 0.695 40.42 7.285 ;
            RECT 6.14 4.475 6.34 5.3 ;
            RECT 33.5 1.435 33.7 6.025 ;
            RECT 33.98 5.57 34.18 6.29 ;
            RECT 36.38 4.345 36.58 6.025 ;
            RECT 39.26 1.435 39.46 6.025 ;
            RECT 4.22 6.57 4.42 7.29 ;
            RECT 6.14 6.57 6.34 7.29 ;
            RECT 6.62 1.435 6.82 6.865 ;
            RECT 14.3 1.435 14.5 7.285 ;
            RECT 15.74 4.055 15.94 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 13.34 0.275 13.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 2.3 2.795 2.5 5.3 ;
            RECT 3.74 2.795 3.94 5.3 ;
            RECT 5.18 2.795 5.38 5.3 ;
            RECT 9.02 5.735 9.22 6.865 ;
            RECT 20.54 6.57 20.74 7.29 ;
            RECT 24.38 6.57 24.58 7.29 ;
            RECT 13.82 1.115 14.02 6.125 ;
            RECT 28.22 1.115 28.42 7.285 ;
            RECT 32.06 6.57 32.26 7.29 ;
        LAYER Metal3 ;
            RECT 15.215 5.78 22.705 5.98 ;
            RECT 5.615 7.04 15.505 7.24 ;
            RECT 1.295 3.26 22.225 3.46 ;
            RECT 0.815 5.78 1.585 5.98 ;
            RECT 7.535 1.58 23.665 1.78 ;
            RECT 23.375 5.78 24.145 5.98 ;
            RECT 7.055 5.36 20.305 5.56 ;
            RECT 4.175 2 29.425 2.2 ;
            RECT 33.935 1.16 39.025 1.36 ;
            RECT 18.575 4.1 34.225 4.3 ;
            RECT 24.815 1.58 28.945 1.78 ;
            RECT 1.775 3.68 25.105 3.88 ;
            RECT 28.655 5.78 31.825 5.98 ;
            RECT 23.855 0.74 29.905 0.94 ;
            RECT 0.335 2.42 24.145 2.62 ;
            RECT 3.215 4.94 19.825 5.14 ;
            RECT 0.335 6.2 3.505 6.4 ;
            RECT 19.535 7.04 27.985 7.24 ;
            RECT 38.255 0.74 40.465 0.94 ;
            RECT 36.815 1.58 38.545 1.78 ;
            RECT 4.655 6.2 30.385 6.4 ;
            RECT 30.095 7.04 40.465 7.24 ;
            RECT 6.095 4.52 33.745 4.72 ;
            RECT 33.455 5.78 39.505 5.98 ;
            RECT 4.175 6.62 6.865 6.82 ;
            RECT 14.255 4.1 15.985 4.3 ;
            RECT 8.975 6.62 24.625 6.82 ;
            RECT 13.775 1.16 28.465 1.36 ;
            RECT 28.175 6.62 32.305 6.82 ;
    END
END mcml_dff_x1
END LIBRARY

