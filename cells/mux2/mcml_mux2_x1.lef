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
            RECT 0.915 6.41 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.67 ;
            RECT 1.935 6.41 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.67 ;
            RECT 2.955 6.41 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.67 ;
            RECT 3.975 6.41 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.67 ;
            RECT 4.995 6.41 5.155 7.12 ;
            RECT 1.425 5.875 4.645 6.085 ;
            RECT 0.915 6.91 5.155 7.12 ;
            RECT 5.615 5.875 6.045 6.085 ;
            RECT 5.715 6.41 5.875 7.12 ;
            RECT 6.225 5.875 6.385 6.67 ;
            RECT 6.735 6.41 6.895 7.12 ;
            RECT 7.245 5.875 7.405 6.67 ;
            RECT 7.755 6.41 7.915 7.12 ;
            RECT 8.265 5.875 8.425 6.67 ;
            RECT 8.775 6.41 8.935 7.12 ;
            RECT 9.285 5.875 9.445 6.67 ;
            RECT 9.795 6.41 9.955 7.12 ;
            RECT 6.225 5.875 9.445 6.085 ;
            RECT 5.715 6.91 9.955 7.12 ;
            RECT 10.415 5.875 10.845 6.085 ;
            RECT 10.515 6.43 10.675 7.12 ;
            RECT 11.025 5.875 11.185 6.69 ;
            RECT 11.535 6.43 11.695 7.12 ;
            RECT 12.045 5.875 12.205 6.69 ;
            RECT 12.555 6.43 12.715 7.12 ;
            RECT 13.065 5.875 13.225 6.69 ;
            RECT 13.575 6.43 13.735 7.12 ;
            RECT 11.025 5.875 13.225 6.085 ;
            RECT 10.515 6.91 13.735 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 14.255 5.875 14.685 6.085 ;
            RECT 14.355 6.43 14.515 7.12 ;
            RECT 14.865 5.875 15.025 6.69 ;
            RECT 15.375 6.43 15.535 7.12 ;
            RECT 15.885 5.875 16.045 6.69 ;
            RECT 16.395 6.43 16.555 7.12 ;
            RECT 16.905 5.875 17.065 6.69 ;
            RECT 17.415 6.43 17.575 7.12 ;
            RECT 14.865 5.875 17.065 6.085 ;
            RECT 14.355 6.91 17.575 7.12 ;
            RECT 2.255 5.05 2.685 5.26 ;
            RECT 2.865 4.38 3.025 5.26 ;
            RECT 2.865 5.05 3.505 5.26 ;
            RECT 12.335 1.475 12.765 1.685 ;
            RECT 12.435 0.44 12.595 1.13 ;
            RECT 12.945 0.87 13.105 1.685 ;
            RECT 13.455 0.44 13.615 1.13 ;
            RECT 13.965 0.87 14.125 1.685 ;
            RECT 14.475 0.44 14.635 1.13 ;
            RECT 14.985 0.87 15.145 1.685 ;
            RECT 15.495 0.44 15.655 1.13 ;
            RECT 12.945 1.475 15.145 1.685 ;
            RECT 12.435 0.44 15.655 0.65 ;
            RECT 16.175 1.475 16.605 1.685 ;
            RECT 16.275 0.44 16.435 1.13 ;
            RECT 16.785 0.87 16.945 1.685 ;
            RECT 17.295 0.44 17.455 1.13 ;
            RECT 17.805 0.87 17.965 1.685 ;
            RECT 18.315 0.44 18.475 1.13 ;
            RECT 18.825 0.87 18.985 1.685 ;
            RECT 19.335 0.44 19.495 1.13 ;
            RECT 16.785 1.475 18.985 1.685 ;
            RECT 16.275 0.44 19.495 0.65 ;
        LAYER Metal2 ;
            RECT 16.22 1.435 16.42 4.345 ;
            RECT 12.38 1.435 12.58 3.505 ;
            RECT 14.3 5.315 14.5 6.125 ;
            RECT 15.74 4.345 15.94 5.605 ;
            RECT 10.46 2.375 10.66 6.125 ;
            RECT 15.26 2.375 15.46 3.215 ;
            RECT 5.66 5.57 5.86 6.29 ;
            RECT 7.1 5.73 7.3 6.45 ;
            RECT 17.18 4.345 17.38 6.445 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 2.78 1.535 2.98 6.025 ;
            RECT 16.7 1.535 16.9 3.215 ;
            RECT 4.7 1.435 4.9 7.285 ;
            RECT 6.14 6.155 6.34 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 2.3 2.795 2.5 5.3 ;
            RECT 9.02 1.955 9.22 6.125 ;
            RECT 12.86 0.275 13.06 2.245 ;
            RECT 16.7 0.27 16.9 0.99 ;
            RECT 4.22 5.735 4.42 6.865 ;
            RECT 10.94 6.57 11.14 7.29 ;
            RECT 14.78 6.57 14.98 7.29 ;
            RECT 1.82 3.635 2.02 5.3 ;
            RECT 12.86 3.635 13.06 6.125 ;
            RECT 14.78 1.435 14.98 4.765 ;
            RECT 3.26 4.735 3.46 5.46 ;
            RECT 5.18 4.895 5.38 7.285 ;
            RECT 13.82 5.735 14.02 7.285 ;
            RECT 16.7 5.57 16.9 6.29 ;
            RECT 18.14 4.345 18.34 6.025 ;
            RECT 18.62 1.27 18.82 1.99 ;
            RECT 19.58 1.535 19.78 6.025 ;
        LAYER Metal3 ;
            RECT 14.255 4.1 16.465 4.3 ;
            RECT 12.335 3.26 14.065 3.46 ;
            RECT 14.255 5.36 15.985 5.56 ;
            RECT 10.415 2.42 15.505 2.62 ;
            RECT 5.615 5.78 7.345 5.98 ;
            RECT 7.055 6.2 17.425 6.4 ;
            RECT 2.735 1.58 16.945 1.78 ;
            RECT 0.815 5.78 3.025 5.98 ;
            RECT 4.655 6.2 6.385 6.4 ;
            RECT 12.815 0.74 16.945 0.94 ;
            RECT 8.975 2 13.105 2.2 ;
            RECT 4.175 6.62 15.025 6.82 ;
            RECT 14.735 3.26 18.865 3.46 ;
            RECT 1.775 3.68 13.105 3.88 ;
            RECT 12.815 4.52 15.025 4.72 ;
            RECT 18.575 1.58 19.825 1.78 ;
            RECT 3.215 4.94 5.425 5.14 ;
            RECT 13.775 5.78 19.825 5.98 ;
            RECT 5.135 7.04 14.065 7.24 ;
    END
END mcml_mux2_x1
END LIBRARY

