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
    SIZE 37.44 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 7.58 3.215 7.78 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 8.06 3.215 8.26 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.02 3.215 9.22 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.5 3.215 9.7 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 24.86 3.215 25.06 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 25.82 3.215 26.02 4.345 ;
        END
    END Q_N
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
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
                RECT 2.945 0 3.105 1.18 ;
                RECT 4.705 0 4.865 1.18 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 37.44 4 ;
                RECT 0.775 3.78 0.935 4.6 ;
                RECT 3.035 3.78 3.195 4.6 ;
                RECT 3.655 3.78 3.815 4.6 ;
                RECT 5.915 3.78 6.075 4.6 ;
                RECT 6.535 3.78 6.695 4.6 ;
                RECT 8.795 3.78 8.955 4.6 ;
                RECT 9.415 3.78 9.575 4.6 ;
                RECT 11.675 3.78 11.835 4.6 ;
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
            RECT 0.815 1.475 1.245 1.685 ;
            RECT 1.425 0.58 1.585 1.685 ;
            RECT 1.425 1.475 2.065 1.685 ;
            RECT 3.215 1.475 3.645 1.685 ;
            RECT 3.825 0.58 3.985 1.685 ;
            RECT 3.825 1.475 4.465 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 4.995 5.875 5.425 6.085 ;
            RECT 0.915 6.37 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.63 ;
            RECT 1.935 6.37 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.63 ;
            RECT 2.955 6.37 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.63 ;
            RECT 3.975 6.37 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.63 ;
            RECT 4.995 6.37 5.155 7.12 ;
            RECT 1.425 5.875 2.605 6.085 ;
            RECT 3.465 5.875 4.645 6.085 ;
            RECT 0.915 6.91 5.155 7.12 ;
            RECT 5.135 1.475 5.565 1.685 ;
            RECT 9.315 1.475 9.745 1.685 ;
            RECT 5.235 0.44 5.395 1.19 ;
            RECT 5.745 0.93 5.905 1.685 ;
            RECT 6.255 0.44 6.415 1.19 ;
            RECT 6.765 0.93 6.925 1.685 ;
            RECT 7.275 0.44 7.435 1.19 ;
            RECT 7.785 0.93 7.945 1.685 ;
            RECT 8.295 0.44 8.455 1.19 ;
            RECT 8.805 0.93 8.965 1.685 ;
            RECT 9.315 0.44 9.475 1.19 ;
            RECT 5.745 1.475 6.925 1.685 ;
            RECT 7.785 1.475 8.965 1.685 ;
            RECT 5.235 0.44 9.475 0.65 ;
            RECT 5.615 5.875 6.045 6.085 ;
            RECT 5.715 6.37 5.875 7.12 ;
            RECT 6.225 5.875 6.385 6.63 ;
            RECT 6.735 6.37 6.895 7.12 ;
            RECT 7.245 5.875 7.405 6.63 ;
            RECT 7.755 6.37 7.915 7.12 ;
            RECT 8.265 5.875 8.425 6.63 ;
            RECT 8.775 6.37 8.935 7.12 ;
            RECT 9.285 5.875 9.445 6.63 ;
            RECT 9.795 6.37 9.955 7.12 ;
            RECT 6.225 5.875 9.445 6.085 ;
            RECT 5.715 6.91 9.955 7.12 ;
            RECT 1.295 5.05 1.725 5.26 ;
            RECT 1.905 4.34 2.065 5.26 ;
            RECT 1.905 5.05 2.545 5.26 ;
            RECT 10.415 5.875 10.845 6.085 ;
            RECT 10.515 6.37 10.675 7.12 ;
            RECT 11.025 5.875 11.185 6.63 ;
            RECT 11.535 6.37 11.695 7.12 ;
            RECT 12.045 5.875 12.205 6.63 ;
            RECT 12.555 6.37 12.715 7.12 ;
            RECT 13.065 5.875 13.225 6.63 ;
            RECT 13.575 6.37 13.735 7.12 ;
            RECT 14.085 5.875 14.245 6.63 ;
            RECT 14.595 6.37 14.755 7.12 ;
            RECT 11.025 5.875 14.245 6.085 ;
            RECT 10.515 6.91 14.755 7.12 ;
            RECT 4.175 5.05 4.605 5.26 ;
            RECT 4.785 4.34 4.945 5.26 ;
            RECT 4.785 5.05 5.425 5.26 ;
            RECT 9.935 1.475 10.365 1.685 ;
            RECT 22.755 1.475 23.185 1.685 ;
            RECT 10.275 0.44 10.435 1.19 ;
            RECT 10.785 0.93 10.945 1.685 ;
            RECT 11.295 0.44 11.455 1.19 ;
            RECT 11.805 0.93 11.965 1.685 ;
            RECT 12.315 0.44 12.475 1.19 ;
            RECT 12.825 0.93 12.985 1.685 ;
            RECT 13.335 0.44 13.495 1.19 ;
            RECT 13.845 0.93 14.005 1.685 ;
            RECT 14.355 0.44 14.515 1.19 ;
            RECT 14.865 0.93 15.025 1.685 ;
            RECT 15.375 0.44 15.535 1.19 ;
            RECT 15.885 0.93 16.045 1.685 ;
            RECT 16.395 0.44 16.555 1.19 ;
            RECT 16.905 0.93 17.065 1.685 ;
            RECT 17.415 0.44 17.575 1.19 ;
            RECT 17.925 0.93 18.085 1.685 ;
            RECT 18.435 0.44 18.595 1.19 ;
            RECT 18.945 0.93 19.105 1.685 ;
            RECT 19.455 0.44 19.615 1.19 ;
            RECT 19.965 0.93 20.125 1.685 ;
            RECT 20.475 0.44 20.635 1.19 ;
            RECT 20.985 0.93 21.145 1.685 ;
            RECT 21.495 0.44 21.655 1.19 ;
            RECT 22.005 0.93 22.165 1.685 ;
            RECT 22.515 0.44 22.675 1.19 ;
            RECT 10.785 1.475 16.045 1.685 ;
            RECT 16.905 1.475 22.165 1.685 ;
            RECT 10.275 0.44 22.675 0.65 ;
            RECT 15.215 5.875 15.645 6.085 ;
            RECT 15.315 6.37 15.475 7.12 ;
            RECT 15.825 5.875 15.985 6.63 ;
            RECT 16.335 6.37 16.495 7.12 ;
            RECT 16.845 5.875 17.005 6.63 ;
            RECT 17.355 6.37 17.515 7.12 ;
            RECT 17.865 5.875 18.025 6.63 ;
            RECT 18.375 6.37 18.535 7.12 ;
            RECT 18.885 5.875 19.045 6.63 ;
            RECT 19.395 6.37 19.555 7.12 ;
            RECT 15.825 5.875 19.045 6.085 ;
            RECT 15.315 6.91 19.555 7.12 ;
            RECT 7.055 5.05 7.485 5.26 ;
            RECT 7.665 4.34 7.825 5.26 ;
            RECT 7.665 5.05 8.305 5.26 ;
            RECT 20.015 5.875 20.445 6.085 ;
            RECT 20.115 6.37 20.275 7.12 ;
            RECT 20.625 5.875 20.785 6.63 ;
            RECT 21.135 6.37 21.295 7.12 ;
            RECT 21.645 5.875 21.805 6.63 ;
            RECT 22.155 6.37 22.315 7.12 ;
            RECT 22.665 5.875 22.825 6.63 ;
            RECT 23.175 6.37 23.335 7.12 ;
            RECT 23.685 5.875 23.845 6.63 ;
            RECT 24.195 6.37 24.355 7.12 ;
            RECT 20.625 5.875 23.845 6.085 ;
            RECT 20.115 6.91 24.355 7.12 ;
            RECT 9.935 5.05 10.365 5.26 ;
            RECT 10.545 4.34 10.705 5.26 ;
            RECT 10.545 5.05 11.185 5.26 ;
            RECT 23.375 1.475 23.805 1.685 ;
            RECT 36.195 1.475 36.625 1.685 ;
            RECT 23.715 0.44 23.875 1.19 ;
            RECT 24.225 0.93 24.385 1.685 ;
            RECT 24.735 0.44 24.895 1.19 ;
            RECT 25.245 0.93 25.405 1.685 ;
            RECT 25.755 0.44 25.915 1.19 ;
            RECT 26.265 0.93 26.425 1.685 ;
            RECT 26.775 0.44 26.935 1.19 ;
            RECT 27.285 0.93 27.445 1.685 ;
            RECT 27.795 0.44 27.955 1.19 ;
            RECT 28.305 0.93 28.465 1.685 ;
            RECT 28.815 0.44 28.975 1.19 ;
            RECT 29.325 0.93 29.485 1.685 ;
            RECT 29.835 0.44 29.995 1.19 ;
            RECT 30.345 0.93 30.505 1.685 ;
            RECT 30.855 0.44 31.015 1.19 ;
            RECT 31.365 0.93 31.525 1.685 ;
            RECT 31.875 0.44 32.035 1.19 ;
            RECT 32.385 0.93 32.545 1.685 ;
            RECT 32.895 0.44 33.055 1.19 ;
            RECT 33.405 0.93 33.565 1.685 ;
            RECT 33.915 0.44 34.075 1.19 ;
            RECT 34.425 0.93 34.585 1.685 ;
            RECT 34.935 0.44 35.095 1.19 ;
            RECT 35.445 0.93 35.605 1.685 ;
            RECT 35.955 0.44 36.115 1.19 ;
            RECT 24.225 1.475 29.485 1.685 ;
            RECT 30.345 1.475 35.605 1.685 ;
            RECT 23.715 0.44 36.115 0.65 ;
        LAYER Metal2 ;
            RECT 5.18 5.57 5.38 6.29 ;
            RECT 9.5 1.27 9.7 1.99 ;
            RECT 9.5 4.345 9.7 6.025 ;
            RECT 10.46 1.535 10.66 4.345 ;
            RECT 0.86 3.215 1.06 6.125 ;
            RECT 5.18 1.435 5.38 3.505 ;
            RECT 8.54 4.055 8.74 5.605 ;
            RECT 10.46 5.315 10.66 6.125 ;
            RECT 5.66 1.535 5.86 6.125 ;
            RECT 7.58 1.535 7.78 3.215 ;
            RECT 2.3 5.57 2.5 6.29 ;
            RECT 3.26 5.31 3.46 6.03 ;
            RECT 7.58 4.89 7.78 5.61 ;
            RECT 11.9 0.275 12.1 5.185 ;
            RECT 8.54 1.11 8.74 1.83 ;
            RECT 23.9 0.275 24.1 1.405 ;
            RECT 2.3 3.635 2.5 5.3 ;
            RECT 6.62 3.635 6.82 6.125 ;
            RECT 11.42 1.435 11.62 4.765 ;
            RECT 20.06 4.475 20.26 6.125 ;
            RECT 22.94 1.435 23.14 4.765 ;
            RECT 0.38 1.955 0.58 7.285 ;
            RECT 4.7 4.895 4.9 7.285 ;
            RECT 5.18 4.58 5.38 5.3 ;
            RECT 9.98 0.695 10.18 2.245 ;
            RECT 11.42 5.735 11.62 7.285 ;
            RECT 15.26 5.57 15.46 6.29 ;
            RECT 17.18 0.695 17.38 1.825 ;
            RECT 8.06 4.895 8.26 6.445 ;
            RECT 18.62 5.735 18.82 7.285 ;
            RECT 25.82 1.435 26.02 3.215 ;
            RECT 25.82 4.345 26.02 7.285 ;
            RECT 36.38 1.435 36.58 3.505 ;
            RECT 10.94 3.635 11.14 5.3 ;
            RECT 23.42 0.695 23.62 6.125 ;
            RECT 24.86 4.345 25.06 6.025 ;
            RECT 30.62 0.695 30.82 1.825 ;
            RECT 1.82 1.435 2.02 5.185 ;
            RECT 2.78 4.895 2.98 7.285 ;
            RECT 4.22 0.695 4.42 1.825 ;
            RECT 5.66 0.27 5.86 0.99 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 3.26 0.275 3.46 1.825 ;
            RECT 1.34 2.795 1.54 5.3 ;
            RECT 4.22 2.795 4.42 5.3 ;
            RECT 7.1 2.795 7.3 5.3 ;
            RECT 9.98 2.795 10.18 5.3 ;
            RECT 4.22 5.735 4.42 6.865 ;
            RECT 6.14 6.57 6.34 7.29 ;
            RECT 10.94 6.57 11.14 7.29 ;
            RECT 6.62 1.435 6.82 2.665 ;
            RECT 15.74 2.375 15.94 7.285 ;
            RECT 20.54 6.57 20.74 7.29 ;
        LAYER Metal3 ;
            RECT 9.455 1.58 10.705 1.78 ;
            RECT 9.455 4.1 10.705 4.3 ;
            RECT 5.135 5.78 9.745 5.98 ;
            RECT 0.815 3.26 9.265 3.46 ;
            RECT 8.015 4.1 8.785 4.3 ;
            RECT 8.495 5.36 10.705 5.56 ;
            RECT 5.615 1.58 7.825 1.78 ;
            RECT 7.535 4.94 12.145 5.14 ;
            RECT 3.215 5.36 7.825 5.56 ;
            RECT 2.255 5.78 3.505 5.98 ;
            RECT 8.495 1.16 24.145 1.36 ;
            RECT 2.255 3.68 6.865 3.88 ;
            RECT 6.575 4.52 23.185 4.72 ;
            RECT 9.935 0.74 17.425 0.94 ;
            RECT 0.335 2 10.225 2.2 ;
            RECT 4.655 4.94 5.425 5.14 ;
            RECT 11.375 5.78 15.505 5.98 ;
            RECT 0.335 7.04 11.665 7.24 ;
            RECT 25.775 3.26 36.625 3.46 ;
            RECT 8.015 6.2 18.865 6.4 ;
            RECT 18.575 7.04 26.065 7.24 ;
            RECT 23.375 0.74 30.865 0.94 ;
            RECT 10.895 3.68 23.665 3.88 ;
            RECT 23.375 5.78 25.105 5.98 ;
            RECT 1.775 4.94 3.025 5.14 ;
            RECT 4.175 0.74 5.905 0.94 ;
            RECT 4.175 6.62 11.185 6.82 ;
            RECT 6.575 2.42 15.985 2.62 ;
            RECT 15.695 6.62 20.785 6.82 ;
    END
END mcml_dff_x1
END LIBRARY

