VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_dlat_x1
    CLASS CORE  ;
    FOREIGN mcml_dlat_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 23.04 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 11.9 3.215 12.1 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 12.38 3.215 12.58 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 13.34 3.215 13.54 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 13.82 3.215 14.02 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 14.78 3.215 14.98 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 15.74 3.215 15.94 4.345 ;
        END
    END Q_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 23.04 0.22 ;
                RECT 0 7.34 23.04 7.78 ;
                RECT 0.09 1.865 22.95 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 22.74 0 22.95 2.075 ;
                RECT 0.09 5.485 22.95 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 22.74 5.59 22.95 7.665 ;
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
                RECT 0 3.56 23.04 4 ;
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
                RECT 0 0.32 23.04 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 23.04 3.04 ;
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
            RECT 0.915 6.445 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.705 ;
            RECT 1.935 6.445 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.705 ;
            RECT 2.955 6.445 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.705 ;
            RECT 3.975 6.445 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.705 ;
            RECT 4.995 6.445 5.155 7.12 ;
            RECT 1.425 5.875 4.645 6.085 ;
            RECT 0.915 6.91 5.155 7.12 ;
            RECT 5.615 5.875 6.045 6.085 ;
            RECT 5.715 6.445 5.875 7.12 ;
            RECT 6.225 5.875 6.385 6.705 ;
            RECT 6.735 6.445 6.895 7.12 ;
            RECT 7.245 5.875 7.405 6.705 ;
            RECT 7.755 6.445 7.915 7.12 ;
            RECT 8.265 5.875 8.425 6.705 ;
            RECT 8.775 6.445 8.935 7.12 ;
            RECT 9.285 5.875 9.445 6.705 ;
            RECT 9.795 6.445 9.955 7.12 ;
            RECT 6.225 5.875 9.445 6.085 ;
            RECT 5.715 6.91 9.955 7.12 ;
            RECT 10.415 5.875 10.845 6.085 ;
            RECT 10.515 6.415 10.675 7.12 ;
            RECT 11.025 5.875 11.185 6.675 ;
            RECT 11.535 6.415 11.695 7.12 ;
            RECT 12.045 5.875 12.205 6.675 ;
            RECT 12.555 6.415 12.715 7.12 ;
            RECT 13.065 5.875 13.225 6.675 ;
            RECT 13.575 6.415 13.735 7.12 ;
            RECT 11.025 5.875 13.225 6.085 ;
            RECT 10.515 6.91 13.735 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 14.255 5.875 14.685 6.085 ;
            RECT 14.355 6.415 14.515 7.12 ;
            RECT 14.865 5.875 15.025 6.675 ;
            RECT 15.375 6.415 15.535 7.12 ;
            RECT 15.885 5.875 16.045 6.675 ;
            RECT 16.395 6.415 16.555 7.12 ;
            RECT 16.905 5.875 17.065 6.675 ;
            RECT 17.415 6.415 17.575 7.12 ;
            RECT 14.865 5.875 17.065 6.085 ;
            RECT 14.355 6.91 17.575 7.12 ;
            RECT 2.255 5.05 2.685 5.26 ;
            RECT 2.865 4.38 3.025 5.26 ;
            RECT 2.865 5.05 3.505 5.26 ;
            RECT 11.855 1.475 12.285 1.685 ;
            RECT 12.195 0.44 12.355 1.115 ;
            RECT 12.705 0.855 12.865 1.685 ;
            RECT 13.215 0.44 13.375 1.115 ;
            RECT 13.725 0.855 13.885 1.685 ;
            RECT 14.235 0.44 14.395 1.115 ;
            RECT 14.745 0.855 14.905 1.685 ;
            RECT 15.255 0.44 15.415 1.115 ;
            RECT 15.765 0.855 15.925 1.685 ;
            RECT 16.275 0.44 16.435 1.115 ;
            RECT 12.705 1.475 15.925 1.685 ;
            RECT 12.195 0.44 16.435 0.65 ;
            RECT 16.655 1.475 17.085 1.685 ;
            RECT 16.995 0.44 17.155 1.115 ;
            RECT 17.505 0.855 17.665 1.685 ;
            RECT 18.015 0.44 18.175 1.115 ;
            RECT 18.525 0.855 18.685 1.685 ;
            RECT 19.035 0.44 19.195 1.115 ;
            RECT 19.545 0.855 19.705 1.685 ;
            RECT 20.055 0.44 20.215 1.115 ;
            RECT 20.565 0.855 20.725 1.685 ;
            RECT 21.075 0.44 21.235 1.115 ;
            RECT 17.505 1.475 20.725 1.685 ;
            RECT 16.995 0.44 21.235 0.65 ;
        LAYER Metal2 ;
            RECT 5.66 4.055 5.86 6.125 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 2.78 1.115 2.98 6.025 ;
            RECT 13.34 1.115 13.54 3.215 ;
            RECT 14.3 3.215 14.5 6.125 ;
            RECT 10.46 5.57 10.66 6.29 ;
            RECT 11.9 4.345 12.1 6.025 ;
            RECT 1.82 3.635 2.02 5.3 ;
            RECT 12.86 1.535 13.06 6.125 ;
            RECT 15.26 1.27 15.46 1.99 ;
            RECT 15.74 1.535 15.94 3.215 ;
            RECT 16.7 1.27 16.9 1.99 ;
            RECT 0.38 2.375 0.58 7.285 ;
            RECT 3.26 4.735 3.46 5.46 ;
            RECT 5.18 4.895 5.38 7.285 ;
            RECT 11.9 1.435 12.1 2.665 ;
            RECT 13.82 5.735 14.02 7.285 ;
            RECT 14.78 4.345 14.98 6.025 ;
            RECT 15.26 5.57 15.46 6.29 ;
            RECT 17.66 1.435 17.86 6.025 ;
            RECT 4.7 1.435 4.9 7.285 ;
            RECT 6.14 6.155 6.34 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 2.3 2.795 2.5 5.3 ;
            RECT 9.02 1.955 9.22 6.125 ;
            RECT 12.38 0.275 12.58 2.245 ;
            RECT 17.18 0.27 17.38 0.99 ;
            RECT 4.22 5.735 4.42 6.865 ;
            RECT 10.94 6.57 11.14 7.29 ;
            RECT 14.78 6.57 14.98 7.29 ;
        LAYER Metal3 ;
            RECT 5.615 4.1 14.065 4.3 ;
            RECT 2.735 1.16 13.585 1.36 ;
            RECT 0.815 5.78 3.025 5.98 ;
            RECT 12.335 3.26 14.545 3.46 ;
            RECT 10.415 5.78 12.145 5.98 ;
            RECT 12.815 1.58 16.945 1.78 ;
            RECT 1.775 3.68 13.105 3.88 ;
            RECT 0.335 2.42 12.145 2.62 ;
            RECT 3.215 4.94 5.425 5.14 ;
            RECT 13.775 5.78 17.905 5.98 ;
            RECT 0.335 7.04 14.065 7.24 ;
            RECT 4.655 6.2 6.385 6.4 ;
            RECT 12.335 0.74 17.425 0.94 ;
            RECT 8.975 2 12.625 2.2 ;
            RECT 4.175 6.62 15.025 6.82 ;
    END
END mcml_dlat_x1
END LIBRARY

