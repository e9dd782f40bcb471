VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_mux4_x1
    CLASS CORE  ;
    FOREIGN mcml_mux4_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 31.68 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 21.5 3.215 21.7 4.345 ;
        END
    END D0_P
    PIN D0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 21.98 3.215 22.18 4.345 ;
        END
    END D0_N
    PIN D1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 22.94 3.215 23.14 4.345 ;
        END
    END D1_P
    PIN D1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 23.42 3.215 23.62 4.345 ;
        END
    END D1_N
    PIN D2_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 24.38 3.215 24.58 4.345 ;
        END
    END D2_P
    PIN D2_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 24.86 3.215 25.06 4.345 ;
        END
    END D2_N
    PIN D3_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 25.82 3.215 26.02 4.345 ;
        END
    END D3_P
    PIN D3_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 26.3 3.215 26.5 4.345 ;
        END
    END D3_N
    PIN S0_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 27.26 3.215 27.46 4.345 ;
        END
    END S0_P
    PIN S0_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 27.74 3.215 27.94 4.345 ;
        END
    END S0_N
    PIN S1_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 28.7 3.215 28.9 4.345 ;
        END
    END S1_P
    PIN S1_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 29.18 3.215 29.38 4.345 ;
        END
    END S1_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 30.14 3.215 30.34 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 30.62 3.215 30.82 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 31.68 0.22 ;
                RECT 0 7.34 31.68 7.78 ;
                RECT 0.09 1.865 31.59 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 31.38 0 31.59 2.075 ;
                RECT 0.09 5.485 31.59 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 31.38 5.59 31.59 7.665 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 31.68 4 ;
                RECT 0.775 2.97 0.935 3.78 ;
                RECT 3.035 2.97 3.195 3.78 ;
                RECT 3.655 2.97 3.815 3.78 ;
                RECT 5.915 2.97 6.075 3.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 31.68 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 31.68 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 0.815 1.475 1.245 1.685 ;
            RECT 1.425 0.58 1.585 1.685 ;
            RECT 1.425 1.475 2.065 1.685 ;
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
            RECT 2.735 1.475 3.165 1.685 ;
            RECT 8.835 1.475 9.265 1.685 ;
            RECT 2.835 0.44 2.995 1.19 ;
            RECT 3.345 0.93 3.505 1.685 ;
            RECT 3.855 0.44 4.015 1.19 ;
            RECT 4.365 0.93 4.525 1.685 ;
            RECT 4.875 0.44 5.035 1.19 ;
            RECT 5.385 0.93 5.545 1.685 ;
            RECT 5.895 0.44 6.055 1.19 ;
            RECT 6.405 0.93 6.565 1.685 ;
            RECT 6.915 0.44 7.075 1.19 ;
            RECT 7.425 0.93 7.585 1.685 ;
            RECT 7.935 0.44 8.095 1.19 ;
            RECT 8.445 0.93 8.605 1.685 ;
            RECT 8.955 0.44 9.115 1.19 ;
            RECT 3.345 1.475 5.545 1.685 ;
            RECT 6.405 1.475 8.605 1.685 ;
            RECT 2.835 0.44 9.115 0.65 ;
            RECT 5.615 5.875 6.045 6.085 ;
            RECT 11.715 5.875 12.145 6.085 ;
            RECT 5.715 6.37 5.875 7.12 ;
            RECT 6.225 5.875 6.385 6.63 ;
            RECT 6.735 6.37 6.895 7.12 ;
            RECT 7.245 5.875 7.405 6.63 ;
            RECT 7.755 6.37 7.915 7.12 ;
            RECT 8.265 5.875 8.425 6.63 ;
            RECT 8.775 6.37 8.935 7.12 ;
            RECT 9.285 5.875 9.445 6.63 ;
            RECT 9.795 6.37 9.955 7.12 ;
            RECT 10.305 5.875 10.465 6.63 ;
            RECT 10.815 6.37 10.975 7.12 ;
            RECT 11.325 5.875 11.485 6.63 ;
            RECT 11.835 6.37 11.995 7.12 ;
            RECT 6.225 5.875 8.425 6.085 ;
            RECT 9.285 5.875 11.485 6.085 ;
            RECT 5.715 6.91 11.995 7.12 ;
            RECT 9.455 1.475 9.885 1.685 ;
            RECT 9.555 0.44 9.715 1.19 ;
            RECT 10.065 0.93 10.225 1.685 ;
            RECT 10.575 0.44 10.735 1.19 ;
            RECT 11.085 0.93 11.245 1.685 ;
            RECT 11.595 0.44 11.755 1.19 ;
            RECT 12.105 0.93 12.265 1.685 ;
            RECT 12.615 0.44 12.775 1.19 ;
            RECT 13.125 0.93 13.285 1.685 ;
            RECT 13.635 0.44 13.795 1.19 ;
            RECT 10.065 1.475 13.285 1.685 ;
            RECT 9.555 0.44 13.795 0.65 ;
            RECT 1.295 2.3 1.725 2.51 ;
            RECT 1.905 2.3 2.065 3.23 ;
            RECT 1.905 2.3 2.545 2.51 ;
            RECT 14.255 1.475 14.685 1.685 ;
            RECT 14.355 0.44 14.515 1.19 ;
            RECT 14.865 0.93 15.025 1.685 ;
            RECT 15.375 0.44 15.535 1.19 ;
            RECT 15.885 0.93 16.045 1.685 ;
            RECT 16.395 0.44 16.555 1.19 ;
            RECT 16.905 0.93 17.065 1.685 ;
            RECT 17.415 0.44 17.575 1.19 ;
            RECT 17.925 0.93 18.085 1.685 ;
            RECT 18.435 0.44 18.595 1.19 ;
            RECT 14.865 1.475 18.085 1.685 ;
            RECT 14.355 0.44 18.595 0.65 ;
            RECT 4.175 2.3 4.605 2.51 ;
            RECT 4.785 2.3 4.945 3.23 ;
            RECT 4.785 2.3 5.425 2.51 ;
            RECT 12.335 5.875 12.765 6.085 ;
            RECT 20.835 5.875 21.265 6.085 ;
            RECT 12.435 6.37 12.595 7.12 ;
            RECT 12.945 5.875 13.105 6.63 ;
            RECT 13.455 6.37 13.615 7.12 ;
            RECT 13.965 5.875 14.125 6.63 ;
            RECT 14.475 6.37 14.635 7.12 ;
            RECT 14.985 5.875 15.145 6.63 ;
            RECT 15.495 6.37 15.655 7.12 ;
            RECT 16.005 5.875 16.165 6.63 ;
            RECT 16.515 6.37 16.675 7.12 ;
            RECT 17.025 5.875 17.185 6.63 ;
            RECT 17.535 6.37 17.695 7.12 ;
            RECT 18.045 5.875 18.205 6.63 ;
            RECT 18.555 6.37 18.715 7.12 ;
            RECT 19.065 5.875 19.225 6.63 ;
            RECT 19.575 6.37 19.735 7.12 ;
            RECT 20.085 5.875 20.245 6.63 ;
            RECT 20.595 6.37 20.755 7.12 ;
            RECT 12.945 5.875 16.165 6.085 ;
            RECT 17.025 5.875 20.245 6.085 ;
            RECT 12.435 6.91 20.755 7.12 ;
            RECT 19.055 1.475 19.485 1.685 ;
            RECT 27.555 1.475 27.985 1.685 ;
            RECT 19.155 0.44 19.315 1.19 ;
            RECT 19.665 0.93 19.825 1.685 ;
            RECT 20.175 0.44 20.335 1.19 ;
            RECT 20.685 0.93 20.845 1.685 ;
            RECT 21.195 0.44 21.355 1.19 ;
            RECT 21.705 0.93 21.865 1.685 ;
            RECT 22.215 0.44 22.375 1.19 ;
            RECT 22.725 0.93 22.885 1.685 ;
            RECT 23.235 0.44 23.395 1.19 ;
            RECT 23.745 0.93 23.905 1.685 ;
            RECT 24.255 0.44 24.415 1.19 ;
            RECT 24.765 0.93 24.925 1.685 ;
            RECT 25.275 0.44 25.435 1.19 ;
            RECT 25.785 0.93 25.945 1.685 ;
            RECT 26.295 0.44 26.455 1.19 ;
            RECT 26.805 0.93 26.965 1.685 ;
            RECT 27.315 0.44 27.475 1.19 ;
            RECT 19.665 1.475 22.885 1.685 ;
            RECT 23.745 1.475 26.965 1.685 ;
            RECT 19.155 0.44 27.475 0.65 ;
            RECT 21.455 5.875 21.885 6.085 ;
            RECT 29.955 5.875 30.385 6.085 ;
            RECT 21.555 6.37 21.715 7.12 ;
            RECT 22.065 5.875 22.225 6.63 ;
            RECT 22.575 6.37 22.735 7.12 ;
            RECT 23.085 5.875 23.245 6.63 ;
            RECT 23.595 6.37 23.755 7.12 ;
            RECT 24.105 5.875 24.265 6.63 ;
            RECT 24.615 6.37 24.775 7.12 ;
            RECT 25.125 5.875 25.285 6.63 ;
            RECT 25.635 6.37 25.795 7.12 ;
            RECT 26.145 5.875 26.305 6.63 ;
            RECT 26.655 6.37 26.815 7.12 ;
            RECT 27.165 5.875 27.325 6.63 ;
            RECT 27.675 6.37 27.835 7.12 ;
            RECT 28.185 5.875 28.345 6.63 ;
            RECT 28.695 6.37 28.855 7.12 ;
            RECT 29.205 5.875 29.365 6.63 ;
            RECT 29.715 6.37 29.875 7.12 ;
            RECT 22.065 5.875 25.285 6.085 ;
            RECT 26.145 5.875 29.365 6.085 ;
            RECT 21.555 6.91 29.875 7.12 ;
        LAYER Metal2 ;
            RECT 21.98 1.115 22.18 3.215 ;
            RECT 29.66 1.115 29.86 5.605 ;
            RECT 30.14 5.315 30.34 6.125 ;
            RECT 21.5 4.345 21.7 6.125 ;
            RECT 23.42 4.345 23.62 6.865 ;
            RECT 26.78 2.375 26.98 6.865 ;
            RECT 27.74 1.435 27.94 2.665 ;
            RECT 19.1 1.27 19.3 1.99 ;
            RECT 22.94 1.535 23.14 3.215 ;
            RECT 21.02 5.315 21.22 6.125 ;
            RECT 24.86 4.345 25.06 5.605 ;
            RECT 12.38 4.895 12.58 6.125 ;
            RECT 24.38 4.345 24.58 5.185 ;
            RECT 14.3 1.435 14.5 2.245 ;
            RECT 26.3 1.955 26.5 3.215 ;
            RECT 9.5 1.435 9.7 2.665 ;
            RECT 25.82 2.375 26.02 3.215 ;
            RECT 9.02 1.435 9.22 3.505 ;
            RECT 11.9 3.215 12.1 6.125 ;
            RECT 2.78 1.435 2.98 6.445 ;
            RECT 5.66 5.73 5.86 6.45 ;
            RECT 27.26 4.345 27.46 6.445 ;
            RECT 5.18 5.57 5.38 6.29 ;
            RECT 29.18 4.345 29.38 6.025 ;
            RECT 0.86 4.475 1.06 6.125 ;
            RECT 28.7 4.345 28.9 4.765 ;
            RECT 1.34 4.895 1.54 7.285 ;
            RECT 1.82 1.435 2.02 5.185 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.26 1.54 3.085 ;
            RECT 4.22 2.26 4.42 3.085 ;
            RECT 10.94 5.735 11.14 6.865 ;
            RECT 21.98 6.57 22.18 7.29 ;
            RECT 8.06 3.635 8.26 6.125 ;
            RECT 19.58 0.275 19.78 3.925 ;
            RECT 7.58 1.435 7.78 5.605 ;
            RECT 12.86 5.315 13.06 7.285 ;
            RECT 4.7 1.11 4.9 1.83 ;
            RECT 9.98 0.275 10.18 1.405 ;
            RECT 14.78 0.275 14.98 1.405 ;
            RECT 4.22 5.735 4.42 6.865 ;
            RECT 6.14 6.57 6.34 7.29 ;
            RECT 2.3 5.315 2.5 6.125 ;
            RECT 3.26 0.275 3.46 5.605 ;
            RECT 2.3 2.26 2.5 4.345 ;
            RECT 12.86 1.435 13.06 4.345 ;
            RECT 15.74 4.055 15.94 6.125 ;
            RECT 22.46 1.435 22.66 4.345 ;
            RECT 23.9 4.055 24.1 6.125 ;
            RECT 0.38 0.695 0.58 7.285 ;
            RECT 5.18 0.695 5.38 2.665 ;
            RECT 17.18 5.735 17.38 7.285 ;
            RECT 17.66 0.695 17.86 1.825 ;
            RECT 25.82 0.695 26.02 1.825 ;
            RECT 26.3 5.735 26.5 7.285 ;
            RECT 30.14 1.535 30.34 3.215 ;
        LAYER Metal3 ;
            RECT 21.935 1.16 29.905 1.36 ;
            RECT 29.615 5.36 30.385 5.56 ;
            RECT 26.735 2.42 27.985 2.62 ;
            RECT 23.375 6.62 27.025 6.82 ;
            RECT 19.055 1.58 23.185 1.78 ;
            RECT 20.975 5.36 25.105 5.56 ;
            RECT 12.335 4.94 24.625 5.14 ;
            RECT 14.255 2 26.545 2.2 ;
            RECT 9.455 2.42 26.065 2.62 ;
            RECT 8.975 3.26 27.985 3.46 ;
            RECT 2.735 6.2 27.505 6.4 ;
            RECT 5.135 5.78 29.425 5.98 ;
            RECT 0.815 4.52 28.945 4.72 ;
            RECT 1.295 4.94 2.065 5.14 ;
            RECT 10.895 6.62 22.225 6.82 ;
            RECT 8.015 3.68 19.825 3.88 ;
            RECT 7.535 5.36 13.105 5.56 ;
            RECT 4.655 1.16 15.025 1.36 ;
            RECT 4.175 6.62 6.385 6.82 ;
            RECT 2.255 5.36 3.505 5.56 ;
            RECT 2.255 4.1 30.865 4.3 ;
            RECT 0.335 0.74 26.065 0.94 ;
            RECT 25.775 1.58 30.385 1.78 ;
            RECT 0.335 7.04 26.545 7.24 ;
    END
END mcml_mux4_x1
END LIBRARY

