VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_mux2_x1
    CLASS CORE  ;
    FOREIGN mcml_mux2_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 20.16 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 14.3 3.215 14.5 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 14.78 3.215 14.98 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 15.74 3.215 15.94 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 16.22 3.215 16.42 4.345 ;
        END
    END B_N
    PIN S_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 17.18 3.215 17.38 4.345 ;
        END
    END S_P
    PIN S_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 17.66 3.215 17.86 4.345 ;
        END
    END S_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 18.62 3.215 18.82 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 19.1 3.215 19.3 4.345 ;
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
                RECT 0 3.56 20.16 4 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 2.305 3.78 2.465 4.64 ;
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
            RECT 1.295 1.475 1.725 1.685 ;
            RECT 1.905 0.6 2.065 1.685 ;
            RECT 4.665 0.6 4.825 1.685 ;
            RECT 7.425 0.6 7.585 1.685 ;
            RECT 10.185 0.6 10.345 1.685 ;
            RECT 1.905 1.475 10.345 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 9.315 5.875 9.745 6.085 ;
            RECT 0.915 6.41 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.67 ;
            RECT 1.935 6.41 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.67 ;
            RECT 2.955 6.41 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.67 ;
            RECT 3.975 6.41 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.67 ;
            RECT 4.995 6.41 5.155 7.12 ;
            RECT 5.505 5.875 5.665 6.67 ;
            RECT 6.015 6.41 6.175 7.12 ;
            RECT 6.525 5.875 6.685 6.67 ;
            RECT 7.035 6.41 7.195 7.12 ;
            RECT 7.545 5.875 7.705 6.67 ;
            RECT 8.055 6.41 8.215 7.12 ;
            RECT 8.565 5.875 8.725 6.67 ;
            RECT 9.075 6.41 9.235 7.12 ;
            RECT 1.425 5.875 4.645 6.085 ;
            RECT 5.505 5.875 8.725 6.085 ;
            RECT 0.915 6.91 9.235 7.12 ;
            RECT 9.935 5.875 10.365 6.085 ;
            RECT 10.035 6.43 10.195 7.12 ;
            RECT 10.545 5.875 10.705 6.69 ;
            RECT 11.055 6.43 11.215 7.12 ;
            RECT 11.565 5.875 11.725 6.69 ;
            RECT 12.075 6.43 12.235 7.12 ;
            RECT 12.585 5.875 12.745 6.69 ;
            RECT 13.095 6.43 13.255 7.12 ;
            RECT 10.545 5.875 12.745 6.085 ;
            RECT 10.035 6.91 13.255 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 13.775 5.875 14.205 6.085 ;
            RECT 13.875 6.43 14.035 7.12 ;
            RECT 14.385 5.875 14.545 6.69 ;
            RECT 14.895 6.43 15.055 7.12 ;
            RECT 15.405 5.875 15.565 6.69 ;
            RECT 15.915 6.43 16.075 7.12 ;
            RECT 16.425 5.875 16.585 6.69 ;
            RECT 16.935 6.43 17.095 7.12 ;
            RECT 14.385 5.875 16.585 6.085 ;
            RECT 13.875 6.91 17.095 7.12 ;
            RECT 2.255 5.05 2.685 5.26 ;
            RECT 2.865 4.38 3.025 5.26 ;
            RECT 2.865 5.05 3.505 5.26 ;
            RECT 12.335 1.475 12.765 1.685 ;
            RECT 18.435 1.475 18.865 1.685 ;
            RECT 12.435 0.44 12.595 1.13 ;
            RECT 12.945 0.87 13.105 1.685 ;
            RECT 13.455 0.44 13.615 1.13 ;
            RECT 13.965 0.87 14.125 1.685 ;
            RECT 14.475 0.44 14.635 1.13 ;
            RECT 14.985 0.87 15.145 1.685 ;
            RECT 15.495 0.44 15.655 1.13 ;
            RECT 16.005 0.87 16.165 1.685 ;
            RECT 16.515 0.44 16.675 1.13 ;
            RECT 17.025 0.87 17.185 1.685 ;
            RECT 17.535 0.44 17.695 1.13 ;
            RECT 18.045 0.87 18.205 1.685 ;
            RECT 18.555 0.44 18.715 1.13 ;
            RECT 12.945 1.475 15.145 1.685 ;
            RECT 16.005 1.475 18.205 1.685 ;
            RECT 12.435 0.44 18.715 0.65 ;
        LAYER Metal2 ;
            RECT 14.78 1.535 14.98 3.215 ;
            RECT 18.62 1.27 18.82 1.99 ;
            RECT 12.38 1.27 12.58 1.99 ;
            RECT 12.86 1.535 13.06 4.345 ;
            RECT 13.82 5.315 14.02 6.125 ;
            RECT 16.7 4.055 16.9 5.605 ;
            RECT 9.98 1.955 10.18 6.125 ;
            RECT 15.74 1.955 15.94 3.215 ;
            RECT 9.5 5.73 9.7 6.45 ;
            RECT 17.66 4.345 17.86 6.445 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 1.34 2.375 1.54 6.025 ;
            RECT 17.18 2.375 17.38 3.215 ;
            RECT 2.78 1.435 2.98 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 2.3 2.795 2.5 5.3 ;
            RECT 8.06 3.635 8.26 6.125 ;
            RECT 13.34 0.275 13.54 3.925 ;
            RECT 4.22 5.735 4.42 6.865 ;
            RECT 10.46 6.57 10.66 7.29 ;
            RECT 14.3 6.57 14.5 7.29 ;
            RECT 1.82 3.215 2.02 5.3 ;
            RECT 12.38 3.215 12.58 6.125 ;
            RECT 13.82 1.435 14.02 3.505 ;
            RECT 0.38 0.695 0.58 6.445 ;
            RECT 3.26 4.895 3.46 6.445 ;
            RECT 9.02 4.895 9.22 7.285 ;
            RECT 13.34 5.735 13.54 7.285 ;
            RECT 16.22 0.695 16.42 1.825 ;
            RECT 16.22 5.57 16.42 6.29 ;
            RECT 18.62 4.345 18.82 6.025 ;
        LAYER Metal3 ;
            RECT 14.735 1.58 18.865 1.78 ;
            RECT 12.335 1.58 13.105 1.78 ;
            RECT 12.815 4.1 14.545 4.3 ;
            RECT 16.175 4.1 16.945 4.3 ;
            RECT 13.775 5.36 16.945 5.56 ;
            RECT 9.935 2 15.985 2.2 ;
            RECT 9.455 6.2 17.905 6.4 ;
            RECT 1.295 2.42 17.425 2.62 ;
            RECT 0.815 5.78 1.585 5.98 ;
            RECT 8.015 3.68 13.585 3.88 ;
            RECT 4.175 6.62 14.545 6.82 ;
            RECT 1.775 3.26 19.345 3.46 ;
            RECT 0.335 0.74 16.465 0.94 ;
            RECT 3.215 4.94 9.265 5.14 ;
            RECT 13.295 5.78 18.865 5.98 ;
            RECT 0.335 6.2 3.505 6.4 ;
            RECT 8.975 7.04 13.585 7.24 ;
    END
END mcml_mux2_x1
END LIBRARY

