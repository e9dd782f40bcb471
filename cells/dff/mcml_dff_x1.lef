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
                RECT 20.54 3.215 20.74 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 21.02 3.215 21.22 4.345 ;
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
                RECT 32.06 3.215 32.26 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 33.02 3.215 33.22 4.345 ;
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
            RECT 9.315 5.875 9.745 6.085 ;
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
            RECT 1.425 5.875 4.645 6.085 ;
            RECT 5.505 5.875 8.725 6.085 ;
            RECT 0.915 6.91 9.235 7.12 ;
            RECT 9.935 5.875 10.365 6.085 ;
            RECT 18.435 5.875 18.865 6.085 ;
            RECT 10.035 6.445 10.195 7.12 ;
            RECT 10.545 5.875 10.705 6.705 ;
            RECT 11.055 6.445 11.215 7.12 ;
            RECT 11.565 5.875 11.725 6.705 ;
            RECT 12.075 6.445 12.235 7.12 ;
            RECT 12.585 5.875 12.745 6.705 ;
            RECT 13.095 6.445 13.255 7.12 ;
            RECT 13.605 5.875 13.765 6.705 ;
            RECT 14.115 6.445 14.275 7.12 ;
            RECT 14.625 5.875 14.785 6.705 ;
            RECT 15.135 6.445 15.295 7.12 ;
            RECT 15.645 5.875 15.805 6.705 ;
            RECT 16.155 6.445 16.315 7.12 ;
            RECT 16.665 5.875 16.825 6.705 ;
            RECT 17.175 6.445 17.335 7.12 ;
            RECT 17.685 5.875 17.845 6.705 ;
            RECT 18.195 6.445 18.355 7.12 ;
            RECT 10.545 5.875 13.765 6.085 ;
            RECT 14.625 5.875 17.845 6.085 ;
            RECT 10.035 6.91 18.355 7.12 ;
            RECT 19.055 5.875 19.485 6.085 ;
            RECT 19.155 6.415 19.315 7.12 ;
            RECT 19.665 5.875 19.825 6.675 ;
            RECT 20.175 6.415 20.335 7.12 ;
            RECT 20.685 5.875 20.845 6.675 ;
            RECT 21.195 6.415 21.355 7.12 ;
            RECT 21.705 5.875 21.865 6.675 ;
            RECT 22.215 6.415 22.375 7.12 ;
            RECT 19.665 5.875 21.865 6.085 ;
            RECT 19.155 6.91 22.375 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 22.895 5.875 23.325 6.085 ;
            RECT 22.995 6.415 23.155 7.12 ;
            RECT 23.505 5.875 23.665 6.675 ;
            RECT 24.015 6.415 24.175 7.12 ;
            RECT 24.525 5.875 24.685 6.675 ;
            RECT 25.035 6.415 25.195 7.12 ;
            RECT 25.545 5.875 25.705 6.675 ;
            RECT 26.055 6.415 26.215 7.12 ;
            RECT 23.505 5.875 25.705 6.085 ;
            RECT 22.995 6.91 26.215 7.12 ;
            RECT 2.255 5.05 2.685 5.26 ;
            RECT 2.865 4.38 3.025 5.26 ;
            RECT 2.865 5.05 3.505 5.26 ;
            RECT 23.855 1.475 24.285 1.685 ;
            RECT 32.835 1.475 33.265 1.685 ;
            RECT 24.195 0.44 24.355 1.115 ;
            RECT 24.705 0.855 24.865 1.685 ;
            RECT 25.215 0.44 25.375 1.115 ;
            RECT 25.725 0.855 25.885 1.685 ;
            RECT 26.235 0.44 26.395 1.115 ;
            RECT 26.745 0.855 26.905 1.685 ;
            RECT 27.255 0.44 27.415 1.115 ;
            RECT 27.765 0.855 27.925 1.685 ;
            RECT 28.275 0.44 28.435 1.115 ;
            RECT 28.785 0.855 28.945 1.685 ;
            RECT 29.295 0.44 29.455 1.115 ;
            RECT 29.805 0.855 29.965 1.685 ;
            RECT 30.315 0.44 30.475 1.115 ;
            RECT 30.825 0.855 30.985 1.685 ;
            RECT 31.335 0.44 31.495 1.115 ;
            RECT 31.845 0.855 32.005 1.685 ;
            RECT 32.355 0.44 32.515 1.115 ;
            RECT 24.705 1.475 27.925 1.685 ;
            RECT 28.785 1.475 32.005 1.685 ;
            RECT 24.195 0.44 32.515 0.65 ;
            RECT 26.735 5.875 27.165 6.085 ;
            RECT 26.835 6.415 26.995 7.12 ;
            RECT 27.345 5.875 27.505 6.675 ;
            RECT 27.855 6.415 28.015 7.12 ;
            RECT 28.365 5.875 28.525 6.675 ;
            RECT 28.875 6.415 29.035 7.12 ;
            RECT 29.385 5.875 29.545 6.675 ;
            RECT 29.895 6.415 30.055 7.12 ;
            RECT 27.345 5.875 29.545 6.085 ;
            RECT 26.835 6.91 30.055 7.12 ;
            RECT 3.695 5.05 4.125 5.26 ;
            RECT 4.305 4.38 4.465 5.26 ;
            RECT 4.305 5.05 4.945 5.26 ;
            RECT 30.575 5.875 31.005 6.085 ;
            RECT 30.675 6.415 30.835 7.12 ;
            RECT 31.185 5.875 31.345 6.675 ;
            RECT 31.695 6.415 31.855 7.12 ;
            RECT 32.205 5.875 32.365 6.675 ;
            RECT 32.715 6.415 32.875 7.12 ;
            RECT 33.225 5.875 33.385 6.675 ;
            RECT 33.735 6.415 33.895 7.12 ;
            RECT 31.185 5.875 33.385 6.085 ;
            RECT 30.675 6.91 33.895 7.12 ;
            RECT 5.135 5.05 5.565 5.26 ;
            RECT 5.745 4.38 5.905 5.26 ;
            RECT 5.745 5.05 6.385 5.26 ;
            RECT 33.455 1.475 33.885 1.685 ;
            RECT 42.435 1.475 42.865 1.685 ;
            RECT 33.795 0.44 33.955 1.115 ;
            RECT 34.305 0.855 34.465 1.685 ;
            RECT 34.815 0.44 34.975 1.115 ;
            RECT 35.325 0.855 35.485 1.685 ;
            RECT 35.835 0.44 35.995 1.115 ;
            RECT 36.345 0.855 36.505 1.685 ;
            RECT 36.855 0.44 37.015 1.115 ;
            RECT 37.365 0.855 37.525 1.685 ;
            RECT 37.875 0.44 38.035 1.115 ;
            RECT 38.385 0.855 38.545 1.685 ;
            RECT 38.895 0.44 39.055 1.115 ;
            RECT 39.405 0.855 39.565 1.685 ;
            RECT 39.915 0.44 40.075 1.115 ;
            RECT 40.425 0.855 40.585 1.685 ;
            RECT 40.935 0.44 41.095 1.115 ;
            RECT 41.445 0.855 41.605 1.685 ;
            RECT 41.955 0.44 42.115 1.115 ;
            RECT 34.305 1.475 37.525 1.685 ;
            RECT 38.385 1.475 41.605 1.685 ;
            RECT 33.795 0.44 42.115 0.65 ;
        LAYER Metal2 ;
            RECT 9.5 5.57 9.7 6.29 ;
            RECT 18.62 5.57 18.82 6.29 ;
            RECT 22.46 4.345 22.66 6.025 ;
            RECT 0.86 5.735 1.06 6.865 ;
            RECT 9.98 4.895 10.18 6.865 ;
            RECT 21.98 4.345 22.18 5.185 ;
            RECT 21.02 4.345 21.22 5.605 ;
            RECT 22.94 5.315 23.14 6.125 ;
            RECT 19.1 2.375 19.3 6.125 ;
            RECT 20.54 2.375 20.74 3.215 ;
            RECT 4.22 1.955 4.42 6.125 ;
            RECT 24.38 0.275 24.58 2.245 ;
            RECT 17.18 1.115 17.38 6.125 ;
            RECT 33.98 0.275 34.18 1.405 ;
            RECT 1.82 3.635 2.02 5.3 ;
            RECT 20.06 3.635 20.26 6.125 ;
            RECT 24.86 1.435 25.06 3.925 ;
            RECT 30.62 3.635 30.82 6.125 ;
            RECT 32.54 1.535 32.74 3.925 ;
            RECT 33.02 1.27 33.22 1.99 ;
            RECT 0.38 1.535 0.58 6.445 ;
            RECT 3.26 4.895 3.46 6.445 ;
            RECT 18.14 5.315 18.34 7.285 ;
            RECT 23.9 0.695 24.1 1.825 ;
            RECT 23.9 5.735 24.1 7.285 ;
            RECT 26.78 5.57 26.98 6.29 ;
            RECT 29.18 0.695 29.38 1.825 ;
            RECT 4.7 4.895 4.9 6.445 ;
            RECT 29.18 5.735 29.38 7.285 ;
            RECT 34.46 1.435 34.66 7.285 ;
            RECT 42.62 1.435 42.82 3.505 ;
            RECT 6.14 4.475 6.34 5.3 ;
            RECT 32.06 1.955 32.26 3.215 ;
            RECT 32.06 4.345 32.26 6.125 ;
            RECT 33.5 0.695 33.7 2.245 ;
            RECT 38.78 0.695 38.98 1.825 ;
            RECT 2.78 1.435 2.98 7.285 ;
            RECT 14.3 1.435 14.5 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 13.34 0.275 13.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 2.3 2.795 2.5 5.3 ;
            RECT 3.74 2.795 3.94 5.3 ;
            RECT 5.18 2.795 5.38 5.3 ;
            RECT 8.06 4.055 8.26 6.125 ;
            RECT 19.58 4.055 19.78 7.285 ;
            RECT 23.42 6.57 23.62 7.29 ;
            RECT 13.34 3.215 13.54 6.125 ;
            RECT 27.26 3.215 27.46 7.285 ;
            RECT 31.1 6.57 31.3 7.29 ;
        LAYER Metal3 ;
            RECT 9.455 5.78 22.705 5.98 ;
            RECT 9.935 4.94 22.225 5.14 ;
            RECT 0.815 6.62 10.225 6.82 ;
            RECT 20.975 5.36 23.185 5.56 ;
            RECT 19.055 2.42 20.785 2.62 ;
            RECT 4.175 2 24.625 2.2 ;
            RECT 17.135 1.16 34.225 1.36 ;
            RECT 32.495 1.58 33.265 1.78 ;
            RECT 1.775 3.68 32.785 3.88 ;
            RECT 23.855 0.74 29.425 0.94 ;
            RECT 0.335 1.58 24.145 1.78 ;
            RECT 3.215 5.36 18.385 5.56 ;
            RECT 23.855 5.78 27.025 5.98 ;
            RECT 0.335 6.2 3.505 6.4 ;
            RECT 18.095 7.04 24.145 7.24 ;
            RECT 32.975 3.26 42.865 3.46 ;
            RECT 4.655 6.2 29.425 6.4 ;
            RECT 29.135 7.04 34.705 7.24 ;
            RECT 33.455 0.74 39.025 0.94 ;
            RECT 32.015 2 33.745 2.2 ;
            RECT 6.095 4.52 32.305 4.72 ;
            RECT 8.015 4.1 19.825 4.3 ;
            RECT 19.535 6.62 23.665 6.82 ;
            RECT 13.295 3.26 27.505 3.46 ;
            RECT 27.215 6.62 31.345 6.82 ;
    END
END mcml_dff_x1
END LIBRARY

