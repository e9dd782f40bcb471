VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_m2c_x2_r1
    CLASS CORE  ;
    FOREIGN mcml_m2c_x2_r1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 18.72 BY 3.78 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml_r1 ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.62 2.795 6.82 3.505 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 7.1 2.795 7.3 3.505 ;
        END
    END A_N
    PIN Z
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 14.78 2.795 14.98 3.505 ;
        END
    END Z
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 18.72 0.22 ;
                RECT 0.09 1.87 18.63 2.03 ;
                RECT 0.09 0 0.25 2.03 ;
                RECT 18.47 0 18.63 2.03 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
                RECT 4.065 0 4.225 1.18 ;
                RECT 10.515 0 10.675 0.91 ;
                RECT 11.535 0 11.695 0.91 ;
                RECT 12.435 0 12.595 1.105 ;
                RECT 13.455 0 13.615 1.105 ;
                RECT 14.355 0 14.515 0.76 ;
                RECT 15.375 0 15.535 0.76 ;
                RECT 16.275 0 16.435 1.15 ;
                RECT 17.295 0 17.455 1.15 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 18.72 4 ;
                RECT 0.915 2.92 1.075 3.78 ;
                RECT 1.935 2.92 2.095 3.78 ;
                RECT 2.835 2.92 2.995 3.78 ;
                RECT 3.855 2.92 4.015 3.78 ;
                RECT 4.755 2.92 4.915 3.78 ;
                RECT 5.775 2.92 5.935 3.78 ;
                RECT 6.795 2.92 6.955 3.78 ;
                RECT 7.635 2.92 7.795 3.78 ;
                RECT 8.655 2.92 8.815 3.78 ;
                RECT 9.675 2.92 9.835 3.78 ;
                RECT 10.515 2.87 10.675 3.78 ;
                RECT 11.535 2.87 11.695 3.78 ;
                RECT 12.435 2.89 12.595 3.78 ;
                RECT 13.455 2.89 13.615 3.78 ;
                RECT 14.475 2.89 14.635 3.78 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 18.72 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 18.72 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 0.815 1.475 1.245 1.685 ;
            RECT 1.425 0.58 1.585 1.685 ;
            RECT 3.185 0.58 3.345 1.685 ;
            RECT 1.425 1.475 3.345 1.685 ;
            RECT 4.655 1.475 5.085 1.685 ;
            RECT 4.755 0.44 4.915 1.14 ;
            RECT 5.265 0.88 5.425 1.685 ;
            RECT 5.775 0.44 5.935 1.14 ;
            RECT 6.285 0.88 6.445 1.685 ;
            RECT 6.795 0.44 6.955 1.14 ;
            RECT 5.265 1.475 6.445 1.685 ;
            RECT 4.755 0.44 6.955 0.65 ;
            RECT 7.535 1.475 7.965 1.685 ;
            RECT 7.635 0.44 7.795 1.14 ;
            RECT 8.145 0.88 8.305 1.685 ;
            RECT 8.655 0.44 8.815 1.14 ;
            RECT 9.165 0.88 9.325 1.685 ;
            RECT 9.675 0.44 9.835 1.14 ;
            RECT 8.145 1.475 9.325 1.685 ;
            RECT 7.635 0.44 9.835 0.65 ;
            RECT 0.815 2.28 1.245 2.49 ;
            RECT 1.425 2.28 1.585 3.18 ;
            RECT 1.425 2.28 2.065 2.49 ;
            RECT 2.735 2.28 3.165 2.49 ;
            RECT 3.345 2.28 3.505 3.18 ;
            RECT 3.345 2.28 3.985 2.49 ;
            RECT 4.655 2.28 5.085 2.49 ;
            RECT 5.265 2.28 5.425 3.18 ;
            RECT 6.285 2.28 6.445 3.18 ;
            RECT 5.265 2.28 6.445 2.49 ;
            RECT 7.535 2.28 7.965 2.49 ;
            RECT 8.145 2.28 8.305 3.18 ;
            RECT 9.165 2.28 9.325 3.18 ;
            RECT 8.145 2.28 9.325 2.49 ;
            RECT 10.415 1.475 10.845 1.685 ;
            RECT 11.025 0.65 11.185 1.685 ;
            RECT 11.025 1.475 11.665 1.685 ;
            RECT 12.335 1.475 12.765 1.685 ;
            RECT 12.945 0.505 13.105 1.685 ;
            RECT 12.945 1.475 13.585 1.685 ;
            RECT 14.255 1.475 14.685 1.685 ;
            RECT 14.865 0.5 15.025 1.685 ;
            RECT 14.865 1.475 15.505 1.685 ;
            RECT 10.415 2.28 10.845 2.49 ;
            RECT 11.025 2.28 11.185 3.13 ;
            RECT 11.025 2.28 11.665 2.49 ;
            RECT 16.175 1.475 16.605 1.685 ;
            RECT 16.785 0.55 16.945 1.685 ;
            RECT 16.785 1.475 17.425 1.685 ;
            RECT 12.335 2.28 12.765 2.49 ;
            RECT 12.945 2.28 13.105 3.15 ;
            RECT 13.965 2.28 14.125 3.15 ;
            RECT 12.945 2.28 14.125 2.49 ;
        LAYER Metal2 ;
            RECT 7.1 1.115 7.3 2.795 ;
            RECT 7.58 1.11 7.78 1.83 ;
            RECT 4.7 1.27 4.9 1.99 ;
            RECT 6.62 1.535 6.82 2.795 ;
            RECT 0.86 2.09 1.06 2.815 ;
            RECT 1.82 2.09 2.02 2.815 ;
            RECT 4.7 2.24 4.9 2.96 ;
            RECT 5.18 1.115 5.38 2.665 ;
            RECT 5.66 1.11 5.86 1.83 ;
            RECT 2.78 1.95 2.98 2.67 ;
            RECT 3.74 1.95 3.94 2.67 ;
            RECT 7.58 2.09 7.78 2.815 ;
            RECT 8.06 1.535 8.26 2.665 ;
            RECT 8.54 1.27 8.74 1.99 ;
            RECT 9.02 2.09 9.22 2.815 ;
            RECT 9.5 1.535 9.7 2.665 ;
            RECT 10.46 1.27 10.66 1.99 ;
            RECT 11.42 1.27 11.62 1.99 ;
            RECT 12.38 1.27 12.58 1.99 ;
            RECT 2.3 0.695 2.5 1.825 ;
            RECT 6.14 0.27 6.34 0.99 ;
            RECT 8.06 0.27 8.26 0.99 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 6.14 2.09 6.34 2.815 ;
            RECT 10.46 2.24 10.66 2.96 ;
            RECT 13.34 1.27 13.54 1.99 ;
            RECT 14.3 1.435 14.5 2.665 ;
            RECT 11.42 2.24 11.62 3.505 ;
            RECT 12.38 2.24 12.58 3.505 ;
            RECT 12.86 1.955 13.06 3.505 ;
            RECT 15.26 1.435 15.46 2.245 ;
            RECT 16.22 1.27 16.42 1.99 ;
            RECT 13.82 1.115 14.02 2.665 ;
            RECT 14.78 1.115 14.98 2.795 ;
            RECT 17.18 1.11 17.38 1.83 ;
        LAYER Metal3 ;
            RECT 7.055 1.16 7.825 1.36 ;
            RECT 4.655 1.58 6.865 1.78 ;
            RECT 5.135 1.16 5.905 1.36 ;
            RECT 0.815 2.42 5.425 2.62 ;
            RECT 8.015 1.58 8.785 1.78 ;
            RECT 2.735 2 8.305 2.2 ;
            RECT 7.535 2.42 8.305 2.62 ;
            RECT 9.455 1.58 12.625 1.78 ;
            RECT 8.975 2.42 9.745 2.62 ;
            RECT 2.255 0.74 8.305 0.94 ;
            RECT 13.295 1.58 14.545 1.78 ;
            RECT 5.88 2.42 6.6 2.62 ;
            RECT 10.415 2.42 14.545 2.62 ;
            RECT 15.215 1.58 16.465 1.78 ;
            RECT 12.815 2 15.505 2.2 ;
            RECT 11.375 3.26 13.105 3.46 ;
            RECT 13.775 1.16 17.425 1.36 ;
        LAYER Metal4 ;
            RECT 6.095 2.42 10.705 2.62 ;
    END
END mcml_m2c_x2_r1
END LIBRARY

