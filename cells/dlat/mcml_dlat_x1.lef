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
                RECT 11.42 3.215 11.62 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 11.9 3.215 12.1 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 12.86 3.215 13.06 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 13.34 3.215 13.54 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 14.3 3.215 14.5 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 15.26 3.215 15.46 4.345 ;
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
            RECT 9.315 5.875 9.745 6.085 ;
            RECT 0.915 6.445 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.705 ;
            RECT 1.935 6.445 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.705 ;
            RECT 2.955 6.445 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.705 ;
            RECT 3.975 6.445 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.705 ;
            RECT 4.995 6.445 5.155 7.12 ;
            RECT 5.505 5.875 5.665 6.705 ;
            RECT 6.015 6.445 6.175 7.12 ;
            RECT 6.525 5.875 6.685 6.705 ;
            RECT 7.035 6.445 7.195 7.12 ;
            RECT 7.545 5.875 7.705 6.705 ;
            RECT 8.055 6.445 8.215 7.12 ;
            RECT 8.565 5.875 8.725 6.705 ;
            RECT 9.075 6.445 9.235 7.12 ;
            RECT 1.425 5.875 4.645 6.085 ;
            RECT 5.505 5.875 8.725 6.085 ;
            RECT 0.915 6.91 9.235 7.12 ;
            RECT 9.935 5.875 10.365 6.085 ;
            RECT 10.035 6.415 10.195 7.12 ;
            RECT 10.545 5.875 10.705 6.675 ;
            RECT 11.055 6.415 11.215 7.12 ;
            RECT 11.565 5.875 11.725 6.675 ;
            RECT 12.075 6.415 12.235 7.12 ;
            RECT 12.585 5.875 12.745 6.675 ;
            RECT 13.095 6.415 13.255 7.12 ;
            RECT 10.545 5.875 12.745 6.085 ;
            RECT 10.035 6.91 13.255 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 1.425 5.05 2.065 5.26 ;
            RECT 13.775 5.875 14.205 6.085 ;
            RECT 13.875 6.415 14.035 7.12 ;
            RECT 14.385 5.875 14.545 6.675 ;
            RECT 14.895 6.415 15.055 7.12 ;
            RECT 15.405 5.875 15.565 6.675 ;
            RECT 15.915 6.415 16.075 7.12 ;
            RECT 16.425 5.875 16.585 6.675 ;
            RECT 16.935 6.415 17.095 7.12 ;
            RECT 14.385 5.875 16.585 6.085 ;
            RECT 13.875 6.91 17.095 7.12 ;
            RECT 2.255 5.05 2.685 5.26 ;
            RECT 2.865 4.38 3.025 5.26 ;
            RECT 2.865 5.05 3.505 5.26 ;
            RECT 11.855 1.475 12.285 1.685 ;
            RECT 20.835 1.475 21.265 1.685 ;
            RECT 12.195 0.44 12.355 1.115 ;
            RECT 12.705 0.855 12.865 1.685 ;
            RECT 13.215 0.44 13.375 1.115 ;
            RECT 13.725 0.855 13.885 1.685 ;
            RECT 14.235 0.44 14.395 1.115 ;
            RECT 14.745 0.855 14.905 1.685 ;
            RECT 15.255 0.44 15.415 1.115 ;
            RECT 15.765 0.855 15.925 1.685 ;
            RECT 16.275 0.44 16.435 1.115 ;
            RECT 16.785 0.855 16.945 1.685 ;
            RECT 17.295 0.44 17.455 1.115 ;
            RECT 17.805 0.855 17.965 1.685 ;
            RECT 18.315 0.44 18.475 1.115 ;
            RECT 18.825 0.855 18.985 1.685 ;
            RECT 19.335 0.44 19.495 1.115 ;
            RECT 19.845 0.855 20.005 1.685 ;
            RECT 20.355 0.44 20.515 1.115 ;
            RECT 12.705 1.475 15.925 1.685 ;
            RECT 16.785 1.475 20.005 1.685 ;
            RECT 12.195 0.44 20.515 0.65 ;
        LAYER Metal2 ;
            RECT 9.5 5.57 9.7 6.29 ;
            RECT 13.34 4.345 13.54 6.025 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 2.78 1.955 2.98 6.025 ;
            RECT 12.86 1.955 13.06 3.215 ;
            RECT 13.82 4.055 14.02 6.125 ;
            RECT 9.98 2.375 10.18 6.125 ;
            RECT 11.42 2.375 11.62 3.215 ;
            RECT 1.82 4.895 2.02 6.445 ;
            RECT 12.38 5.735 12.58 7.285 ;
            RECT 15.26 0.695 15.46 3.215 ;
            RECT 21.02 0.695 21.22 7.285 ;
            RECT 3.26 3.215 3.46 5.3 ;
            RECT 10.94 1.535 11.14 3.505 ;
            RECT 11.9 1.27 12.1 1.99 ;
            RECT 14.3 4.345 14.5 6.025 ;
            RECT 14.78 5.57 14.98 6.29 ;
            RECT 17.18 1.435 17.38 6.025 ;
            RECT 3.74 1.435 3.94 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 2.3 2.795 2.5 5.3 ;
            RECT 8.06 3.635 8.26 6.125 ;
            RECT 12.38 0.275 12.58 3.925 ;
            RECT 4.22 5.735 4.42 6.865 ;
            RECT 10.46 6.57 10.66 7.29 ;
            RECT 14.3 6.57 14.5 7.29 ;
        LAYER Metal3 ;
            RECT 9.455 5.78 13.585 5.98 ;
            RECT 2.735 2 13.105 2.2 ;
            RECT 0.815 5.78 3.025 5.98 ;
            RECT 11.855 4.1 14.065 4.3 ;
            RECT 9.935 2.42 11.665 2.62 ;
            RECT 15.215 0.74 21.265 0.94 ;
            RECT 1.775 6.2 12.625 6.4 ;
            RECT 12.335 7.04 21.265 7.24 ;
            RECT 10.895 1.58 12.145 1.78 ;
            RECT 3.215 3.26 14.545 3.46 ;
            RECT 14.255 5.78 17.425 5.98 ;
            RECT 8.015 3.68 12.625 3.88 ;
            RECT 4.175 6.62 14.545 6.82 ;
    END
END mcml_dlat_x1
END LIBRARY

