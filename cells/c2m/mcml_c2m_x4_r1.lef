VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_c2m_x4_r1
    CLASS CORE  ;
    FOREIGN mcml_c2m_x4_r1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 30.24 BY 3.78 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml_r1 ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.62 2.795 6.82 3.505 ;
        END
    END A
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 23.42 2.795 23.62 3.505 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 24.38 2.795 24.58 3.505 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 30.24 0.22 ;
                RECT 0.09 1.87 30.15 2.03 ;
                RECT 0.09 0 0.25 2.03 ;
                RECT 29.99 0 30.15 2.03 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
                RECT 4.065 0 4.225 1.18 ;
                RECT 5.825 0 5.985 1.18 ;
                RECT 7.585 0 7.745 1.18 ;
                RECT 8.115 0 8.275 0.86 ;
                RECT 9.135 0 9.295 0.86 ;
                RECT 10.155 0 10.315 0.86 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 30.24 4 ;
                RECT 0.915 2.92 1.075 3.78 ;
                RECT 1.935 2.92 2.095 3.78 ;
                RECT 2.955 2.92 3.115 3.78 ;
                RECT 3.975 2.92 4.135 3.78 ;
                RECT 4.995 2.92 5.155 3.78 ;
                RECT 5.575 2.955 5.735 3.78 ;
                RECT 7.835 2.955 7.995 3.78 ;
                RECT 10.095 2.955 10.255 3.78 ;
                RECT 12.355 2.955 12.515 3.78 ;
                RECT 14.615 2.955 14.775 3.78 ;
                RECT 15.175 2.955 15.335 3.78 ;
                RECT 17.435 2.955 17.595 3.78 ;
                RECT 19.695 2.955 19.855 3.78 ;
                RECT 21.955 2.955 22.115 3.78 ;
                RECT 24.215 2.955 24.375 3.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 30.24 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 30.24 3.04 ;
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
            RECT 8.015 1.475 8.445 1.685 ;
            RECT 8.625 0.6 8.785 1.685 ;
            RECT 9.645 0.6 9.805 1.685 ;
            RECT 8.625 1.475 9.805 1.685 ;
            RECT 0.815 2.28 1.245 2.49 ;
            RECT 1.425 2.28 1.585 3.18 ;
            RECT 2.445 2.28 2.605 3.18 ;
            RECT 3.465 2.28 3.625 3.18 ;
            RECT 4.485 2.28 4.645 3.18 ;
            RECT 1.425 2.28 4.645 2.49 ;
            RECT 6.095 2.28 6.525 2.49 ;
            RECT 6.705 2.28 6.865 3.215 ;
            RECT 8.965 2.28 9.125 3.215 ;
            RECT 11.225 2.28 11.385 3.215 ;
            RECT 13.485 2.28 13.645 3.215 ;
            RECT 6.705 2.28 13.645 2.49 ;
            RECT 10.895 1.475 11.325 1.685 ;
            RECT 10.995 0.44 11.155 1.19 ;
            RECT 11.505 0.93 11.665 1.685 ;
            RECT 12.015 0.44 12.175 1.19 ;
            RECT 12.525 0.93 12.685 1.685 ;
            RECT 13.035 0.44 13.195 1.19 ;
            RECT 13.545 0.93 13.705 1.685 ;
            RECT 14.055 0.44 14.215 1.19 ;
            RECT 14.565 0.93 14.725 1.685 ;
            RECT 15.075 0.44 15.235 1.19 ;
            RECT 15.585 0.93 15.745 1.685 ;
            RECT 16.095 0.44 16.255 1.19 ;
            RECT 16.605 0.93 16.765 1.685 ;
            RECT 17.115 0.44 17.275 1.19 ;
            RECT 17.625 0.93 17.785 1.685 ;
            RECT 18.135 0.44 18.295 1.19 ;
            RECT 18.645 0.93 18.805 1.685 ;
            RECT 19.155 0.44 19.315 1.19 ;
            RECT 11.505 1.475 18.805 1.685 ;
            RECT 10.995 0.44 19.315 0.65 ;
            RECT 15.695 2.28 16.125 2.49 ;
            RECT 16.305 2.28 16.465 3.215 ;
            RECT 18.565 2.28 18.725 3.215 ;
            RECT 20.825 2.28 20.985 3.215 ;
            RECT 23.085 2.28 23.245 3.215 ;
            RECT 16.305 2.28 23.245 2.49 ;
            RECT 20.015 1.475 20.445 1.685 ;
            RECT 20.115 0.44 20.275 1.19 ;
            RECT 20.625 0.93 20.785 1.685 ;
            RECT 21.135 0.44 21.295 1.19 ;
            RECT 21.645 0.93 21.805 1.685 ;
            RECT 22.155 0.44 22.315 1.19 ;
            RECT 22.665 0.93 22.825 1.685 ;
            RECT 23.175 0.44 23.335 1.19 ;
            RECT 23.685 0.93 23.845 1.685 ;
            RECT 24.195 0.44 24.355 1.19 ;
            RECT 24.705 0.93 24.865 1.685 ;
            RECT 25.215 0.44 25.375 1.19 ;
            RECT 25.725 0.93 25.885 1.685 ;
            RECT 26.235 0.44 26.395 1.19 ;
            RECT 26.745 0.93 26.905 1.685 ;
            RECT 27.255 0.44 27.415 1.19 ;
            RECT 27.765 0.93 27.925 1.685 ;
            RECT 28.275 0.44 28.435 1.19 ;
            RECT 20.625 1.475 27.925 1.685 ;
            RECT 20.115 0.44 28.435 0.65 ;
        LAYER Metal2 ;
            RECT 0.86 2.09 1.06 2.815 ;
            RECT 5.66 1.115 5.86 2.665 ;
            RECT 6.62 2.375 6.82 2.795 ;
            RECT 8.06 1.11 8.26 1.83 ;
            RECT 10.94 1.11 11.14 1.83 ;
            RECT 4.22 1.95 4.42 2.67 ;
            RECT 9.5 1.435 9.7 2.245 ;
            RECT 20.06 1.27 20.26 1.99 ;
            RECT 6.62 0.695 6.82 1.825 ;
            RECT 11.42 0.27 11.62 0.99 ;
            RECT 12.38 0.69 12.58 1.41 ;
            RECT 20.54 0.275 20.74 1.405 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 6.14 2.24 6.34 3.085 ;
            RECT 15.74 2.24 15.94 3.085 ;
            RECT 13.34 0.695 13.54 2.665 ;
            RECT 18.14 0.695 18.34 1.825 ;
            RECT 24.38 0.695 24.58 2.795 ;
            RECT 22.94 2.09 23.14 2.815 ;
            RECT 23.42 1.435 23.62 2.795 ;
        LAYER Metal3 ;
            RECT 5.615 1.16 11.185 1.36 ;
            RECT 0.815 2.42 6.865 2.62 ;
            RECT 9.455 1.58 20.305 1.78 ;
            RECT 4.175 2 9.745 2.2 ;
            RECT 6.575 0.74 12.625 0.94 ;
            RECT 12.335 1.16 20.785 1.36 ;
            RECT 13.295 0.74 24.625 0.94 ;
            RECT 22.895 2.42 23.665 2.62 ;
    END
END mcml_c2m_x4_r1
END LIBRARY

