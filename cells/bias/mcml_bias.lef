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
    SIZE 129.6 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 129.6 0.22 ;
                RECT 0 7.34 129.6 7.78 ;
                RECT 0.09 1.865 129.51 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 129.3 0 129.51 2.075 ;
                RECT 0.09 5.485 129.51 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 129.3 5.59 129.51 7.665 ;
                RECT 0.525 0 0.685 0.86 ;
                RECT 3.285 0 3.445 0.86 ;
                RECT 6.045 0 6.205 0.86 ;
                RECT 8.805 0 8.965 0.86 ;
                RECT 11.565 0 11.725 0.86 ;
                RECT 12.525 0 12.685 0.86 ;
                RECT 6.725 6.8 6.885 7.56 ;
                RECT 22.085 6.7 22.245 7.56 ;
                RECT 25.445 6.7 25.605 7.56 ;
                RECT 17.805 0 17.965 0.86 ;
                RECT 20.565 0 20.725 0.86 ;
                RECT 23.325 0 23.485 0.86 ;
                RECT 26.085 0 26.245 0.86 ;
                RECT 28.845 0 29.005 0.86 ;
                RECT 29.805 0 29.965 0.86 ;
                RECT 32.165 0 32.325 0.76 ;
                RECT 41.285 0 41.445 0.86 ;
                RECT 44.645 0 44.805 0.86 ;
                RECT 111.63 0.835 112.065 1.045 ;
            LAYER Metal2 ;
                RECT 111.74 0.695 111.94 2.245 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 129.6 4 ;
                RECT 0.815 5.875 1.245 6.085 ;
                RECT 4.305 5.875 4.465 6.705 ;
                RECT 5.325 5.875 5.485 6.705 ;
                RECT 4.305 5.875 5.485 6.085 ;
                RECT 1.025 2.92 1.185 3.78 ;
                RECT 2.785 2.92 2.945 3.78 ;
                RECT 1.025 3.78 1.185 4.64 ;
                RECT 2.785 3.78 2.945 4.64 ;
                RECT 3.365 2.92 3.525 3.78 ;
                RECT 3.365 3.78 3.525 4.64 ;
                RECT 6.725 2.97 6.885 3.78 ;
                RECT 9.105 2.3 9.265 3.23 ;
                RECT 11.485 2.97 11.645 3.78 ;
                RECT 13.865 2.3 14.025 3.23 ;
                RECT 16.245 2.97 16.405 3.78 ;
                RECT 18.625 2.3 18.785 3.23 ;
                RECT 21.005 2.97 21.165 3.78 ;
                RECT 23.385 2.3 23.545 3.23 ;
                RECT 25.765 2.97 25.925 3.78 ;
                RECT 28.145 2.3 28.305 3.23 ;
                RECT 30.525 2.97 30.685 3.78 ;
                RECT 32.905 2.3 33.065 3.23 ;
                RECT 35.285 2.97 35.445 3.78 ;
                RECT 37.665 2.3 37.825 3.23 ;
                RECT 40.045 2.97 40.205 3.78 ;
                RECT 42.425 2.3 42.585 3.23 ;
                RECT 44.805 2.97 44.965 3.78 ;
                RECT 9.105 2.3 42.585 2.51 ;
                RECT 6.625 3.78 6.785 4.64 ;
                RECT 14.735 1.475 15.165 1.685 ;
                RECT 29.265 5.875 29.425 6.705 ;
                RECT 30.285 5.875 30.445 6.705 ;
                RECT 29.265 5.875 30.445 6.085 ;
                RECT 7.745 3.78 7.905 4.64 ;
                RECT 9.505 3.78 9.665 4.64 ;
                RECT 10.145 3.78 10.305 4.64 ;
                RECT 11.905 3.78 12.065 4.64 ;
                RECT 17.765 3.78 17.925 4.64 ;
                RECT 26.405 3.78 26.565 4.64 ;
                RECT 29.765 3.78 29.925 4.59 ;
                RECT 32.145 4.33 32.305 5.26 ;
                RECT 34.525 3.78 34.685 4.59 ;
                RECT 36.905 4.33 37.065 5.26 ;
                RECT 39.285 3.78 39.445 4.59 ;
                RECT 41.665 4.33 41.825 5.26 ;
                RECT 44.045 3.78 44.205 4.59 ;
                RECT 46.425 4.33 46.585 5.26 ;
                RECT 48.805 3.78 48.965 4.59 ;
                RECT 51.185 4.33 51.345 5.26 ;
                RECT 53.565 3.78 53.725 4.59 ;
                RECT 55.945 4.33 56.105 5.26 ;
                RECT 58.325 3.78 58.485 4.59 ;
                RECT 60.705 4.33 60.865 5.26 ;
                RECT 63.085 3.78 63.245 4.59 ;
                RECT 65.465 4.33 65.625 5.26 ;
                RECT 67.845 3.78 68.005 4.59 ;
                RECT 70.225 4.33 70.385 5.26 ;
                RECT 72.605 3.78 72.765 4.59 ;
                RECT 74.985 4.33 75.145 5.26 ;
                RECT 77.365 3.78 77.525 4.59 ;
                RECT 79.745 4.33 79.905 5.26 ;
                RECT 82.125 3.78 82.285 4.59 ;
                RECT 84.505 4.33 84.665 5.26 ;
                RECT 86.885 3.78 87.045 4.59 ;
                RECT 89.265 4.33 89.425 5.26 ;
                RECT 91.645 3.78 91.805 4.59 ;
                RECT 94.025 4.33 94.185 5.26 ;
                RECT 96.405 3.78 96.565 4.59 ;
                RECT 98.785 4.33 98.945 5.26 ;
                RECT 101.165 3.78 101.325 4.59 ;
                RECT 103.545 4.33 103.705 5.26 ;
                RECT 105.925 3.78 106.085 4.59 ;
                RECT 32.145 5.05 103.705 5.26 ;
                RECT 44.355 6.515 44.79 6.725 ;
                RECT 109.635 6.515 110.07 6.725 ;
            LAYER Metal2 ;
                RECT 0.86 3.635 1.06 6.125 ;
                RECT 4.7 5.57 4.9 6.29 ;
                RECT 9.98 2.26 10.18 6.025 ;
                RECT 14.78 1.435 14.98 2.665 ;
                RECT 29.66 5.57 29.86 6.29 ;
                RECT 33.02 4.895 33.22 6.025 ;
                RECT 44.54 5.735 44.74 6.865 ;
                RECT 109.82 5.735 110.02 6.865 ;
            LAYER Metal3 ;
                RECT 9.935 2.42 15.025 2.62 ;
                RECT 0.815 5.78 110.065 5.98 ;
        END
    END VDD
    PIN VN
        DIRECTION OUTPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 129.6 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION OUTPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 129.6 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 0.915 6.445 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.705 ;
            RECT 1.935 6.445 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.705 ;
            RECT 2.955 6.445 3.115 7.12 ;
            RECT 1.425 5.875 2.605 6.085 ;
            RECT 0.915 6.91 3.115 7.12 ;
            RECT 3.695 5.875 4.125 6.085 ;
            RECT 3.795 6.445 3.955 7.12 ;
            RECT 4.815 6.445 4.975 7.12 ;
            RECT 5.835 6.445 5.995 7.12 ;
            RECT 3.795 6.91 5.995 7.12 ;
            RECT 1.295 1.475 1.725 1.685 ;
            RECT 1.905 0.6 2.065 1.685 ;
            RECT 4.665 0.6 4.825 1.685 ;
            RECT 7.425 0.6 7.585 1.685 ;
            RECT 10.185 0.6 10.345 1.685 ;
            RECT 1.905 1.475 10.345 1.685 ;
            RECT 13.295 1.475 13.725 1.685 ;
            RECT 13.905 0.6 14.065 1.685 ;
            RECT 13.905 1.475 14.545 1.685 ;
            RECT 8.495 5.875 8.925 6.085 ;
            RECT 9.105 5.875 9.265 7.06 ;
            RECT 9.105 5.875 9.745 6.085 ;
            RECT 10.415 5.875 10.845 6.085 ;
            RECT 9.645 6.42 9.805 7.12 ;
            RECT 11.025 5.875 11.185 6.68 ;
            RECT 12.405 6.42 12.565 7.12 ;
            RECT 13.785 5.875 13.945 6.68 ;
            RECT 15.165 6.42 15.325 7.12 ;
            RECT 11.025 5.875 13.945 6.085 ;
            RECT 9.645 6.91 15.325 7.12 ;
            RECT 16.655 5.875 17.085 6.085 ;
            RECT 15.885 6.42 16.045 7.12 ;
            RECT 17.265 5.875 17.425 6.68 ;
            RECT 18.645 6.42 18.805 7.12 ;
            RECT 20.025 5.875 20.185 6.68 ;
            RECT 21.405 6.42 21.565 7.12 ;
            RECT 17.265 5.875 20.185 6.085 ;
            RECT 15.885 6.91 21.565 7.12 ;
            RECT 1.295 2.3 1.725 2.51 ;
            RECT 1.905 2.3 2.065 3.18 ;
            RECT 1.905 2.3 2.545 2.51 ;
            RECT 1.295 5.05 1.725 5.26 ;
            RECT 1.905 4.38 2.065 5.26 ;
            RECT 1.905 5.05 2.545 5.26 ;
            RECT 5.135 2.3 5.565 2.51 ;
            RECT 5.745 2.3 5.905 3.18 ;
            RECT 5.745 2.3 6.385 2.51 ;
            RECT 5.135 5.05 5.565 5.26 ;
            RECT 5.745 4.38 5.905 5.26 ;
            RECT 5.745 5.05 6.385 5.26 ;
            RECT 23.855 5.875 24.285 6.085 ;
            RECT 24.465 5.875 24.625 6.96 ;
            RECT 24.465 5.875 25.105 6.085 ;
            RECT 27.215 5.875 27.645 6.085 ;
            RECT 27.825 5.875 27.985 6.96 ;
            RECT 27.825 5.875 28.465 6.085 ;
            RECT 8.495 2.3 8.925 2.51 ;
            RECT 6.575 5.05 7.005 5.26 ;
            RECT 7.185 4.38 7.345 5.26 ;
            RECT 7.185 5.05 7.825 5.26 ;
            RECT 14.835 0.44 14.995 1.115 ;
            RECT 15.345 0.855 15.505 1.685 ;
            RECT 15.855 0.44 16.015 1.115 ;
            RECT 16.365 0.855 16.525 1.685 ;
            RECT 16.875 0.44 17.035 1.115 ;
            RECT 15.345 1.475 16.525 1.685 ;
            RECT 14.835 0.44 17.035 0.65 ;
            RECT 28.655 5.875 29.085 6.085 ;
            RECT 28.755 6.445 28.915 7.12 ;
            RECT 29.775 6.445 29.935 7.12 ;
            RECT 30.795 6.445 30.955 7.12 ;
            RECT 28.755 6.91 30.955 7.12 ;
            RECT 18.575 1.475 19.005 1.685 ;
            RECT 19.185 0.6 19.345 1.685 ;
            RECT 21.945 0.6 22.105 1.685 ;
            RECT 24.705 0.6 24.865 1.685 ;
            RECT 27.465 0.6 27.625 1.685 ;
            RECT 19.185 1.475 27.625 1.685 ;
            RECT 30.575 1.475 31.005 1.685 ;
            RECT 31.185 0.6 31.345 1.685 ;
            RECT 31.185 1.475 31.825 1.685 ;
            RECT 33.935 1.475 34.365 1.685 ;
            RECT 34.545 0.5 34.705 1.685 ;
            RECT 34.545 1.475 35.185 1.685 ;
            RECT 32.495 5.875 32.925 6.085 ;
            RECT 31.725 6.42 31.885 7.12 ;
            RECT 33.105 5.875 33.265 6.68 ;
            RECT 34.485 6.42 34.645 7.12 ;
            RECT 35.865 5.875 36.025 6.68 ;
            RECT 37.245 6.42 37.405 7.12 ;
            RECT 33.105 5.875 36.025 6.085 ;
            RECT 31.725 6.91 37.405 7.12 ;
            RECT 35.855 1.475 36.285 1.685 ;
            RECT 35.085 0.44 35.245 1.14 ;
            RECT 36.465 0.88 36.625 1.685 ;
            RECT 37.845 0.44 38.005 1.14 ;
            RECT 39.225 0.88 39.385 1.685 ;
            RECT 40.605 0.44 40.765 1.14 ;
            RECT 36.465 1.475 39.385 1.685 ;
            RECT 35.085 0.44 40.765 0.65 ;
            RECT 8.015 5.05 8.445 5.26 ;
            RECT 8.625 4.38 8.785 5.26 ;
            RECT 8.625 5.05 9.265 5.26 ;
            RECT 10.415 5.05 10.845 5.26 ;
            RECT 11.025 4.38 11.185 5.26 ;
            RECT 11.025 5.05 11.665 5.26 ;
            RECT 14.255 5.05 14.685 5.26 ;
            RECT 12.485 4.22 12.645 4.87 ;
            RECT 14.865 4.61 15.025 5.26 ;
            RECT 17.245 4.22 17.405 4.87 ;
            RECT 14.865 5.05 15.505 5.26 ;
            RECT 12.485 4.22 17.405 4.43 ;
            RECT 19.535 5.05 19.965 5.26 ;
            RECT 20.145 4.38 20.305 5.26 ;
            RECT 20.145 5.05 20.785 5.26 ;
            RECT 22.895 5.05 23.325 5.26 ;
            RECT 21.125 4.22 21.285 4.87 ;
            RECT 23.505 4.61 23.665 5.26 ;
            RECT 25.885 4.22 26.045 4.87 ;
            RECT 23.505 5.05 24.145 5.26 ;
            RECT 21.125 4.22 26.045 4.43 ;
            RECT 28.175 5.05 28.605 5.26 ;
            RECT 28.785 4.38 28.945 5.26 ;
            RECT 28.785 5.05 29.425 5.26 ;
            RECT 39.695 5.875 40.125 6.085 ;
            RECT 37.925 6.37 38.085 7.12 ;
            RECT 40.305 5.875 40.465 6.63 ;
            RECT 40.305 5.875 40.945 6.085 ;
            RECT 37.715 6.91 38.145 7.12 ;
            RECT 43.055 1.475 43.485 1.685 ;
            RECT 43.665 0.6 43.825 1.685 ;
            RECT 43.665 1.475 44.305 1.685 ;
            RECT 43.055 5.875 43.485 6.085 ;
            RECT 41.285 6.37 41.445 7.12 ;
            RECT 43.665 5.875 43.825 6.63 ;
            RECT 43.665 5.875 44.305 6.085 ;
            RECT 41.075 6.91 41.505 7.12 ;
            RECT 46.415 1.475 46.845 1.685 ;
            RECT 47.025 0.6 47.185 1.685 ;
            RECT 47.025 1.475 47.665 1.685 ;
            RECT 31.535 5.05 31.965 5.26 ;
            RECT 59.31 6.515 59.745 6.725 ;
            RECT 47.715 0.835 48.15 1.045 ;
            RECT 62.67 0.835 63.105 1.045 ;
            RECT 60.675 6.515 61.11 6.725 ;
            RECT 75.63 6.515 76.065 6.725 ;
            RECT 64.035 0.835 64.47 1.045 ;
            RECT 78.99 0.835 79.425 1.045 ;
            RECT 76.995 6.515 77.43 6.725 ;
            RECT 91.95 6.515 92.385 6.725 ;
            RECT 80.355 0.835 80.79 1.045 ;
            RECT 95.31 0.835 95.745 1.045 ;
            RECT 93.315 6.515 93.75 6.725 ;
            RECT 108.27 6.515 108.705 6.725 ;
            RECT 96.675 0.835 97.11 1.045 ;
            RECT 124.59 6.515 125.025 6.725 ;
            RECT 112.995 0.835 113.43 1.045 ;
            RECT 127.95 0.835 128.385 1.045 ;
        LAYER Metal2 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 6.14 4.735 6.34 5.46 ;
            RECT 8.54 0.275 8.74 5.185 ;
            RECT 13.34 0.275 13.54 1.825 ;
            RECT 18.62 0.275 18.82 1.825 ;
            RECT 28.22 5.73 28.42 6.45 ;
            RECT 30.62 0.275 30.82 6.445 ;
            RECT 6.62 2.795 6.82 5.3 ;
            RECT 23.9 2.795 24.1 5.3 ;
            RECT 31.58 2.795 31.78 5.3 ;
            RECT 44.06 2.795 44.26 6.125 ;
            RECT 47.9 0.695 48.1 1.825 ;
            RECT 59.42 1.535 59.62 6.865 ;
            RECT 64.22 0.695 64.42 1.825 ;
            RECT 75.74 1.535 75.94 6.865 ;
            RECT 80.54 0.53 80.74 1.25 ;
            RECT 92.06 0.695 92.26 6.865 ;
            RECT 93.5 6.31 93.7 7.03 ;
            RECT 95.42 0.695 95.62 6.865 ;
            RECT 96.86 0.53 97.06 1.25 ;
            RECT 108.38 0.695 108.58 6.865 ;
            RECT 1.34 2.1 1.54 2.825 ;
            RECT 2.3 2.1 2.5 2.825 ;
            RECT 5.18 2.26 5.38 3.925 ;
            RECT 11.9 3.635 12.1 6.125 ;
            RECT 1.34 4.735 1.54 5.46 ;
            RECT 2.3 4.735 2.5 5.46 ;
            RECT 5.18 4.89 5.38 5.61 ;
            RECT 17.66 5.315 17.86 6.125 ;
            RECT 8.06 4.475 8.26 5.3 ;
            RECT 9.02 4.475 9.22 5.3 ;
            RECT 14.3 4.475 14.5 5.3 ;
            RECT 19.58 4.475 19.78 5.3 ;
            RECT 33.5 4.475 33.7 6.125 ;
            RECT 10.46 4.735 10.66 5.46 ;
            RECT 11.42 4.055 11.62 5.3 ;
            RECT 22.94 4.055 23.14 5.3 ;
            RECT 28.22 4.055 28.42 5.3 ;
            RECT 36.86 1.435 37.06 4.345 ;
            RECT 16.22 3.635 16.42 4.47 ;
            RECT 20.54 3.635 20.74 5.3 ;
            RECT 25.34 3.635 25.54 4.47 ;
            RECT 29.18 3.635 29.38 5.3 ;
            RECT 37.82 1.955 38.02 7.285 ;
            RECT 44.06 1.435 44.26 2.245 ;
            RECT 41.18 2.375 41.38 7.285 ;
            RECT 47.42 1.435 47.62 2.665 ;
            RECT 6.14 2.26 6.34 3.505 ;
            RECT 23.9 5.73 24.1 6.45 ;
            RECT 24.86 3.215 25.06 6.445 ;
            RECT 27.26 5.73 27.46 6.45 ;
            RECT 15.26 4.735 15.46 5.46 ;
            RECT 39.74 4.895 39.94 6.445 ;
            RECT 40.7 5.73 40.9 6.45 ;
            RECT 43.1 1.435 43.3 6.445 ;
            RECT 46.46 1.27 46.66 1.99 ;
            RECT 1.82 1.115 2.02 6.125 ;
            RECT 16.7 1.115 16.9 6.125 ;
            RECT 128.06 0.69 128.26 1.41 ;
            RECT 7.58 0.695 7.78 5.3 ;
            RECT 15.74 0.695 15.94 2.665 ;
            RECT 35.9 1.435 36.1 2.665 ;
            RECT 113.18 0.53 113.38 1.25 ;
            RECT 124.7 0.695 124.9 6.865 ;
            RECT 9.5 5.735 9.7 7.285 ;
            RECT 12.38 1.535 12.58 7.285 ;
            RECT 14.3 1.27 14.5 1.99 ;
            RECT 16.22 6.715 16.42 7.44 ;
            RECT 31.58 1.27 31.78 1.99 ;
            RECT 34.94 1.435 35.14 7.285 ;
            RECT 35.42 0.275 35.62 1.825 ;
            RECT 7.1 1.955 7.3 6.865 ;
            RECT 8.54 5.735 8.74 6.865 ;
            RECT 33.98 0.695 34.18 2.245 ;
            RECT 77.18 0.695 77.38 6.865 ;
            RECT 79.1 0.53 79.3 1.25 ;
            RECT 3.74 5.73 3.94 6.45 ;
            RECT 10.46 5.735 10.66 6.865 ;
            RECT 28.7 5.735 28.9 6.865 ;
            RECT 32.54 5.735 32.74 6.865 ;
            RECT 60.86 6.31 61.06 7.03 ;
            RECT 62.78 0.695 62.98 6.865 ;
            RECT 2.78 1.435 2.98 7.285 ;
            RECT 4.22 6.715 4.42 7.44 ;
            RECT 15.26 0.275 15.46 1.825 ;
            RECT 19.58 1.27 19.78 1.99 ;
            RECT 27.74 1.535 27.94 7.285 ;
            RECT 29.18 6.715 29.38 7.44 ;
        LAYER Metal3 ;
            RECT 6.095 4.94 8.785 5.14 ;
            RECT 28.175 6.2 30.865 6.4 ;
            RECT 47.855 1.58 59.665 1.78 ;
            RECT 64.175 1.58 75.985 1.78 ;
            RECT 80.495 0.74 92.305 0.94 ;
            RECT 93.455 6.62 95.665 6.82 ;
            RECT 96.815 0.74 108.625 0.94 ;
            RECT 1.295 2.42 5.425 2.62 ;
            RECT 5.135 3.68 12.145 3.88 ;
            RECT 1.295 4.94 5.425 5.14 ;
            RECT 5.135 5.36 17.905 5.56 ;
            RECT 8.015 4.52 33.745 4.72 ;
            RECT 11.375 4.1 37.105 4.3 ;
            RECT 10.415 4.94 11.665 5.14 ;
            RECT 16.175 3.68 20.785 3.88 ;
            RECT 25.295 3.68 29.425 3.88 ;
            RECT 37.775 2 44.305 2.2 ;
            RECT 41.135 2.42 47.665 2.62 ;
            RECT 6.095 3.26 25.105 3.46 ;
            RECT 23.855 6.2 27.505 6.4 ;
            RECT 43.055 1.58 46.705 1.78 ;
            RECT 15.215 4.94 39.985 5.14 ;
            RECT 39.695 6.2 43.345 6.4 ;
            RECT 1.775 1.16 128.305 1.36 ;
            RECT 7.535 0.74 15.985 0.94 ;
            RECT 15.695 2.42 36.145 2.62 ;
            RECT 113.135 0.74 124.945 0.94 ;
            RECT 12.335 1.58 14.545 1.78 ;
            RECT 9.455 7.04 16.465 7.24 ;
            RECT 31.535 1.58 35.665 1.78 ;
            RECT 33.935 0.74 79.345 0.94 ;
            RECT 7.055 2 34.225 2.2 ;
            RECT 7.055 6.62 8.785 6.82 ;
            RECT 3.695 6.2 10.705 6.4 ;
            RECT 10.415 6.62 63.025 6.82 ;
            RECT 2.735 7.04 4.465 7.24 ;
            RECT 15.215 1.58 27.985 1.78 ;
            RECT 27.695 7.04 29.425 7.24 ;
    END
END mcml_bias
END LIBRARY

