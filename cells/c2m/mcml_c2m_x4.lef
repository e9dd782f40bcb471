VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_c2m_x4
    CLASS CORE  ;
    FOREIGN mcml_c2m_x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 46.08 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 11.42 3.215 11.62 4.345 ;
        END
    END A
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 33.98 3.215 34.18 4.345 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 34.46 3.215 34.66 4.345 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 46.08 0.22 ;
                RECT 0 7.34 46.08 7.78 ;
                RECT 0.09 1.865 45.99 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 45.78 0 45.99 2.075 ;
                RECT 0.09 5.485 45.99 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 45.78 5.59 45.99 7.665 ;
                RECT 0.525 0 0.685 0.86 ;
                RECT 3.285 0 3.445 0.86 ;
                RECT 6.045 0 6.205 0.86 ;
                RECT 8.805 0 8.965 0.86 ;
                RECT 11.565 0 11.725 0.86 ;
                RECT 14.325 0 14.485 0.86 ;
                RECT 17.085 0 17.245 0.86 ;
                RECT 19.845 0 20.005 0.86 ;
                RECT 22.605 0 22.765 0.86 ;
                RECT 25.365 0 25.525 0.86 ;
                RECT 28.125 0 28.285 0.86 ;
                RECT 30.885 0 31.045 0.86 ;
                RECT 33.645 0 33.805 0.86 ;
                RECT 36.405 0 36.565 0.86 ;
                RECT 39.165 0 39.325 0.86 ;
                RECT 41.925 0 42.085 0.86 ;
                RECT 44.685 0 44.845 0.86 ;
                RECT 0.915 6.7 1.075 7.56 ;
                RECT 1.935 6.7 2.095 7.56 ;
                RECT 2.955 6.7 3.115 7.56 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 46.08 4 ;
                RECT 0.915 2.92 1.075 3.78 ;
                RECT 1.935 2.92 2.095 3.78 ;
                RECT 2.955 2.92 3.115 3.78 ;
                RECT 3.975 2.92 4.135 3.78 ;
                RECT 4.995 2.92 5.155 3.78 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 1.985 3.78 2.145 4.64 ;
                RECT 3.105 3.78 3.265 4.64 ;
                RECT 3.745 3.78 3.905 4.64 ;
                RECT 4.865 3.78 5.025 4.64 ;
                RECT 5.985 3.78 6.145 4.64 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 46.08 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 46.08 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 1.295 1.475 1.725 1.685 ;
            RECT 1.905 0.6 2.065 1.685 ;
            RECT 4.665 0.6 4.825 1.685 ;
            RECT 7.425 0.6 7.585 1.685 ;
            RECT 10.185 0.6 10.345 1.685 ;
            RECT 12.945 0.6 13.105 1.685 ;
            RECT 15.705 0.6 15.865 1.685 ;
            RECT 18.465 0.6 18.625 1.685 ;
            RECT 21.225 0.6 21.385 1.685 ;
            RECT 23.985 0.6 24.145 1.685 ;
            RECT 26.745 0.6 26.905 1.685 ;
            RECT 29.505 0.6 29.665 1.685 ;
            RECT 32.265 0.6 32.425 1.685 ;
            RECT 35.025 0.6 35.185 1.685 ;
            RECT 37.785 0.6 37.945 1.685 ;
            RECT 40.545 0.6 40.705 1.685 ;
            RECT 43.305 0.6 43.465 1.685 ;
            RECT 1.905 1.475 43.465 1.685 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 1.425 5.875 1.585 6.96 ;
            RECT 2.445 5.875 2.605 6.96 ;
            RECT 1.425 5.875 2.605 6.085 ;
            RECT 0.815 2.3 1.245 2.51 ;
            RECT 1.425 2.3 1.585 3.18 ;
            RECT 2.445 2.3 2.605 3.18 ;
            RECT 3.465 2.3 3.625 3.18 ;
            RECT 4.485 2.3 4.645 3.18 ;
            RECT 1.425 2.3 4.645 2.51 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 2.545 4.38 2.705 5.26 ;
            RECT 1.425 5.05 2.705 5.26 ;
            RECT 3.695 5.875 4.125 6.085 ;
            RECT 3.795 6.445 3.955 7.12 ;
            RECT 4.305 5.875 4.465 6.705 ;
            RECT 4.815 6.445 4.975 7.12 ;
            RECT 5.325 5.875 5.485 6.705 ;
            RECT 5.835 6.445 5.995 7.12 ;
            RECT 6.345 5.875 6.505 6.705 ;
            RECT 6.855 6.445 7.015 7.12 ;
            RECT 7.365 5.875 7.525 6.705 ;
            RECT 7.875 6.445 8.035 7.12 ;
            RECT 8.385 5.875 8.545 6.705 ;
            RECT 8.895 6.445 9.055 7.12 ;
            RECT 9.405 5.875 9.565 6.705 ;
            RECT 9.915 6.445 10.075 7.12 ;
            RECT 10.425 5.875 10.585 6.705 ;
            RECT 10.935 6.445 11.095 7.12 ;
            RECT 11.445 5.875 11.605 6.705 ;
            RECT 11.955 6.445 12.115 7.12 ;
            RECT 4.305 5.875 11.605 6.085 ;
            RECT 3.795 6.91 12.115 7.12 ;
            RECT 3.695 5.05 4.125 5.26 ;
            RECT 4.305 4.38 4.465 5.26 ;
            RECT 5.425 4.38 5.585 5.26 ;
            RECT 4.305 5.05 5.585 5.26 ;
            RECT 12.815 5.875 13.245 6.085 ;
            RECT 12.915 6.445 13.075 7.12 ;
            RECT 13.425 5.875 13.585 6.705 ;
            RECT 13.935 6.445 14.095 7.12 ;
            RECT 14.445 5.875 14.605 6.705 ;
            RECT 14.955 6.445 15.115 7.12 ;
            RECT 15.465 5.875 15.625 6.705 ;
            RECT 15.975 6.445 16.135 7.12 ;
            RECT 16.485 5.875 16.645 6.705 ;
            RECT 16.995 6.445 17.155 7.12 ;
            RECT 17.505 5.875 17.665 6.705 ;
            RECT 18.015 6.445 18.175 7.12 ;
            RECT 18.525 5.875 18.685 6.705 ;
            RECT 19.035 6.445 19.195 7.12 ;
            RECT 19.545 5.875 19.705 6.705 ;
            RECT 20.055 6.445 20.215 7.12 ;
            RECT 20.565 5.875 20.725 6.705 ;
            RECT 21.075 6.445 21.235 7.12 ;
            RECT 13.425 5.875 20.725 6.085 ;
            RECT 12.915 6.91 21.235 7.12 ;
        LAYER Metal2 ;
            RECT 0.38 2.375 0.58 6.025 ;
            RECT 0.86 2.1 1.06 2.825 ;
            RECT 0.86 5.73 1.06 6.45 ;
            RECT 3.74 5.73 3.94 6.45 ;
            RECT 11.42 2.375 11.62 3.215 ;
            RECT 2.3 5.57 2.5 6.29 ;
            RECT 2.78 2.26 2.98 6.025 ;
            RECT 12.86 5.57 13.06 6.29 ;
            RECT 11.42 6.57 11.62 7.29 ;
            RECT 13.34 1.435 13.54 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 4.735 1.06 5.46 ;
            RECT 3.74 2.795 3.94 5.3 ;
            RECT 2.3 3.635 2.5 5.3 ;
            RECT 6.14 3.635 6.34 5.605 ;
            RECT 10.94 5.315 11.14 6.125 ;
            RECT 12.38 4.055 12.58 5.605 ;
            RECT 5.18 4.895 5.38 7.285 ;
            RECT 20.06 5.735 20.26 7.285 ;
            RECT 35.42 3.215 35.62 6.025 ;
        LAYER Metal3 ;
            RECT 0.335 2.42 11.665 2.62 ;
            RECT 0.335 5.78 1.105 5.98 ;
            RECT 0.815 6.2 3.985 6.4 ;
            RECT 2.255 5.78 13.105 5.98 ;
            RECT 11.375 6.62 13.585 6.82 ;
            RECT 0.815 4.94 3.985 5.14 ;
            RECT 2.255 3.68 6.385 3.88 ;
            RECT 12.335 4.1 34.705 4.3 ;
            RECT 6.095 5.36 12.625 5.56 ;
            RECT 33.935 3.26 35.665 3.46 ;
            RECT 20.015 5.78 35.665 5.98 ;
            RECT 5.135 7.04 20.305 7.24 ;
    END
END mcml_c2m_x4
END LIBRARY

