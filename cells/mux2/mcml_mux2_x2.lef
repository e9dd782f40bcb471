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
    SIZE 20.16 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 13.82 3.215 14.02 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 14.3 3.215 14.5 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 15.26 3.215 15.46 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 15.74 3.215 15.94 4.345 ;
        END
    END B_N
    PIN S_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 16.7 3.215 16.9 4.345 ;
        END
    END S_P
    PIN S_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 17.18 3.215 17.38 4.345 ;
        END
    END S_N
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
                RECT 0 -0.22 20.16 0.22 ;
                RECT 0 7.34 20.16 7.78 ;
                RECT 0.09 1.865 20.07 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 19.86 0 20.07 2.075 ;
                RECT 0.09 5.485 20.07 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 19.86 5.59 20.07 7.665 ;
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
                RECT 0 3.56 20.16 4 ;
                RECT 0.775 2.965 0.935 3.78 ;
                RECT 3.035 2.965 3.195 3.78 ;
                RECT 5.295 2.965 5.455 3.78 ;
                RECT 6.055 2.965 6.215 3.78 ;
                RECT 8.315 2.965 8.475 3.78 ;
                RECT 10.575 2.965 10.735 3.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 20.16 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 20.16 3.04 ;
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
            RECT 5.265 1.475 8.485 1.685 ;
            RECT 4.755 0.44 8.995 0.65 ;
            RECT 1.295 2.3 1.725 2.51 ;
            RECT 1.905 2.3 2.065 3.225 ;
            RECT 4.165 2.3 4.325 3.225 ;
            RECT 1.905 2.3 4.325 2.51 ;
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
            RECT 6.575 2.3 7.005 2.51 ;
            RECT 7.185 2.3 7.345 3.225 ;
            RECT 9.445 2.3 9.605 3.225 ;
            RECT 7.185 2.3 9.605 2.51 ;
            RECT 9.935 5.875 10.365 6.085 ;
            RECT 18.435 5.875 18.865 6.085 ;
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
            RECT 16.665 5.875 16.825 6.63 ;
            RECT 17.175 6.37 17.335 7.12 ;
            RECT 17.685 5.875 17.845 6.63 ;
            RECT 18.195 6.37 18.355 7.12 ;
            RECT 10.545 5.875 13.765 6.085 ;
            RECT 14.625 5.875 17.845 6.085 ;
            RECT 10.035 6.91 18.355 7.12 ;
        LAYER Metal2 ;
            RECT 14.3 4.345 14.5 5.605 ;
            RECT 18.62 5.315 18.82 6.125 ;
            RECT 9.98 3.215 10.18 6.125 ;
            RECT 9.5 1.435 9.7 2.245 ;
            RECT 15.74 1.955 15.94 3.215 ;
            RECT 4.7 1.435 4.9 4.765 ;
            RECT 15.26 4.345 15.46 4.765 ;
            RECT 9.5 5.73 9.7 6.45 ;
            RECT 17.66 3.215 17.86 6.445 ;
            RECT 0.86 4.895 1.06 6.125 ;
            RECT 16.7 4.345 16.9 5.185 ;
            RECT 1.82 1.435 2.02 7.285 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.26 1.54 3.085 ;
            RECT 6.62 2.26 6.82 3.085 ;
            RECT 8.06 5.735 8.26 7.285 ;
            RECT 10.46 6.715 10.66 7.44 ;
            RECT 4.22 0.695 4.42 6.125 ;
            RECT 5.18 0.27 5.38 0.99 ;
            RECT 9.98 0.27 10.18 0.99 ;
            RECT 3.74 2.1 3.94 2.825 ;
            RECT 6.14 1.435 6.34 4.345 ;
            RECT 13.34 4.055 13.54 6.125 ;
            RECT 9.02 1.535 9.22 2.665 ;
            RECT 12.86 1.27 13.06 1.99 ;
            RECT 17.18 5.57 17.38 6.29 ;
            RECT 18.14 1.535 18.34 3.215 ;
            RECT 19.58 1.535 19.78 6.025 ;
        LAYER Metal3 ;
            RECT 14.255 5.36 18.865 5.56 ;
            RECT 9.935 3.26 14.065 3.46 ;
            RECT 9.455 2 15.985 2.2 ;
            RECT 4.655 4.52 15.505 4.72 ;
            RECT 17.135 3.26 17.905 3.46 ;
            RECT 9.455 6.2 17.905 6.4 ;
            RECT 0.815 4.94 16.945 5.14 ;
            RECT 8.015 7.04 10.705 7.24 ;
            RECT 4.175 0.74 10.225 0.94 ;
            RECT 3.695 2.42 6.385 2.62 ;
            RECT 6.095 4.1 18.865 4.3 ;
            RECT 8.975 1.58 19.825 1.78 ;
            RECT 17.135 5.78 19.825 5.98 ;
    END
END mcml_mux2_x2
END LIBRARY

