VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_mux2_x4
    CLASS CORE  ;
    FOREIGN mcml_mux2_x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 36 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 26.3 3.215 26.5 4.345 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 26.78 3.215 26.98 4.345 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 27.74 3.215 27.94 4.345 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 28.22 3.215 28.42 4.345 ;
        END
    END B_N
    PIN S_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 29.18 3.215 29.38 4.345 ;
        END
    END S_P
    PIN S_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 29.66 3.215 29.86 4.345 ;
        END
    END S_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 30.62 3.215 30.82 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 31.1 3.215 31.3 4.345 ;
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
                RECT 5.825 0 5.985 1.18 ;
                RECT 7.585 0 7.745 1.18 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 36 4 ;
                RECT 0.775 2.965 0.935 3.78 ;
                RECT 3.035 2.965 3.195 3.78 ;
                RECT 5.295 2.965 5.455 3.78 ;
                RECT 7.555 2.965 7.715 3.78 ;
                RECT 9.815 2.965 9.975 3.78 ;
                RECT 10.375 2.965 10.535 3.78 ;
                RECT 12.635 2.965 12.795 3.78 ;
                RECT 14.895 2.965 15.055 3.78 ;
                RECT 17.155 2.965 17.315 3.78 ;
                RECT 19.415 2.965 19.575 3.78 ;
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
            RECT 4.945 0.58 5.105 1.685 ;
            RECT 6.705 0.58 6.865 1.685 ;
            RECT 1.425 1.475 6.865 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 17.475 5.875 17.905 6.085 ;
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
            RECT 9.585 5.875 9.745 6.63 ;
            RECT 10.095 6.37 10.255 7.12 ;
            RECT 10.605 5.875 10.765 6.63 ;
            RECT 11.115 6.37 11.275 7.12 ;
            RECT 11.625 5.875 11.785 6.63 ;
            RECT 12.135 6.37 12.295 7.12 ;
            RECT 12.645 5.875 12.805 6.63 ;
            RECT 13.155 6.37 13.315 7.12 ;
            RECT 13.665 5.875 13.825 6.63 ;
            RECT 14.175 6.37 14.335 7.12 ;
            RECT 14.685 5.875 14.845 6.63 ;
            RECT 15.195 6.37 15.355 7.12 ;
            RECT 15.705 5.875 15.865 6.63 ;
            RECT 16.215 6.37 16.375 7.12 ;
            RECT 16.725 5.875 16.885 6.63 ;
            RECT 17.235 6.37 17.395 7.12 ;
            RECT 1.425 5.875 8.725 6.085 ;
            RECT 9.585 5.875 16.885 6.085 ;
            RECT 0.915 6.91 17.395 7.12 ;
            RECT 8.015 1.475 8.445 1.685 ;
            RECT 8.115 0.44 8.275 1.19 ;
            RECT 8.625 0.93 8.785 1.685 ;
            RECT 9.135 0.44 9.295 1.19 ;
            RECT 9.645 0.93 9.805 1.685 ;
            RECT 10.155 0.44 10.315 1.19 ;
            RECT 10.665 0.93 10.825 1.685 ;
            RECT 11.175 0.44 11.335 1.19 ;
            RECT 11.685 0.93 11.845 1.685 ;
            RECT 12.195 0.44 12.355 1.19 ;
            RECT 12.705 0.93 12.865 1.685 ;
            RECT 13.215 0.44 13.375 1.19 ;
            RECT 13.725 0.93 13.885 1.685 ;
            RECT 14.235 0.44 14.395 1.19 ;
            RECT 14.745 0.93 14.905 1.685 ;
            RECT 15.255 0.44 15.415 1.19 ;
            RECT 15.765 0.93 15.925 1.685 ;
            RECT 16.275 0.44 16.435 1.19 ;
            RECT 8.625 1.475 15.925 1.685 ;
            RECT 8.115 0.44 16.435 0.65 ;
            RECT 1.295 2.3 1.725 2.51 ;
            RECT 1.905 2.3 2.065 3.225 ;
            RECT 4.165 2.3 4.325 3.225 ;
            RECT 6.425 2.3 6.585 3.225 ;
            RECT 8.685 2.3 8.845 3.225 ;
            RECT 1.905 2.3 8.845 2.51 ;
            RECT 17.135 1.475 17.565 1.685 ;
            RECT 17.235 0.44 17.395 1.19 ;
            RECT 17.745 0.93 17.905 1.685 ;
            RECT 18.255 0.44 18.415 1.19 ;
            RECT 18.765 0.93 18.925 1.685 ;
            RECT 19.275 0.44 19.435 1.19 ;
            RECT 19.785 0.93 19.945 1.685 ;
            RECT 20.295 0.44 20.455 1.19 ;
            RECT 20.805 0.93 20.965 1.685 ;
            RECT 21.315 0.44 21.475 1.19 ;
            RECT 21.825 0.93 21.985 1.685 ;
            RECT 22.335 0.44 22.495 1.19 ;
            RECT 22.845 0.93 23.005 1.685 ;
            RECT 23.355 0.44 23.515 1.19 ;
            RECT 23.865 0.93 24.025 1.685 ;
            RECT 24.375 0.44 24.535 1.19 ;
            RECT 24.885 0.93 25.045 1.685 ;
            RECT 25.395 0.44 25.555 1.19 ;
            RECT 17.745 1.475 25.045 1.685 ;
            RECT 17.235 0.44 25.555 0.65 ;
            RECT 10.895 2.3 11.325 2.51 ;
            RECT 11.505 2.3 11.665 3.225 ;
            RECT 13.765 2.3 13.925 3.225 ;
            RECT 16.025 2.3 16.185 3.225 ;
            RECT 18.285 2.3 18.445 3.225 ;
            RECT 11.505 2.3 18.445 2.51 ;
            RECT 18.095 5.875 18.525 6.085 ;
            RECT 34.755 5.875 35.185 6.085 ;
            RECT 18.195 6.37 18.355 7.12 ;
            RECT 18.705 5.875 18.865 6.63 ;
            RECT 19.215 6.37 19.375 7.12 ;
            RECT 19.725 5.875 19.885 6.63 ;
            RECT 20.235 6.37 20.395 7.12 ;
            RECT 20.745 5.875 20.905 6.63 ;
            RECT 21.255 6.37 21.415 7.12 ;
            RECT 21.765 5.875 21.925 6.63 ;
            RECT 22.275 6.37 22.435 7.12 ;
            RECT 22.785 5.875 22.945 6.63 ;
            RECT 23.295 6.37 23.455 7.12 ;
            RECT 23.805 5.875 23.965 6.63 ;
            RECT 24.315 6.37 24.475 7.12 ;
            RECT 24.825 5.875 24.985 6.63 ;
            RECT 25.335 6.37 25.495 7.12 ;
            RECT 25.845 5.875 26.005 6.63 ;
            RECT 26.355 6.37 26.515 7.12 ;
            RECT 26.865 5.875 27.025 6.63 ;
            RECT 27.375 6.37 27.535 7.12 ;
            RECT 27.885 5.875 28.045 6.63 ;
            RECT 28.395 6.37 28.555 7.12 ;
            RECT 28.905 5.875 29.065 6.63 ;
            RECT 29.415 6.37 29.575 7.12 ;
            RECT 29.925 5.875 30.085 6.63 ;
            RECT 30.435 6.37 30.595 7.12 ;
            RECT 30.945 5.875 31.105 6.63 ;
            RECT 31.455 6.37 31.615 7.12 ;
            RECT 31.965 5.875 32.125 6.63 ;
            RECT 32.475 6.37 32.635 7.12 ;
            RECT 32.985 5.875 33.145 6.63 ;
            RECT 33.495 6.37 33.655 7.12 ;
            RECT 34.005 5.875 34.165 6.63 ;
            RECT 34.515 6.37 34.675 7.12 ;
            RECT 18.705 5.875 26.005 6.085 ;
            RECT 26.865 5.875 34.165 6.085 ;
            RECT 18.195 6.91 34.675 7.12 ;
        LAYER Metal2 ;
            RECT 26.78 4.345 26.98 6.025 ;
            RECT 34.94 5.57 35.14 6.29 ;
            RECT 18.14 3.215 18.34 6.125 ;
            RECT 17.18 1.435 17.38 2.245 ;
            RECT 28.22 1.955 28.42 3.215 ;
            RECT 8.06 1.435 8.26 4.765 ;
            RECT 27.74 4.345 27.94 4.765 ;
            RECT 17.66 5.315 17.86 6.125 ;
            RECT 29.66 4.345 29.86 5.605 ;
            RECT 0.86 5.315 1.06 6.125 ;
            RECT 11.42 2.375 11.62 5.605 ;
            RECT 27.26 2.375 27.46 3.505 ;
            RECT 1.82 1.435 2.02 7.285 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.26 1.54 3.085 ;
            RECT 10.94 2.26 11.14 3.085 ;
            RECT 16.22 5.735 16.42 7.285 ;
            RECT 18.62 6.715 18.82 7.44 ;
            RECT 7.58 0.695 7.78 6.125 ;
            RECT 8.54 0.27 8.74 0.99 ;
            RECT 17.66 0.27 17.86 0.99 ;
            RECT 8.54 2.1 8.74 2.825 ;
            RECT 10.46 1.435 10.66 4.345 ;
            RECT 25.34 4.055 25.54 6.125 ;
            RECT 18.14 1.535 18.34 2.665 ;
            RECT 24.38 1.27 24.58 1.99 ;
            RECT 32.06 1.535 32.26 6.125 ;
        LAYER Metal3 ;
            RECT 26.735 5.78 35.185 5.98 ;
            RECT 18.095 3.26 26.545 3.46 ;
            RECT 17.135 2 28.465 2.2 ;
            RECT 8.015 4.52 27.985 4.72 ;
            RECT 17.615 5.36 29.905 5.56 ;
            RECT 11.375 2.42 27.505 2.62 ;
            RECT 27.215 3.26 29.425 3.46 ;
            RECT 0.815 5.36 11.665 5.56 ;
            RECT 16.175 7.04 18.865 7.24 ;
            RECT 7.535 0.74 17.905 0.94 ;
            RECT 8.495 2.42 10.705 2.62 ;
            RECT 10.415 4.1 31.345 4.3 ;
            RECT 18.095 1.58 32.305 1.78 ;
            RECT 30.575 3.26 32.305 3.46 ;
    END
END mcml_mux2_x4
END LIBRARY

