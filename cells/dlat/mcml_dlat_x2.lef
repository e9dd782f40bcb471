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
    SIZE 37.44 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.02 3.215 9.22 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.5 3.215 9.7 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 10.46 3.215 10.66 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 10.94 3.215 11.14 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 17.18 3.215 17.38 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 18.14 3.215 18.34 4.345 ;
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
                RECT 4.065 0 4.225 1.18 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 37.44 4 ;
                RECT 0.775 2.96 0.935 3.78 ;
                RECT 3.035 2.96 3.195 3.78 ;
                RECT 5.295 2.96 5.455 3.78 ;
                RECT 6.055 2.96 6.215 3.78 ;
                RECT 8.315 2.96 8.475 3.78 ;
                RECT 10.575 2.96 10.735 3.78 ;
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
            RECT 5.265 1.475 12.565 1.685 ;
            RECT 4.755 0.44 13.075 0.65 ;
            RECT 1.295 2.3 1.725 2.51 ;
            RECT 1.905 2.3 2.065 3.22 ;
            RECT 4.165 2.3 4.325 3.22 ;
            RECT 1.905 2.3 4.325 2.51 ;
            RECT 13.775 1.475 14.205 1.685 ;
            RECT 13.875 0.44 14.035 1.19 ;
            RECT 14.385 0.93 14.545 1.685 ;
            RECT 14.895 0.44 15.055 1.19 ;
            RECT 15.405 0.93 15.565 1.685 ;
            RECT 15.915 0.44 16.075 1.19 ;
            RECT 16.425 0.93 16.585 1.685 ;
            RECT 16.935 0.44 17.095 1.19 ;
            RECT 17.445 0.93 17.605 1.685 ;
            RECT 17.955 0.44 18.115 1.19 ;
            RECT 18.465 0.93 18.625 1.685 ;
            RECT 18.975 0.44 19.135 1.19 ;
            RECT 19.485 0.93 19.645 1.685 ;
            RECT 19.995 0.44 20.155 1.19 ;
            RECT 20.505 0.93 20.665 1.685 ;
            RECT 21.015 0.44 21.175 1.19 ;
            RECT 21.525 0.93 21.685 1.685 ;
            RECT 22.035 0.44 22.195 1.19 ;
            RECT 14.385 1.475 21.685 1.685 ;
            RECT 13.875 0.44 22.195 0.65 ;
            RECT 6.575 2.3 7.005 2.51 ;
            RECT 7.185 2.3 7.345 3.22 ;
            RECT 9.445 2.3 9.605 3.22 ;
            RECT 7.185 2.3 9.605 2.51 ;
            RECT 9.935 5.875 10.365 6.085 ;
            RECT 35.235 5.875 35.665 6.085 ;
            RECT 10.275 6.37 10.435 7.12 ;
            RECT 10.785 5.875 10.945 6.63 ;
            RECT 11.295 6.37 11.455 7.12 ;
            RECT 11.805 5.875 11.965 6.63 ;
            RECT 12.315 6.37 12.475 7.12 ;
            RECT 12.825 5.875 12.985 6.63 ;
            RECT 13.335 6.37 13.495 7.12 ;
            RECT 13.845 5.875 14.005 6.63 ;
            RECT 14.355 6.37 14.515 7.12 ;
            RECT 14.865 5.875 15.025 6.63 ;
            RECT 15.375 6.37 15.535 7.12 ;
            RECT 15.885 5.875 16.045 6.63 ;
            RECT 16.395 6.37 16.555 7.12 ;
            RECT 16.905 5.875 17.065 6.63 ;
            RECT 17.415 6.37 17.575 7.12 ;
            RECT 17.925 5.875 18.085 6.63 ;
            RECT 18.435 6.37 18.595 7.12 ;
            RECT 18.945 5.875 19.105 6.63 ;
            RECT 19.455 6.37 19.615 7.12 ;
            RECT 19.965 5.875 20.125 6.63 ;
            RECT 20.475 6.37 20.635 7.12 ;
            RECT 20.985 5.875 21.145 6.63 ;
            RECT 21.495 6.37 21.655 7.12 ;
            RECT 22.005 5.875 22.165 6.63 ;
            RECT 22.515 6.37 22.675 7.12 ;
            RECT 23.025 5.875 23.185 6.63 ;
            RECT 23.535 6.37 23.695 7.12 ;
            RECT 24.045 5.875 24.205 6.63 ;
            RECT 24.555 6.37 24.715 7.12 ;
            RECT 25.065 5.875 25.225 6.63 ;
            RECT 25.575 6.37 25.735 7.12 ;
            RECT 26.085 5.875 26.245 6.63 ;
            RECT 26.595 6.37 26.755 7.12 ;
            RECT 27.105 5.875 27.265 6.63 ;
            RECT 27.615 6.37 27.775 7.12 ;
            RECT 28.125 5.875 28.285 6.63 ;
            RECT 28.635 6.37 28.795 7.12 ;
            RECT 29.145 5.875 29.305 6.63 ;
            RECT 29.655 6.37 29.815 7.12 ;
            RECT 30.165 5.875 30.325 6.63 ;
            RECT 30.675 6.37 30.835 7.12 ;
            RECT 31.185 5.875 31.345 6.63 ;
            RECT 31.695 6.37 31.855 7.12 ;
            RECT 32.205 5.875 32.365 6.63 ;
            RECT 32.715 6.37 32.875 7.12 ;
            RECT 33.225 5.875 33.385 6.63 ;
            RECT 33.735 6.37 33.895 7.12 ;
            RECT 34.245 5.875 34.405 6.63 ;
            RECT 34.755 6.37 34.915 7.12 ;
            RECT 10.785 5.875 22.165 6.085 ;
            RECT 23.025 5.875 34.405 6.085 ;
            RECT 10.275 6.91 34.915 7.12 ;
        LAYER Metal2 ;
            RECT 9.5 5.57 9.7 6.29 ;
            RECT 10.94 4.345 11.14 6.025 ;
            RECT 0.86 3.215 1.06 6.125 ;
            RECT 9.5 1.535 9.7 3.215 ;
            RECT 13.82 1.27 14.02 1.99 ;
            RECT 4.7 1.435 4.9 4.765 ;
            RECT 9.02 4.345 9.22 4.765 ;
            RECT 3.74 2.26 3.94 4.345 ;
            RECT 11.9 1.435 12.1 5.605 ;
            RECT 18.14 4.345 18.34 6.125 ;
            RECT 35.42 4.475 35.62 6.125 ;
            RECT 9.02 0.695 9.22 2.665 ;
            RECT 9.98 5.735 10.18 7.285 ;
            RECT 17.18 0.695 17.38 3.215 ;
            RECT 33.98 5.735 34.18 7.285 ;
            RECT 36.38 1.955 36.58 7.285 ;
            RECT 1.82 1.435 2.02 7.285 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.26 1.54 3.085 ;
            RECT 6.62 2.26 6.82 3.085 ;
            RECT 8.06 5.735 8.26 6.865 ;
            RECT 10.46 6.57 10.66 7.29 ;
            RECT 4.22 0.695 4.42 6.125 ;
            RECT 5.18 0.275 5.38 1.405 ;
            RECT 14.3 0.275 14.5 1.405 ;
        LAYER Metal3 ;
            RECT 9.455 5.78 11.185 5.98 ;
            RECT 0.815 3.26 10.705 3.46 ;
            RECT 9.455 1.58 14.065 1.78 ;
            RECT 4.655 4.52 9.265 4.72 ;
            RECT 3.695 4.1 12.145 4.3 ;
            RECT 18.095 4.52 35.665 4.72 ;
            RECT 11.855 5.36 18.385 5.56 ;
            RECT 8.975 0.74 17.425 0.94 ;
            RECT 17.135 2 36.625 2.2 ;
            RECT 9.935 7.04 36.625 7.24 ;
            RECT 8.015 6.62 10.705 6.82 ;
            RECT 4.175 0.74 5.425 0.94 ;
            RECT 5.135 1.16 14.545 1.36 ;
    END
END mcml_dlat_x2
END LIBRARY

