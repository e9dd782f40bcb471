VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_bias
    CLASS CORE  ;
    FOREIGN mcml_bias 0 0 ;
    ORIGIN 0 0 ;
    SIZE 80.64 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 80.64 0.22 ;
                RECT 0 7.34 80.64 7.78 ;
                RECT 0.09 1.865 80.55 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 80.34 0 80.55 2.075 ;
                RECT 0.09 5.485 80.55 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 80.34 5.59 80.55 7.665 ;
                RECT 0.915 6.7 1.075 7.56 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
                RECT 2.925 0 3.085 0.86 ;
                RECT 5.285 0 5.445 0.76 ;
                RECT 11.045 6.7 11.205 7.56 ;
                RECT 11.525 0 11.685 0.86 ;
                RECT 78.51 0.835 78.945 1.045 ;
            LAYER Metal2 ;
                RECT 78.62 0.695 78.82 2.245 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 80.64 4 ;
                RECT 0.815 5.875 1.245 6.085 ;
                RECT 0.775 2.95 0.935 3.78 ;
                RECT 3.035 2.95 3.195 3.78 ;
                RECT 2.255 5.875 2.685 6.085 ;
                RECT 5.745 5.875 5.905 6.63 ;
                RECT 6.765 5.875 6.925 6.63 ;
                RECT 5.745 5.875 6.925 6.085 ;
                RECT 1.005 3.78 1.165 4.64 ;
                RECT 3.765 3.78 3.925 4.64 ;
                RECT 3.885 2.92 4.045 3.78 ;
                RECT 6.645 2.92 6.805 3.78 ;
                RECT 4.325 3.78 4.485 4.64 ;
                RECT 7.205 2.92 7.365 3.78 ;
                RECT 7.685 3.78 7.845 4.69 ;
                RECT 10.065 4.43 10.225 5.26 ;
                RECT 12.445 3.78 12.605 4.69 ;
                RECT 14.825 4.43 14.985 5.26 ;
                RECT 17.205 3.78 17.365 4.69 ;
                RECT 19.585 4.43 19.745 5.26 ;
                RECT 21.965 3.78 22.125 4.69 ;
                RECT 24.345 4.43 24.505 5.26 ;
                RECT 26.725 3.78 26.885 4.69 ;
                RECT 10.065 5.05 24.505 5.26 ;
                RECT 14.115 6.515 14.55 6.725 ;
            LAYER Metal2 ;
                RECT 0.86 3.635 1.06 6.125 ;
                RECT 2.3 5.57 2.5 6.29 ;
                RECT 6.14 5.57 6.34 6.29 ;
                RECT 10.46 4.895 10.66 6.025 ;
                RECT 14.3 5.735 14.5 6.865 ;
            LAYER Metal3 ;
                RECT 0.815 5.78 14.545 5.98 ;
        END
    END VDD
    PIN VN
        DIRECTION OUTPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 80.64 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION OUTPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 80.64 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 1.425 5.875 1.585 6.96 ;
            RECT 1.425 5.875 2.065 6.085 ;
            RECT 1.295 2.3 1.725 2.51 ;
            RECT 1.905 2.3 2.065 3.21 ;
            RECT 1.905 2.3 2.545 2.51 ;
            RECT 2.355 6.37 2.515 7.12 ;
            RECT 2.865 5.875 3.025 6.63 ;
            RECT 3.375 6.37 3.535 7.12 ;
            RECT 3.885 5.875 4.045 6.63 ;
            RECT 4.395 6.37 4.555 7.12 ;
            RECT 2.865 5.875 4.045 6.085 ;
            RECT 2.355 6.91 4.555 7.12 ;
            RECT 5.135 5.875 5.565 6.085 ;
            RECT 5.235 6.37 5.395 7.12 ;
            RECT 6.255 6.37 6.415 7.12 ;
            RECT 7.275 6.37 7.435 7.12 ;
            RECT 5.235 6.91 7.435 7.12 ;
            RECT 0.815 1.475 1.245 1.685 ;
            RECT 1.425 0.58 1.585 1.685 ;
            RECT 1.425 1.475 2.065 1.685 ;
            RECT 3.695 1.475 4.125 1.685 ;
            RECT 4.305 0.6 4.465 1.685 ;
            RECT 4.305 1.475 4.945 1.685 ;
            RECT 7.055 1.475 7.485 1.685 ;
            RECT 7.665 0.5 7.825 1.685 ;
            RECT 7.665 1.475 8.305 1.685 ;
            RECT 8.015 5.875 8.445 6.085 ;
            RECT 8.115 6.37 8.275 7.12 ;
            RECT 8.625 5.875 8.785 6.63 ;
            RECT 9.135 6.37 9.295 7.12 ;
            RECT 9.645 5.875 9.805 6.63 ;
            RECT 10.155 6.37 10.315 7.12 ;
            RECT 8.625 5.875 9.805 6.085 ;
            RECT 8.115 6.91 10.315 7.12 ;
            RECT 8.495 1.475 8.925 1.685 ;
            RECT 8.595 0.44 8.755 1.19 ;
            RECT 9.105 0.93 9.265 1.685 ;
            RECT 9.615 0.44 9.775 1.19 ;
            RECT 10.125 0.93 10.285 1.685 ;
            RECT 10.635 0.44 10.795 1.19 ;
            RECT 9.105 1.475 10.285 1.685 ;
            RECT 8.595 0.44 10.795 0.65 ;
            RECT 1.775 5.05 2.205 5.26 ;
            RECT 2.385 4.38 2.545 5.26 ;
            RECT 2.385 5.05 3.025 5.26 ;
            RECT 4.655 2.3 5.085 2.51 ;
            RECT 5.265 2.3 5.425 3.18 ;
            RECT 5.265 2.3 5.905 2.51 ;
            RECT 6.095 5.05 6.525 5.26 ;
            RECT 6.705 4.38 6.865 5.26 ;
            RECT 6.705 5.05 7.345 5.26 ;
            RECT 8.975 2.3 9.405 2.51 ;
            RECT 9.585 2.3 9.745 3.18 ;
            RECT 9.585 2.3 10.225 2.51 ;
            RECT 12.815 5.875 13.245 6.085 ;
            RECT 13.425 5.875 13.585 6.96 ;
            RECT 13.425 5.875 14.065 6.085 ;
            RECT 13.295 1.475 13.725 1.685 ;
            RECT 13.905 0.6 14.065 1.685 ;
            RECT 13.905 1.475 14.545 1.685 ;
            RECT 9.455 5.05 9.885 5.26 ;
            RECT 29.07 6.515 29.505 6.725 ;
            RECT 14.595 0.835 15.03 1.045 ;
            RECT 29.55 0.835 29.985 1.045 ;
            RECT 30.435 6.515 30.87 6.725 ;
            RECT 45.39 6.515 45.825 6.725 ;
            RECT 30.915 0.835 31.35 1.045 ;
            RECT 45.87 0.835 46.305 1.045 ;
            RECT 46.755 6.515 47.19 6.725 ;
            RECT 61.71 6.515 62.145 6.725 ;
            RECT 47.235 0.835 47.67 1.045 ;
            RECT 62.19 0.835 62.625 1.045 ;
            RECT 63.075 6.515 63.51 6.725 ;
            RECT 78.03 6.515 78.465 6.725 ;
            RECT 63.555 0.835 63.99 1.045 ;
        LAYER Metal2 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 3.74 0.275 3.94 1.825 ;
            RECT 9.5 2.375 9.7 5.3 ;
            RECT 9.98 2.1 10.18 2.825 ;
            RECT 10.94 0.275 11.14 2.665 ;
            RECT 14.3 0.275 14.5 1.825 ;
            RECT 1.34 2.26 1.54 6.445 ;
            RECT 1.82 5.73 2.02 6.45 ;
            RECT 14.78 0.53 14.98 1.25 ;
            RECT 29.18 0.695 29.38 6.865 ;
            RECT 31.1 0.53 31.3 1.25 ;
            RECT 45.5 0.695 45.7 6.865 ;
            RECT 47.42 0.53 47.62 1.25 ;
            RECT 61.82 0.695 62.02 6.865 ;
            RECT 62.3 0.695 62.5 6.865 ;
            RECT 63.26 6.31 63.46 7.03 ;
            RECT 63.74 0.53 63.94 1.25 ;
            RECT 78.14 0.695 78.34 6.865 ;
            RECT 1.82 4.735 2.02 5.46 ;
            RECT 2.78 4.735 2.98 5.46 ;
            RECT 6.14 4.58 6.34 5.3 ;
            RECT 9.02 4.895 9.22 6.125 ;
            RECT 4.7 2.1 4.9 2.825 ;
            RECT 5.66 2.26 5.86 3.505 ;
            RECT 9.02 1.535 9.22 3.505 ;
            RECT 9.5 1.27 9.7 1.99 ;
            RECT 7.1 4.475 7.3 5.3 ;
            RECT 12.86 4.475 13.06 6.445 ;
            RECT 13.34 1.435 13.54 4.765 ;
            RECT 13.82 5.73 14.02 6.45 ;
            RECT 2.3 1.115 2.5 4.765 ;
            RECT 3.26 4.475 3.46 6.125 ;
            RECT 8.54 1.11 8.74 1.83 ;
            RECT 4.7 1.105 4.9 1.825 ;
            RECT 8.06 0.695 8.26 4.345 ;
            RECT 8.54 4.055 8.74 7.285 ;
            RECT 9.02 0.27 9.22 0.99 ;
            RECT 7.1 1.435 7.3 2.245 ;
            RECT 45.98 0.695 46.18 6.865 ;
            RECT 46.94 6.31 47.14 7.03 ;
            RECT 5.18 5.73 5.38 6.45 ;
            RECT 8.06 5.735 8.26 6.865 ;
            RECT 29.66 0.695 29.86 6.865 ;
            RECT 30.62 6.31 30.82 7.03 ;
            RECT 1.82 1.435 2.02 4.345 ;
            RECT 4.22 4.055 4.42 7.285 ;
            RECT 5.66 6.715 5.86 7.44 ;
        LAYER Metal3 ;
            RECT 9.455 2.42 11.185 2.62 ;
            RECT 1.295 6.2 2.065 6.4 ;
            RECT 14.735 0.74 29.425 0.94 ;
            RECT 31.055 0.74 45.745 0.94 ;
            RECT 47.375 0.74 62.065 0.94 ;
            RECT 62.255 6.62 63.505 6.82 ;
            RECT 63.695 0.74 78.385 0.94 ;
            RECT 1.775 4.94 9.265 5.14 ;
            RECT 8.975 1.58 9.745 1.78 ;
            RECT 4.655 2.42 5.905 2.62 ;
            RECT 5.615 3.26 9.265 3.46 ;
            RECT 7.055 4.52 13.585 4.72 ;
            RECT 12.815 6.2 14.065 6.4 ;
            RECT 2.255 1.16 8.785 1.36 ;
            RECT 2.255 4.52 3.505 4.72 ;
            RECT 8.015 0.74 9.265 0.94 ;
            RECT 4.655 1.58 8.305 1.78 ;
            RECT 8.015 4.1 8.785 4.3 ;
            RECT 7.055 2 46.225 2.2 ;
            RECT 45.935 6.62 47.185 6.82 ;
            RECT 5.135 6.2 8.305 6.4 ;
            RECT 8.015 6.62 30.865 6.82 ;
            RECT 1.775 4.1 4.465 4.3 ;
            RECT 4.175 7.04 5.905 7.24 ;
    END
END mcml_bias
END LIBRARY

