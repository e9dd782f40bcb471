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
    SIZE 20.16 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 4.7 3.215 4.9 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.18 3.215 5.38 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.14 3.215 6.34 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.62 3.215 6.82 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.5 3.215 9.7 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 10.46 3.215 10.66 4.345 ;
        END
    END Q_N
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
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 20.16 4 ;
                RECT 0.775 2.96 0.935 3.78 ;
                RECT 3.035 2.96 3.195 3.78 ;
                RECT 3.655 2.96 3.815 3.78 ;
                RECT 5.915 2.96 6.075 3.78 ;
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
            RECT 2.835 0.44 2.995 1.19 ;
            RECT 3.345 0.93 3.505 1.685 ;
            RECT 3.855 0.44 4.015 1.19 ;
            RECT 4.365 0.93 4.525 1.685 ;
            RECT 4.875 0.44 5.035 1.19 ;
            RECT 5.385 0.93 5.545 1.685 ;
            RECT 5.895 0.44 6.055 1.19 ;
            RECT 6.405 0.93 6.565 1.685 ;
            RECT 6.915 0.44 7.075 1.19 ;
            RECT 3.345 1.475 6.565 1.685 ;
            RECT 2.835 0.44 7.075 0.65 ;
            RECT 1.295 2.3 1.725 2.51 ;
            RECT 1.905 2.3 2.065 3.22 ;
            RECT 1.905 2.3 2.545 2.51 ;
            RECT 7.535 1.475 7.965 1.685 ;
            RECT 7.635 0.44 7.795 1.19 ;
            RECT 8.145 0.93 8.305 1.685 ;
            RECT 8.655 0.44 8.815 1.19 ;
            RECT 9.165 0.93 9.325 1.685 ;
            RECT 9.675 0.44 9.835 1.19 ;
            RECT 10.185 0.93 10.345 1.685 ;
            RECT 10.695 0.44 10.855 1.19 ;
            RECT 11.205 0.93 11.365 1.685 ;
            RECT 11.715 0.44 11.875 1.19 ;
            RECT 8.145 1.475 11.365 1.685 ;
            RECT 7.635 0.44 11.875 0.65 ;
            RECT 4.175 2.3 4.605 2.51 ;
            RECT 4.785 2.3 4.945 3.22 ;
            RECT 4.785 2.3 5.425 2.51 ;
            RECT 5.615 5.875 6.045 6.085 ;
            RECT 18.435 5.875 18.865 6.085 ;
            RECT 5.955 6.37 6.115 7.12 ;
            RECT 6.465 5.875 6.625 6.63 ;
            RECT 6.975 6.37 7.135 7.12 ;
            RECT 7.485 5.875 7.645 6.63 ;
            RECT 7.995 6.37 8.155 7.12 ;
            RECT 8.505 5.875 8.665 6.63 ;
            RECT 9.015 6.37 9.175 7.12 ;
            RECT 9.525 5.875 9.685 6.63 ;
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
            RECT 6.465 5.875 11.725 6.085 ;
            RECT 12.585 5.875 17.845 6.085 ;
            RECT 5.955 6.91 18.355 7.12 ;
        LAYER Metal2 ;
            RECT 5.18 5.57 5.38 6.29 ;
            RECT 6.62 4.345 6.82 6.025 ;
            RECT 0.38 1.955 0.58 6.025 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 6.14 2.375 6.34 3.215 ;
            RECT 6.62 1.95 6.82 2.67 ;
            RECT 7.58 1.435 7.78 4.345 ;
            RECT 2.78 1.27 2.98 1.99 ;
            RECT 4.7 1.535 4.9 3.215 ;
            RECT 2.3 1.115 2.5 2.665 ;
            RECT 6.14 1.11 6.34 1.83 ;
            RECT 7.1 1.535 7.3 5.605 ;
            RECT 10.46 4.345 10.66 6.125 ;
            RECT 18.62 4.475 18.82 6.125 ;
            RECT 3.74 2.375 3.94 3.505 ;
            RECT 5.18 2.1 5.38 2.825 ;
            RECT 5.66 3.215 5.86 7.285 ;
            RECT 9.5 1.435 9.7 3.215 ;
            RECT 17.18 5.735 17.38 7.285 ;
            RECT 19.58 1.955 19.78 7.285 ;
            RECT 1.34 4.895 1.54 7.285 ;
            RECT 1.82 1.435 2.02 5.185 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.26 1.54 3.085 ;
            RECT 4.22 2.26 4.42 3.085 ;
            RECT 4.22 5.735 4.42 6.865 ;
            RECT 6.14 6.57 6.34 7.29 ;
            RECT 2.3 3.635 2.5 6.125 ;
            RECT 3.26 0.275 3.46 3.925 ;
            RECT 8.06 0.27 8.26 0.99 ;
        LAYER Metal3 ;
            RECT 5.135 5.78 6.865 5.98 ;
            RECT 0.335 2 6.865 2.2 ;
            RECT 6.095 2.42 6.865 2.62 ;
            RECT 0.335 5.78 1.105 5.98 ;
            RECT 5.135 4.1 7.825 4.3 ;
            RECT 2.735 1.58 4.945 1.78 ;
            RECT 2.255 1.16 6.385 1.36 ;
            RECT 6.095 1.58 7.345 1.78 ;
            RECT 10.415 4.52 18.865 4.72 ;
            RECT 7.055 5.36 10.705 5.56 ;
            RECT 9.455 2 19.825 2.2 ;
            RECT 3.695 2.42 5.425 2.62 ;
            RECT 3.695 3.26 5.905 3.46 ;
            RECT 5.615 7.04 19.825 7.24 ;
            RECT 1.295 4.94 2.065 5.14 ;
            RECT 4.175 6.62 6.385 6.82 ;
            RECT 3.215 0.74 8.305 0.94 ;
            RECT 2.255 3.68 3.505 3.88 ;
    END
END mcml_dlat_x1
END LIBRARY

