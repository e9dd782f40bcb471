VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_or3_x2
    CLASS CORE  ;
    FOREIGN mcml_or3_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 36 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 21.02 3.215 21.22 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 21.5 3.215 21.7 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 22.46 3.215 22.66 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 22.94 3.215 23.14 4.345 ;
        END
    END B_N
    PIN C_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 23.9 3.215 24.1 4.345 ;
        END
    END C_P
    PIN C_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 24.38 3.215 24.58 4.345 ;
        END
    END C_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 25.34 3.215 25.54 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 25.82 3.215 26.02 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 36 0.22 ;
                RECT 0 7.34 36 7.78 ;
                RECT 0.09 1.865 35.91 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 35.7 0 35.91 2.075 ;
                RECT 0.09 5.485 35.91 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 35.7 5.59 35.91 7.665 ;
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
                RECT 0 3.56 36 4 ;
                RECT 9.935 5.875 10.365 6.085 ;
                RECT 0.775 3.78 0.935 4.59 ;
                RECT 3.035 3.78 3.195 4.59 ;
                RECT 5.295 3.78 5.455 4.59 ;
                RECT 6.055 3.78 6.215 4.59 ;
                RECT 8.315 3.78 8.475 4.59 ;
                RECT 10.575 3.78 10.735 4.59 ;
                RECT 17.615 1.475 18.045 1.685 ;
                RECT 26.735 1.475 27.165 1.685 ;
            LAYER Metal2 ;
                RECT 9.98 1.955 10.18 6.125 ;
                RECT 17.66 1.435 17.86 2.245 ;
                RECT 26.78 1.435 26.98 2.245 ;
            LAYER Metal3 ;
                RECT 9.935 2 27.025 2.2 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 36 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 36 3.04 ;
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
            RECT 16.995 1.475 17.425 1.685 ;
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
            RECT 13.425 0.93 13.585 1.685 ;
            RECT 13.935 0.44 14.095 1.19 ;
            RECT 14.445 0.93 14.605 1.685 ;
            RECT 14.955 0.44 15.115 1.19 ;
            RECT 15.465 0.93 15.625 1.685 ;
            RECT 15.975 0.44 16.135 1.19 ;
            RECT 16.485 0.93 16.645 1.685 ;
            RECT 16.995 0.44 17.155 1.19 ;
            RECT 5.265 1.475 10.525 1.685 ;
            RECT 11.385 1.475 16.645 1.685 ;
            RECT 4.755 0.44 17.155 0.65 ;
            RECT 10.035 6.37 10.195 7.12 ;
            RECT 10.545 5.875 10.705 6.63 ;
            RECT 11.055 6.37 11.215 7.12 ;
            RECT 11.565 5.875 11.725 6.63 ;
            RECT 12.075 6.37 12.235 7.12 ;
            RECT 12.585 5.875 12.745 6.63 ;
            RECT 13.095 6.37 13.255 7.12 ;
            RECT 13.605 5.875 13.765 6.63 ;
            RECT 14.115 6.37 14.275 7.12 ;
            RECT 14.625 5.875 14.785 6.63 ;
            RECT 15.135 6.37 15.295 7.12 ;
            RECT 15.645 5.875 15.805 6.63 ;
            RECT 16.155 6.37 16.315 7.12 ;
            RECT 10.545 5.875 15.805 6.085 ;
            RECT 10.035 6.91 16.315 7.12 ;
            RECT 16.655 5.875 17.085 6.085 ;
            RECT 16.755 6.37 16.915 7.12 ;
            RECT 17.265 5.875 17.425 6.63 ;
            RECT 17.775 6.37 17.935 7.12 ;
            RECT 18.285 5.875 18.445 6.63 ;
            RECT 18.795 6.37 18.955 7.12 ;
            RECT 19.305 5.875 19.465 6.63 ;
            RECT 19.815 6.37 19.975 7.12 ;
            RECT 20.325 5.875 20.485 6.63 ;
            RECT 20.835 6.37 20.995 7.12 ;
            RECT 21.345 5.875 21.505 6.63 ;
            RECT 21.855 6.37 22.015 7.12 ;
            RECT 22.365 5.875 22.525 6.63 ;
            RECT 22.875 6.37 23.035 7.12 ;
            RECT 23.385 5.875 23.545 6.63 ;
            RECT 23.895 6.37 24.055 7.12 ;
            RECT 24.405 5.875 24.565 6.63 ;
            RECT 24.915 6.37 25.075 7.12 ;
            RECT 17.265 5.875 24.565 6.085 ;
            RECT 16.755 6.91 25.075 7.12 ;
            RECT 1.295 5.05 1.725 5.26 ;
            RECT 1.905 4.33 2.065 5.26 ;
            RECT 4.165 4.33 4.325 5.26 ;
            RECT 1.905 5.05 4.325 5.26 ;
            RECT 25.775 5.875 26.205 6.085 ;
            RECT 25.875 6.37 26.035 7.12 ;
            RECT 26.385 5.875 26.545 6.63 ;
            RECT 26.895 6.37 27.055 7.12 ;
            RECT 27.405 5.875 27.565 6.63 ;
            RECT 27.915 6.37 28.075 7.12 ;
            RECT 28.425 5.875 28.585 6.63 ;
            RECT 28.935 6.37 29.095 7.12 ;
            RECT 29.445 5.875 29.605 6.63 ;
            RECT 29.955 6.37 30.115 7.12 ;
            RECT 30.465 5.875 30.625 6.63 ;
            RECT 30.975 6.37 31.135 7.12 ;
            RECT 31.485 5.875 31.645 6.63 ;
            RECT 31.995 6.37 32.155 7.12 ;
            RECT 32.505 5.875 32.665 6.63 ;
            RECT 33.015 6.37 33.175 7.12 ;
            RECT 33.525 5.875 33.685 6.63 ;
            RECT 34.035 6.37 34.195 7.12 ;
            RECT 26.385 5.875 33.685 6.085 ;
            RECT 25.875 6.91 34.195 7.12 ;
            RECT 6.575 5.05 7.005 5.26 ;
            RECT 7.185 4.33 7.345 5.26 ;
            RECT 9.445 4.33 9.605 5.26 ;
            RECT 7.185 5.05 9.605 5.26 ;
            RECT 17.715 0.44 17.875 1.19 ;
            RECT 18.225 0.93 18.385 1.685 ;
            RECT 18.735 0.44 18.895 1.19 ;
            RECT 19.245 0.93 19.405 1.685 ;
            RECT 19.755 0.44 19.915 1.19 ;
            RECT 20.265 0.93 20.425 1.685 ;
            RECT 20.775 0.44 20.935 1.19 ;
            RECT 21.285 0.93 21.445 1.685 ;
            RECT 21.795 0.44 21.955 1.19 ;
            RECT 22.305 0.93 22.465 1.685 ;
            RECT 22.815 0.44 22.975 1.19 ;
            RECT 23.325 0.93 23.485 1.685 ;
            RECT 23.835 0.44 23.995 1.19 ;
            RECT 24.345 0.93 24.505 1.685 ;
            RECT 24.855 0.44 25.015 1.19 ;
            RECT 25.365 0.93 25.525 1.685 ;
            RECT 25.875 0.44 26.035 1.19 ;
            RECT 18.225 1.475 25.525 1.685 ;
            RECT 17.715 0.44 26.035 0.65 ;
            RECT 26.835 0.44 26.995 1.19 ;
            RECT 27.345 0.93 27.505 1.685 ;
            RECT 27.855 0.44 28.015 1.19 ;
            RECT 28.365 0.93 28.525 1.685 ;
            RECT 28.875 0.44 29.035 1.19 ;
            RECT 29.385 0.93 29.545 1.685 ;
            RECT 29.895 0.44 30.055 1.19 ;
            RECT 30.405 0.93 30.565 1.685 ;
            RECT 30.915 0.44 31.075 1.19 ;
            RECT 31.425 0.93 31.585 1.685 ;
            RECT 31.935 0.44 32.095 1.19 ;
            RECT 32.445 0.93 32.605 1.685 ;
            RECT 32.955 0.44 33.115 1.19 ;
            RECT 33.465 0.93 33.625 1.685 ;
            RECT 33.975 0.44 34.135 1.19 ;
            RECT 34.485 0.93 34.645 1.685 ;
            RECT 34.995 0.44 35.155 1.19 ;
            RECT 27.345 1.475 34.645 1.685 ;
            RECT 26.835 0.44 35.155 0.65 ;
        LAYER Metal2 ;
            RECT 21.5 4.345 21.7 5.605 ;
            RECT 25.82 5.315 26.02 6.125 ;
            RECT 16.7 2.375 16.9 6.125 ;
            RECT 21.02 2.375 21.22 3.215 ;
            RECT 17.18 1.11 17.38 1.83 ;
            RECT 22.94 1.115 23.14 3.215 ;
            RECT 4.7 1.435 4.9 4.345 ;
            RECT 9.5 5.57 9.7 6.29 ;
            RECT 24.38 4.345 24.58 6.025 ;
            RECT 0.86 4.475 1.06 6.125 ;
            RECT 21.98 2.375 22.18 4.765 ;
            RECT 23.9 2.375 24.1 3.215 ;
            RECT 1.82 1.435 2.02 7.285 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.795 1.54 5.3 ;
            RECT 6.62 2.795 6.82 5.3 ;
            RECT 15.26 0.695 15.46 6.125 ;
            RECT 18.14 0.27 18.34 0.99 ;
            RECT 5.66 0.275 5.86 6.125 ;
            RECT 16.22 1.435 16.42 6.865 ;
            RECT 17.18 6.57 17.38 7.29 ;
            RECT 26.3 6.57 26.5 7.29 ;
            RECT 4.22 5.735 4.42 6.865 ;
            RECT 10.46 6.57 10.66 7.29 ;
            RECT 9.5 1.27 9.7 1.99 ;
            RECT 22.46 0.695 22.66 1.825 ;
            RECT 27.26 0.27 27.46 0.99 ;
            RECT 3.74 3.215 3.94 5.3 ;
            RECT 23.42 1.535 23.62 6.125 ;
            RECT 24.86 1.27 25.06 1.99 ;
            RECT 27.74 1.435 27.94 3.505 ;
            RECT 9.02 4.895 9.22 7.285 ;
            RECT 25.34 4.345 25.54 7.285 ;
            RECT 26.78 5.57 26.98 6.29 ;
        LAYER Metal3 ;
            RECT 21.455 5.36 26.065 5.56 ;
            RECT 16.655 2.42 21.265 2.62 ;
            RECT 17.135 1.16 23.185 1.36 ;
            RECT 4.655 4.1 22.705 4.3 ;
            RECT 9.455 5.78 24.625 5.98 ;
            RECT 21.935 2.42 24.145 2.62 ;
            RECT 0.815 4.52 22.225 4.72 ;
            RECT 15.215 0.74 18.385 0.94 ;
            RECT 16.175 6.62 26.545 6.82 ;
            RECT 4.175 6.62 10.705 6.82 ;
            RECT 22.415 0.74 27.505 0.94 ;
            RECT 9.455 1.58 22.705 1.78 ;
            RECT 23.375 1.58 27.985 1.78 ;
            RECT 3.695 3.26 23.665 3.46 ;
            RECT 25.775 3.26 27.985 3.46 ;
            RECT 25.295 5.78 27.025 5.98 ;
            RECT 8.975 7.04 25.585 7.24 ;
    END
END mcml_or3_x2
END LIBRARY

