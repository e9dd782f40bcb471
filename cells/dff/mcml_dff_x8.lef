VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_dff_x8
    CLASS CORE  ;
    FOREIGN mcml_dff_x8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 303.84 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 147.74 3.215 147.94 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 148.22 3.215 148.42 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 149.18 3.215 149.38 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 149.66 3.215 149.86 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 231.26 3.215 231.46 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 232.22 3.215 232.42 4.345 ;
        END
    END Q_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 303.84 0.22 ;
                RECT 0 7.34 303.84 7.78 ;
                RECT 0.09 1.865 303.75 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 303.54 0 303.75 2.075 ;
                RECT 0.09 5.485 303.75 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 303.54 5.59 303.75 7.665 ;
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
                RECT 47.445 0 47.605 0.86 ;
                RECT 50.205 0 50.365 0.86 ;
                RECT 52.965 0 53.125 0.86 ;
                RECT 55.725 0 55.885 0.86 ;
                RECT 58.485 0 58.645 0.86 ;
                RECT 61.245 0 61.405 0.86 ;
                RECT 64.005 0 64.165 0.86 ;
                RECT 66.765 0 66.925 0.86 ;
                RECT 69.525 0 69.685 0.86 ;
                RECT 72.285 0 72.445 0.86 ;
                RECT 75.045 0 75.205 0.86 ;
                RECT 77.805 0 77.965 0.86 ;
                RECT 80.565 0 80.725 0.86 ;
                RECT 83.325 0 83.485 0.86 ;
                RECT 86.085 0 86.245 0.86 ;
                RECT 88.845 0 89.005 0.86 ;
                RECT 89.805 0 89.965 0.86 ;
                RECT 92.565 0 92.725 0.86 ;
                RECT 95.325 0 95.485 0.86 ;
                RECT 98.085 0 98.245 0.86 ;
                RECT 100.845 0 101.005 0.86 ;
                RECT 103.605 0 103.765 0.86 ;
                RECT 106.365 0 106.525 0.86 ;
                RECT 109.125 0 109.285 0.86 ;
                RECT 111.885 0 112.045 0.86 ;
                RECT 114.645 0 114.805 0.86 ;
                RECT 117.405 0 117.565 0.86 ;
                RECT 120.165 0 120.325 0.86 ;
                RECT 122.925 0 123.085 0.86 ;
                RECT 125.685 0 125.845 0.86 ;
                RECT 128.445 0 128.605 0.86 ;
                RECT 131.205 0 131.365 0.86 ;
                RECT 133.965 0 134.125 0.86 ;
                RECT 136.725 0 136.885 0.86 ;
                RECT 139.485 0 139.645 0.86 ;
                RECT 142.245 0 142.405 0.86 ;
                RECT 145.005 0 145.165 0.86 ;
                RECT 147.765 0 147.925 0.86 ;
                RECT 150.525 0 150.685 0.86 ;
                RECT 153.285 0 153.445 0.86 ;
                RECT 156.045 0 156.205 0.86 ;
                RECT 158.805 0 158.965 0.86 ;
                RECT 161.565 0 161.725 0.86 ;
                RECT 164.325 0 164.485 0.86 ;
                RECT 167.085 0 167.245 0.86 ;
                RECT 169.845 0 170.005 0.86 ;
                RECT 172.605 0 172.765 0.86 ;
                RECT 175.365 0 175.525 0.86 ;
                RECT 178.125 0 178.285 0.86 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 303.84 4 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 1.985 3.78 2.145 4.64 ;
                RECT 3.105 3.78 3.265 4.64 ;
                RECT 4.225 3.78 4.385 4.64 ;
                RECT 5.345 3.78 5.505 4.64 ;
                RECT 6.145 3.78 6.305 4.64 ;
                RECT 7.265 3.78 7.425 4.64 ;
                RECT 8.385 3.78 8.545 4.64 ;
                RECT 9.505 3.78 9.665 4.64 ;
                RECT 10.625 3.78 10.785 4.64 ;
                RECT 11.425 3.78 11.585 4.64 ;
                RECT 12.545 3.78 12.705 4.64 ;
                RECT 13.665 3.78 13.825 4.64 ;
                RECT 14.785 3.78 14.945 4.64 ;
                RECT 15.905 3.78 16.065 4.64 ;
                RECT 16.705 3.78 16.865 4.64 ;
                RECT 17.825 3.78 17.985 4.64 ;
                RECT 18.945 3.78 19.105 4.64 ;
                RECT 20.065 3.78 20.225 4.64 ;
                RECT 21.185 3.78 21.345 4.64 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 303.84 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 303.84 3.04 ;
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
            RECT 46.065 0.6 46.225 1.685 ;
            RECT 48.825 0.6 48.985 1.685 ;
            RECT 51.585 0.6 51.745 1.685 ;
            RECT 54.345 0.6 54.505 1.685 ;
            RECT 57.105 0.6 57.265 1.685 ;
            RECT 59.865 0.6 60.025 1.685 ;
            RECT 62.625 0.6 62.785 1.685 ;
            RECT 65.385 0.6 65.545 1.685 ;
            RECT 68.145 0.6 68.305 1.685 ;
            RECT 70.905 0.6 71.065 1.685 ;
            RECT 73.665 0.6 73.825 1.685 ;
            RECT 76.425 0.6 76.585 1.685 ;
            RECT 79.185 0.6 79.345 1.685 ;
            RECT 81.945 0.6 82.105 1.685 ;
            RECT 84.705 0.6 84.865 1.685 ;
            RECT 87.465 0.6 87.625 1.685 ;
            RECT 1.905 1.475 87.625 1.685 ;
            RECT 90.575 1.475 91.005 1.685 ;
            RECT 91.185 0.6 91.345 1.685 ;
            RECT 93.945 0.6 94.105 1.685 ;
            RECT 96.705 0.6 96.865 1.685 ;
            RECT 99.465 0.6 99.625 1.685 ;
            RECT 102.225 0.6 102.385 1.685 ;
            RECT 104.985 0.6 105.145 1.685 ;
            RECT 107.745 0.6 107.905 1.685 ;
            RECT 110.505 0.6 110.665 1.685 ;
            RECT 113.265 0.6 113.425 1.685 ;
            RECT 116.025 0.6 116.185 1.685 ;
            RECT 118.785 0.6 118.945 1.685 ;
            RECT 121.545 0.6 121.705 1.685 ;
            RECT 124.305 0.6 124.465 1.685 ;
            RECT 127.065 0.6 127.225 1.685 ;
            RECT 129.825 0.6 129.985 1.685 ;
            RECT 132.585 0.6 132.745 1.685 ;
            RECT 135.345 0.6 135.505 1.685 ;
            RECT 138.105 0.6 138.265 1.685 ;
            RECT 140.865 0.6 141.025 1.685 ;
            RECT 143.625 0.6 143.785 1.685 ;
            RECT 146.385 0.6 146.545 1.685 ;
            RECT 149.145 0.6 149.305 1.685 ;
            RECT 151.905 0.6 152.065 1.685 ;
            RECT 154.665 0.6 154.825 1.685 ;
            RECT 157.425 0.6 157.585 1.685 ;
            RECT 160.185 0.6 160.345 1.685 ;
            RECT 162.945 0.6 163.105 1.685 ;
            RECT 165.705 0.6 165.865 1.685 ;
            RECT 168.465 0.6 168.625 1.685 ;
            RECT 171.225 0.6 171.385 1.685 ;
            RECT 173.985 0.6 174.145 1.685 ;
            RECT 176.745 0.6 176.905 1.685 ;
            RECT 91.185 1.475 176.905 1.685 ;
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
            RECT 5.505 5.875 5.665 6.705 ;
            RECT 6.015 6.445 6.175 7.12 ;
            RECT 6.525 5.875 6.685 6.705 ;
            RECT 7.035 6.445 7.195 7.12 ;
            RECT 7.545 5.875 7.705 6.705 ;
            RECT 8.055 6.445 8.215 7.12 ;
            RECT 8.565 5.875 8.725 6.705 ;
            RECT 9.075 6.445 9.235 7.12 ;
            RECT 9.585 5.875 9.745 6.705 ;
            RECT 10.095 6.445 10.255 7.12 ;
            RECT 10.605 5.875 10.765 6.705 ;
            RECT 11.115 6.445 11.275 7.12 ;
            RECT 11.625 5.875 11.785 6.705 ;
            RECT 12.135 6.445 12.295 7.12 ;
            RECT 12.645 5.875 12.805 6.705 ;
            RECT 13.155 6.445 13.315 7.12 ;
            RECT 13.665 5.875 13.825 6.705 ;
            RECT 14.175 6.445 14.335 7.12 ;
            RECT 14.685 5.875 14.845 6.705 ;
            RECT 15.195 6.445 15.355 7.12 ;
            RECT 15.705 5.875 15.865 6.705 ;
            RECT 16.215 6.445 16.375 7.12 ;
            RECT 16.725 5.875 16.885 6.705 ;
            RECT 17.235 6.445 17.395 7.12 ;
            RECT 17.745 5.875 17.905 6.705 ;
            RECT 18.255 6.445 18.415 7.12 ;
            RECT 18.765 5.875 18.925 6.705 ;
            RECT 19.275 6.445 19.435 7.12 ;
            RECT 19.785 5.875 19.945 6.705 ;
            RECT 20.295 6.445 20.455 7.12 ;
            RECT 20.805 5.875 20.965 6.705 ;
            RECT 21.315 6.445 21.475 7.12 ;
            RECT 21.825 5.875 21.985 6.705 ;
            RECT 22.335 6.445 22.495 7.12 ;
            RECT 22.845 5.875 23.005 6.705 ;
            RECT 23.355 6.445 23.515 7.12 ;
            RECT 23.865 5.875 24.025 6.705 ;
            RECT 24.375 6.445 24.535 7.12 ;
            RECT 24.885 5.875 25.045 6.705 ;
            RECT 25.395 6.445 25.555 7.12 ;
            RECT 25.905 5.875 26.065 6.705 ;
            RECT 26.415 6.445 26.575 7.12 ;
            RECT 26.925 5.875 27.085 6.705 ;
            RECT 27.435 6.445 27.595 7.12 ;
            RECT 27.945 5.875 28.105 6.705 ;
            RECT 28.455 6.445 28.615 7.12 ;
            RECT 28.965 5.875 29.125 6.705 ;
            RECT 29.475 6.445 29.635 7.12 ;
            RECT 29.985 5.875 30.145 6.705 ;
            RECT 30.495 6.445 30.655 7.12 ;
            RECT 31.005 5.875 31.165 6.705 ;
            RECT 31.515 6.445 31.675 7.12 ;
            RECT 32.025 5.875 32.185 6.705 ;
            RECT 32.535 6.445 32.695 7.12 ;
            RECT 33.045 5.875 33.205 6.705 ;
            RECT 33.555 6.445 33.715 7.12 ;
            RECT 1.425 5.875 33.205 6.085 ;
            RECT 0.915 6.91 33.715 7.12 ;
            RECT 34.415 5.875 34.845 6.085 ;
            RECT 34.515 6.445 34.675 7.12 ;
            RECT 35.025 5.875 35.185 6.705 ;
            RECT 35.535 6.445 35.695 7.12 ;
            RECT 36.045 5.875 36.205 6.705 ;
            RECT 36.555 6.445 36.715 7.12 ;
            RECT 37.065 5.875 37.225 6.705 ;
            RECT 37.575 6.445 37.735 7.12 ;
            RECT 38.085 5.875 38.245 6.705 ;
            RECT 38.595 6.445 38.755 7.12 ;
            RECT 39.105 5.875 39.265 6.705 ;
            RECT 39.615 6.445 39.775 7.12 ;
            RECT 40.125 5.875 40.285 6.705 ;
            RECT 40.635 6.445 40.795 7.12 ;
            RECT 41.145 5.875 41.305 6.705 ;
            RECT 41.655 6.445 41.815 7.12 ;
            RECT 42.165 5.875 42.325 6.705 ;
            RECT 42.675 6.445 42.835 7.12 ;
            RECT 43.185 5.875 43.345 6.705 ;
            RECT 43.695 6.445 43.855 7.12 ;
            RECT 44.205 5.875 44.365 6.705 ;
            RECT 44.715 6.445 44.875 7.12 ;
            RECT 45.225 5.875 45.385 6.705 ;
            RECT 45.735 6.445 45.895 7.12 ;
            RECT 46.245 5.875 46.405 6.705 ;
            RECT 46.755 6.445 46.915 7.12 ;
            RECT 47.265 5.875 47.425 6.705 ;
            RECT 47.775 6.445 47.935 7.12 ;
            RECT 48.285 5.875 48.445 6.705 ;
            RECT 48.795 6.445 48.955 7.12 ;
            RECT 49.305 5.875 49.465 6.705 ;
            RECT 49.815 6.445 49.975 7.12 ;
            RECT 50.325 5.875 50.485 6.705 ;
            RECT 50.835 6.445 50.995 7.12 ;
            RECT 51.345 5.875 51.505 6.705 ;
            RECT 51.855 6.445 52.015 7.12 ;
            RECT 52.365 5.875 52.525 6.705 ;
            RECT 52.875 6.445 53.035 7.12 ;
            RECT 53.385 5.875 53.545 6.705 ;
            RECT 53.895 6.445 54.055 7.12 ;
            RECT 54.405 5.875 54.565 6.705 ;
            RECT 54.915 6.445 55.075 7.12 ;
            RECT 55.425 5.875 55.585 6.705 ;
            RECT 55.935 6.445 56.095 7.12 ;
            RECT 56.445 5.875 56.605 6.705 ;
            RECT 56.955 6.445 57.115 7.12 ;
            RECT 57.465 5.875 57.625 6.705 ;
            RECT 57.975 6.445 58.135 7.12 ;
            RECT 58.485 5.875 58.645 6.705 ;
            RECT 58.995 6.445 59.155 7.12 ;
            RECT 59.505 5.875 59.665 6.705 ;
            RECT 60.015 6.445 60.175 7.12 ;
            RECT 60.525 5.875 60.685 6.705 ;
            RECT 61.035 6.445 61.195 7.12 ;
            RECT 61.545 5.875 61.705 6.705 ;
            RECT 62.055 6.445 62.215 7.12 ;
            RECT 62.565 5.875 62.725 6.705 ;
            RECT 63.075 6.445 63.235 7.12 ;
            RECT 63.585 5.875 63.745 6.705 ;
            RECT 64.095 6.445 64.255 7.12 ;
            RECT 64.605 5.875 64.765 6.705 ;
            RECT 65.115 6.445 65.275 7.12 ;
            RECT 65.625 5.875 65.785 6.705 ;
            RECT 66.135 6.445 66.295 7.12 ;
            RECT 66.645 5.875 66.805 6.705 ;
            RECT 67.155 6.445 67.315 7.12 ;
            RECT 35.025 5.875 66.805 6.085 ;
            RECT 34.515 6.91 67.315 7.12 ;
            RECT 68.015 5.875 68.445 6.085 ;
            RECT 68.115 6.445 68.275 7.12 ;
            RECT 68.625 5.875 68.785 6.705 ;
            RECT 69.135 6.445 69.295 7.12 ;
            RECT 69.645 5.875 69.805 6.705 ;
            RECT 70.155 6.445 70.315 7.12 ;
            RECT 70.665 5.875 70.825 6.705 ;
            RECT 71.175 6.445 71.335 7.12 ;
            RECT 71.685 5.875 71.845 6.705 ;
            RECT 72.195 6.445 72.355 7.12 ;
            RECT 72.705 5.875 72.865 6.705 ;
            RECT 73.215 6.445 73.375 7.12 ;
            RECT 73.725 5.875 73.885 6.705 ;
            RECT 74.235 6.445 74.395 7.12 ;
            RECT 74.745 5.875 74.905 6.705 ;
            RECT 75.255 6.445 75.415 7.12 ;
            RECT 75.765 5.875 75.925 6.705 ;
            RECT 76.275 6.445 76.435 7.12 ;
            RECT 76.785 5.875 76.945 6.705 ;
            RECT 77.295 6.445 77.455 7.12 ;
            RECT 77.805 5.875 77.965 6.705 ;
            RECT 78.315 6.445 78.475 7.12 ;
            RECT 78.825 5.875 78.985 6.705 ;
            RECT 79.335 6.445 79.495 7.12 ;
            RECT 79.845 5.875 80.005 6.705 ;
            RECT 80.355 6.445 80.515 7.12 ;
            RECT 80.865 5.875 81.025 6.705 ;
            RECT 81.375 6.445 81.535 7.12 ;
            RECT 81.885 5.875 82.045 6.705 ;
            RECT 82.395 6.445 82.555 7.12 ;
            RECT 82.905 5.875 83.065 6.705 ;
            RECT 83.415 6.445 83.575 7.12 ;
            RECT 83.925 5.875 84.085 6.705 ;
            RECT 84.435 6.445 84.595 7.12 ;
            RECT 84.945 5.875 85.105 6.705 ;
            RECT 85.455 6.445 85.615 7.12 ;
            RECT 85.965 5.875 86.125 6.705 ;
            RECT 86.475 6.445 86.635 7.12 ;
            RECT 86.985 5.875 87.145 6.705 ;
            RECT 87.495 6.445 87.655 7.12 ;
            RECT 88.005 5.875 88.165 6.705 ;
            RECT 88.515 6.445 88.675 7.12 ;
            RECT 89.025 5.875 89.185 6.705 ;
            RECT 89.535 6.445 89.695 7.12 ;
            RECT 90.045 5.875 90.205 6.705 ;
            RECT 90.555 6.445 90.715 7.12 ;
            RECT 91.065 5.875 91.225 6.705 ;
            RECT 91.575 6.445 91.735 7.12 ;
            RECT 92.085 5.875 92.245 6.705 ;
            RECT 92.595 6.445 92.755 7.12 ;
            RECT 93.105 5.875 93.265 6.705 ;
            RECT 93.615 6.445 93.775 7.12 ;
            RECT 94.125 5.875 94.285 6.705 ;
            RECT 94.635 6.445 94.795 7.12 ;
            RECT 95.145 5.875 95.305 6.705 ;
            RECT 95.655 6.445 95.815 7.12 ;
            RECT 96.165 5.875 96.325 6.705 ;
            RECT 96.675 6.445 96.835 7.12 ;
            RECT 97.185 5.875 97.345 6.705 ;
            RECT 97.695 6.445 97.855 7.12 ;
            RECT 98.205 5.875 98.365 6.705 ;
            RECT 98.715 6.445 98.875 7.12 ;
            RECT 99.225 5.875 99.385 6.705 ;
            RECT 99.735 6.445 99.895 7.12 ;
            RECT 100.245 5.875 100.405 6.705 ;
            RECT 100.755 6.445 100.915 7.12 ;
            RECT 68.625 5.875 100.405 6.085 ;
            RECT 68.115 6.91 100.915 7.12 ;
            RECT 101.615 5.875 102.045 6.085 ;
            RECT 101.715 6.445 101.875 7.12 ;
            RECT 102.225 5.875 102.385 6.705 ;
            RECT 102.735 6.445 102.895 7.12 ;
            RECT 103.245 5.875 103.405 6.705 ;
            RECT 103.755 6.445 103.915 7.12 ;
            RECT 104.265 5.875 104.425 6.705 ;
            RECT 104.775 6.445 104.935 7.12 ;
            RECT 105.285 5.875 105.445 6.705 ;
            RECT 105.795 6.445 105.955 7.12 ;
            RECT 106.305 5.875 106.465 6.705 ;
            RECT 106.815 6.445 106.975 7.12 ;
            RECT 107.325 5.875 107.485 6.705 ;
            RECT 107.835 6.445 107.995 7.12 ;
            RECT 108.345 5.875 108.505 6.705 ;
            RECT 108.855 6.445 109.015 7.12 ;
            RECT 109.365 5.875 109.525 6.705 ;
            RECT 109.875 6.445 110.035 7.12 ;
            RECT 110.385 5.875 110.545 6.705 ;
            RECT 110.895 6.445 111.055 7.12 ;
            RECT 111.405 5.875 111.565 6.705 ;
            RECT 111.915 6.445 112.075 7.12 ;
            RECT 112.425 5.875 112.585 6.705 ;
            RECT 112.935 6.445 113.095 7.12 ;
            RECT 113.445 5.875 113.605 6.705 ;
            RECT 113.955 6.445 114.115 7.12 ;
            RECT 114.465 5.875 114.625 6.705 ;
            RECT 114.975 6.445 115.135 7.12 ;
            RECT 115.485 5.875 115.645 6.705 ;
            RECT 115.995 6.445 116.155 7.12 ;
            RECT 116.505 5.875 116.665 6.705 ;
            RECT 117.015 6.445 117.175 7.12 ;
            RECT 117.525 5.875 117.685 6.705 ;
            RECT 118.035 6.445 118.195 7.12 ;
            RECT 118.545 5.875 118.705 6.705 ;
            RECT 119.055 6.445 119.215 7.12 ;
            RECT 119.565 5.875 119.725 6.705 ;
            RECT 120.075 6.445 120.235 7.12 ;
            RECT 120.585 5.875 120.745 6.705 ;
            RECT 121.095 6.445 121.255 7.12 ;
            RECT 121.605 5.875 121.765 6.705 ;
            RECT 122.115 6.445 122.275 7.12 ;
            RECT 122.625 5.875 122.785 6.705 ;
            RECT 123.135 6.445 123.295 7.12 ;
            RECT 123.645 5.875 123.805 6.705 ;
            RECT 124.155 6.445 124.315 7.12 ;
            RECT 124.665 5.875 124.825 6.705 ;
            RECT 125.175 6.445 125.335 7.12 ;
            RECT 125.685 5.875 125.845 6.705 ;
            RECT 126.195 6.445 126.355 7.12 ;
            RECT 126.705 5.875 126.865 6.705 ;
            RECT 127.215 6.445 127.375 7.12 ;
            RECT 127.725 5.875 127.885 6.705 ;
            RECT 128.235 6.445 128.395 7.12 ;
            RECT 128.745 5.875 128.905 6.705 ;
            RECT 129.255 6.445 129.415 7.12 ;
            RECT 129.765 5.875 129.925 6.705 ;
            RECT 130.275 6.445 130.435 7.12 ;
            RECT 130.785 5.875 130.945 6.705 ;
            RECT 131.295 6.445 131.455 7.12 ;
            RECT 131.805 5.875 131.965 6.705 ;
            RECT 132.315 6.445 132.475 7.12 ;
            RECT 132.825 5.875 132.985 6.705 ;
            RECT 133.335 6.445 133.495 7.12 ;
            RECT 133.845 5.875 134.005 6.705 ;
            RECT 134.355 6.445 134.515 7.12 ;
            RECT 102.225 5.875 134.005 6.085 ;
            RECT 101.715 6.91 134.515 7.12 ;
            RECT 135.215 5.875 135.645 6.085 ;
            RECT 135.315 6.415 135.475 7.12 ;
            RECT 135.825 5.875 135.985 6.675 ;
            RECT 136.335 6.415 136.495 7.12 ;
            RECT 136.845 5.875 137.005 6.675 ;
            RECT 137.355 6.415 137.515 7.12 ;
            RECT 137.865 5.875 138.025 6.675 ;
            RECT 138.375 6.415 138.535 7.12 ;
            RECT 138.885 5.875 139.045 6.675 ;
            RECT 139.395 6.415 139.555 7.12 ;
            RECT 139.905 5.875 140.065 6.675 ;
            RECT 140.415 6.415 140.575 7.12 ;
            RECT 140.925 5.875 141.085 6.675 ;
            RECT 141.435 6.415 141.595 7.12 ;
            RECT 141.945 5.875 142.105 6.675 ;
            RECT 142.455 6.415 142.615 7.12 ;
            RECT 142.965 5.875 143.125 6.675 ;
            RECT 143.475 6.415 143.635 7.12 ;
            RECT 143.985 5.875 144.145 6.675 ;
            RECT 144.495 6.415 144.655 7.12 ;
            RECT 145.005 5.875 145.165 6.675 ;
            RECT 145.515 6.415 145.675 7.12 ;
            RECT 146.025 5.875 146.185 6.675 ;
            RECT 146.535 6.415 146.695 7.12 ;
            RECT 147.045 5.875 147.205 6.675 ;
            RECT 147.555 6.415 147.715 7.12 ;
            RECT 148.065 5.875 148.225 6.675 ;
            RECT 148.575 6.415 148.735 7.12 ;
            RECT 149.085 5.875 149.245 6.675 ;
            RECT 149.595 6.415 149.755 7.12 ;
            RECT 150.105 5.875 150.265 6.675 ;
            RECT 150.615 6.415 150.775 7.12 ;
            RECT 151.125 5.875 151.285 6.675 ;
            RECT 151.635 6.415 151.795 7.12 ;
            RECT 152.145 5.875 152.305 6.675 ;
            RECT 152.655 6.415 152.815 7.12 ;
            RECT 153.165 5.875 153.325 6.675 ;
            RECT 153.675 6.415 153.835 7.12 ;
            RECT 154.185 5.875 154.345 6.675 ;
            RECT 154.695 6.415 154.855 7.12 ;
            RECT 155.205 5.875 155.365 6.675 ;
            RECT 155.715 6.415 155.875 7.12 ;
            RECT 156.225 5.875 156.385 6.675 ;
            RECT 156.735 6.415 156.895 7.12 ;
            RECT 157.245 5.875 157.405 6.675 ;
            RECT 157.755 6.415 157.915 7.12 ;
            RECT 158.265 5.875 158.425 6.675 ;
            RECT 158.775 6.415 158.935 7.12 ;
            RECT 159.285 5.875 159.445 6.675 ;
            RECT 159.795 6.415 159.955 7.12 ;
            RECT 135.825 5.875 159.445 6.085 ;
            RECT 135.315 6.91 159.955 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 2.545 4.38 2.705 5.26 ;
            RECT 3.665 4.38 3.825 5.26 ;
            RECT 4.785 4.38 4.945 5.26 ;
            RECT 1.425 5.05 4.945 5.26 ;
            RECT 160.655 5.875 161.085 6.085 ;
            RECT 160.755 6.415 160.915 7.12 ;
            RECT 161.265 5.875 161.425 6.675 ;
            RECT 161.775 6.415 161.935 7.12 ;
            RECT 162.285 5.875 162.445 6.675 ;
            RECT 162.795 6.415 162.955 7.12 ;
            RECT 163.305 5.875 163.465 6.675 ;
            RECT 163.815 6.415 163.975 7.12 ;
            RECT 164.325 5.875 164.485 6.675 ;
            RECT 164.835 6.415 164.995 7.12 ;
            RECT 165.345 5.875 165.505 6.675 ;
            RECT 165.855 6.415 166.015 7.12 ;
            RECT 166.365 5.875 166.525 6.675 ;
            RECT 166.875 6.415 167.035 7.12 ;
            RECT 167.385 5.875 167.545 6.675 ;
            RECT 167.895 6.415 168.055 7.12 ;
            RECT 168.405 5.875 168.565 6.675 ;
            RECT 168.915 6.415 169.075 7.12 ;
            RECT 169.425 5.875 169.585 6.675 ;
            RECT 169.935 6.415 170.095 7.12 ;
            RECT 170.445 5.875 170.605 6.675 ;
            RECT 170.955 6.415 171.115 7.12 ;
            RECT 171.465 5.875 171.625 6.675 ;
            RECT 171.975 6.415 172.135 7.12 ;
            RECT 172.485 5.875 172.645 6.675 ;
            RECT 172.995 6.415 173.155 7.12 ;
            RECT 173.505 5.875 173.665 6.675 ;
            RECT 174.015 6.415 174.175 7.12 ;
            RECT 174.525 5.875 174.685 6.675 ;
            RECT 175.035 6.415 175.195 7.12 ;
            RECT 175.545 5.875 175.705 6.675 ;
            RECT 176.055 6.415 176.215 7.12 ;
            RECT 176.565 5.875 176.725 6.675 ;
            RECT 177.075 6.415 177.235 7.12 ;
            RECT 177.585 5.875 177.745 6.675 ;
            RECT 178.095 6.415 178.255 7.12 ;
            RECT 178.605 5.875 178.765 6.675 ;
            RECT 179.115 6.415 179.275 7.12 ;
            RECT 179.625 5.875 179.785 6.675 ;
            RECT 180.135 6.415 180.295 7.12 ;
            RECT 180.645 5.875 180.805 6.675 ;
            RECT 181.155 6.415 181.315 7.12 ;
            RECT 181.665 5.875 181.825 6.675 ;
            RECT 182.175 6.415 182.335 7.12 ;
            RECT 182.685 5.875 182.845 6.675 ;
            RECT 183.195 6.415 183.355 7.12 ;
            RECT 183.705 5.875 183.865 6.675 ;
            RECT 184.215 6.415 184.375 7.12 ;
            RECT 184.725 5.875 184.885 6.675 ;
            RECT 185.235 6.415 185.395 7.12 ;
            RECT 161.265 5.875 184.885 6.085 ;
            RECT 160.755 6.91 185.395 7.12 ;
            RECT 6.095 5.05 6.525 5.26 ;
            RECT 6.705 4.38 6.865 5.26 ;
            RECT 7.825 4.38 7.985 5.26 ;
            RECT 8.945 4.38 9.105 5.26 ;
            RECT 10.065 4.38 10.225 5.26 ;
            RECT 6.705 5.05 10.225 5.26 ;
            RECT 178.415 1.475 178.845 1.685 ;
            RECT 178.755 0.44 178.915 1.115 ;
            RECT 179.265 0.855 179.425 1.685 ;
            RECT 179.775 0.44 179.935 1.115 ;
            RECT 180.285 0.855 180.445 1.685 ;
            RECT 180.795 0.44 180.955 1.115 ;
            RECT 181.305 0.855 181.465 1.685 ;
            RECT 181.815 0.44 181.975 1.115 ;
            RECT 182.325 0.855 182.485 1.685 ;
            RECT 182.835 0.44 182.995 1.115 ;
            RECT 183.345 0.855 183.505 1.685 ;
            RECT 183.855 0.44 184.015 1.115 ;
            RECT 184.365 0.855 184.525 1.685 ;
            RECT 184.875 0.44 185.035 1.115 ;
            RECT 185.385 0.855 185.545 1.685 ;
            RECT 185.895 0.44 186.055 1.115 ;
            RECT 186.405 0.855 186.565 1.685 ;
            RECT 186.915 0.44 187.075 1.115 ;
            RECT 187.425 0.855 187.585 1.685 ;
            RECT 187.935 0.44 188.095 1.115 ;
            RECT 188.445 0.855 188.605 1.685 ;
            RECT 188.955 0.44 189.115 1.115 ;
            RECT 189.465 0.855 189.625 1.685 ;
            RECT 189.975 0.44 190.135 1.115 ;
            RECT 190.485 0.855 190.645 1.685 ;
            RECT 190.995 0.44 191.155 1.115 ;
            RECT 191.505 0.855 191.665 1.685 ;
            RECT 192.015 0.44 192.175 1.115 ;
            RECT 192.525 0.855 192.685 1.685 ;
            RECT 193.035 0.44 193.195 1.115 ;
            RECT 193.545 0.855 193.705 1.685 ;
            RECT 194.055 0.44 194.215 1.115 ;
            RECT 194.565 0.855 194.725 1.685 ;
            RECT 195.075 0.44 195.235 1.115 ;
            RECT 195.585 0.855 195.745 1.685 ;
            RECT 196.095 0.44 196.255 1.115 ;
            RECT 196.605 0.855 196.765 1.685 ;
            RECT 197.115 0.44 197.275 1.115 ;
            RECT 197.625 0.855 197.785 1.685 ;
            RECT 198.135 0.44 198.295 1.115 ;
            RECT 198.645 0.855 198.805 1.685 ;
            RECT 199.155 0.44 199.315 1.115 ;
            RECT 199.665 0.855 199.825 1.685 ;
            RECT 200.175 0.44 200.335 1.115 ;
            RECT 200.685 0.855 200.845 1.685 ;
            RECT 201.195 0.44 201.355 1.115 ;
            RECT 201.705 0.855 201.865 1.685 ;
            RECT 202.215 0.44 202.375 1.115 ;
            RECT 202.725 0.855 202.885 1.685 ;
            RECT 203.235 0.44 203.395 1.115 ;
            RECT 203.745 0.855 203.905 1.685 ;
            RECT 204.255 0.44 204.415 1.115 ;
            RECT 204.765 0.855 204.925 1.685 ;
            RECT 205.275 0.44 205.435 1.115 ;
            RECT 205.785 0.855 205.945 1.685 ;
            RECT 206.295 0.44 206.455 1.115 ;
            RECT 206.805 0.855 206.965 1.685 ;
            RECT 207.315 0.44 207.475 1.115 ;
            RECT 207.825 0.855 207.985 1.685 ;
            RECT 208.335 0.44 208.495 1.115 ;
            RECT 208.845 0.855 209.005 1.685 ;
            RECT 209.355 0.44 209.515 1.115 ;
            RECT 209.865 0.855 210.025 1.685 ;
            RECT 210.375 0.44 210.535 1.115 ;
            RECT 210.885 0.855 211.045 1.685 ;
            RECT 211.395 0.44 211.555 1.115 ;
            RECT 179.265 1.475 211.045 1.685 ;
            RECT 178.755 0.44 211.555 0.65 ;
            RECT 212.015 1.475 212.445 1.685 ;
            RECT 212.355 0.44 212.515 1.115 ;
            RECT 212.865 0.855 213.025 1.685 ;
            RECT 213.375 0.44 213.535 1.115 ;
            RECT 213.885 0.855 214.045 1.685 ;
            RECT 214.395 0.44 214.555 1.115 ;
            RECT 214.905 0.855 215.065 1.685 ;
            RECT 215.415 0.44 215.575 1.115 ;
            RECT 215.925 0.855 216.085 1.685 ;
            RECT 216.435 0.44 216.595 1.115 ;
            RECT 216.945 0.855 217.105 1.685 ;
            RECT 217.455 0.44 217.615 1.115 ;
            RECT 217.965 0.855 218.125 1.685 ;
            RECT 218.475 0.44 218.635 1.115 ;
            RECT 218.985 0.855 219.145 1.685 ;
            RECT 219.495 0.44 219.655 1.115 ;
            RECT 220.005 0.855 220.165 1.685 ;
            RECT 220.515 0.44 220.675 1.115 ;
            RECT 221.025 0.855 221.185 1.685 ;
            RECT 221.535 0.44 221.695 1.115 ;
            RECT 222.045 0.855 222.205 1.685 ;
            RECT 222.555 0.44 222.715 1.115 ;
            RECT 223.065 0.855 223.225 1.685 ;
            RECT 223.575 0.44 223.735 1.115 ;
            RECT 224.085 0.855 224.245 1.685 ;
            RECT 224.595 0.44 224.755 1.115 ;
            RECT 225.105 0.855 225.265 1.685 ;
            RECT 225.615 0.44 225.775 1.115 ;
            RECT 226.125 0.855 226.285 1.685 ;
            RECT 226.635 0.44 226.795 1.115 ;
            RECT 227.145 0.855 227.305 1.685 ;
            RECT 227.655 0.44 227.815 1.115 ;
            RECT 228.165 0.855 228.325 1.685 ;
            RECT 228.675 0.44 228.835 1.115 ;
            RECT 229.185 0.855 229.345 1.685 ;
            RECT 229.695 0.44 229.855 1.115 ;
            RECT 230.205 0.855 230.365 1.685 ;
            RECT 230.715 0.44 230.875 1.115 ;
            RECT 231.225 0.855 231.385 1.685 ;
            RECT 231.735 0.44 231.895 1.115 ;
            RECT 232.245 0.855 232.405 1.685 ;
            RECT 232.755 0.44 232.915 1.115 ;
            RECT 233.265 0.855 233.425 1.685 ;
            RECT 233.775 0.44 233.935 1.115 ;
            RECT 234.285 0.855 234.445 1.685 ;
            RECT 234.795 0.44 234.955 1.115 ;
            RECT 235.305 0.855 235.465 1.685 ;
            RECT 235.815 0.44 235.975 1.115 ;
            RECT 236.325 0.855 236.485 1.685 ;
            RECT 236.835 0.44 236.995 1.115 ;
            RECT 237.345 0.855 237.505 1.685 ;
            RECT 237.855 0.44 238.015 1.115 ;
            RECT 238.365 0.855 238.525 1.685 ;
            RECT 238.875 0.44 239.035 1.115 ;
            RECT 239.385 0.855 239.545 1.685 ;
            RECT 239.895 0.44 240.055 1.115 ;
            RECT 240.405 0.855 240.565 1.685 ;
            RECT 240.915 0.44 241.075 1.115 ;
            RECT 241.425 0.855 241.585 1.685 ;
            RECT 241.935 0.44 242.095 1.115 ;
            RECT 242.445 0.855 242.605 1.685 ;
            RECT 242.955 0.44 243.115 1.115 ;
            RECT 243.465 0.855 243.625 1.685 ;
            RECT 243.975 0.44 244.135 1.115 ;
            RECT 244.485 0.855 244.645 1.685 ;
            RECT 244.995 0.44 245.155 1.115 ;
            RECT 212.865 1.475 244.645 1.685 ;
            RECT 212.355 0.44 245.155 0.65 ;
            RECT 186.095 5.875 186.525 6.085 ;
            RECT 186.195 6.415 186.355 7.12 ;
            RECT 186.705 5.875 186.865 6.675 ;
            RECT 187.215 6.415 187.375 7.12 ;
            RECT 187.725 5.875 187.885 6.675 ;
            RECT 188.235 6.415 188.395 7.12 ;
            RECT 188.745 5.875 188.905 6.675 ;
            RECT 189.255 6.415 189.415 7.12 ;
            RECT 189.765 5.875 189.925 6.675 ;
            RECT 190.275 6.415 190.435 7.12 ;
            RECT 190.785 5.875 190.945 6.675 ;
            RECT 191.295 6.415 191.455 7.12 ;
            RECT 191.805 5.875 191.965 6.675 ;
            RECT 192.315 6.415 192.475 7.12 ;
            RECT 192.825 5.875 192.985 6.675 ;
            RECT 193.335 6.415 193.495 7.12 ;
            RECT 193.845 5.875 194.005 6.675 ;
            RECT 194.355 6.415 194.515 7.12 ;
            RECT 194.865 5.875 195.025 6.675 ;
            RECT 195.375 6.415 195.535 7.12 ;
            RECT 195.885 5.875 196.045 6.675 ;
            RECT 196.395 6.415 196.555 7.12 ;
            RECT 196.905 5.875 197.065 6.675 ;
            RECT 197.415 6.415 197.575 7.12 ;
            RECT 197.925 5.875 198.085 6.675 ;
            RECT 198.435 6.415 198.595 7.12 ;
            RECT 198.945 5.875 199.105 6.675 ;
            RECT 199.455 6.415 199.615 7.12 ;
            RECT 199.965 5.875 200.125 6.675 ;
            RECT 200.475 6.415 200.635 7.12 ;
            RECT 200.985 5.875 201.145 6.675 ;
            RECT 201.495 6.415 201.655 7.12 ;
            RECT 202.005 5.875 202.165 6.675 ;
            RECT 202.515 6.415 202.675 7.12 ;
            RECT 203.025 5.875 203.185 6.675 ;
            RECT 203.535 6.415 203.695 7.12 ;
            RECT 204.045 5.875 204.205 6.675 ;
            RECT 204.555 6.415 204.715 7.12 ;
            RECT 205.065 5.875 205.225 6.675 ;
            RECT 205.575 6.415 205.735 7.12 ;
            RECT 206.085 5.875 206.245 6.675 ;
            RECT 206.595 6.415 206.755 7.12 ;
            RECT 207.105 5.875 207.265 6.675 ;
            RECT 207.615 6.415 207.775 7.12 ;
            RECT 208.125 5.875 208.285 6.675 ;
            RECT 208.635 6.415 208.795 7.12 ;
            RECT 209.145 5.875 209.305 6.675 ;
            RECT 209.655 6.415 209.815 7.12 ;
            RECT 210.165 5.875 210.325 6.675 ;
            RECT 210.675 6.415 210.835 7.12 ;
            RECT 186.705 5.875 210.325 6.085 ;
            RECT 186.195 6.91 210.835 7.12 ;
            RECT 11.375 5.05 11.805 5.26 ;
            RECT 11.985 4.38 12.145 5.26 ;
            RECT 13.105 4.38 13.265 5.26 ;
            RECT 14.225 4.38 14.385 5.26 ;
            RECT 15.345 4.38 15.505 5.26 ;
            RECT 11.985 5.05 15.505 5.26 ;
            RECT 211.535 5.875 211.965 6.085 ;
            RECT 211.635 6.415 211.795 7.12 ;
            RECT 212.145 5.875 212.305 6.675 ;
            RECT 212.655 6.415 212.815 7.12 ;
            RECT 213.165 5.875 213.325 6.675 ;
            RECT 213.675 6.415 213.835 7.12 ;
            RECT 214.185 5.875 214.345 6.675 ;
            RECT 214.695 6.415 214.855 7.12 ;
            RECT 215.205 5.875 215.365 6.675 ;
            RECT 215.715 6.415 215.875 7.12 ;
            RECT 216.225 5.875 216.385 6.675 ;
            RECT 216.735 6.415 216.895 7.12 ;
            RECT 217.245 5.875 217.405 6.675 ;
            RECT 217.755 6.415 217.915 7.12 ;
            RECT 218.265 5.875 218.425 6.675 ;
            RECT 218.775 6.415 218.935 7.12 ;
            RECT 219.285 5.875 219.445 6.675 ;
            RECT 219.795 6.415 219.955 7.12 ;
            RECT 220.305 5.875 220.465 6.675 ;
            RECT 220.815 6.415 220.975 7.12 ;
            RECT 221.325 5.875 221.485 6.675 ;
            RECT 221.835 6.415 221.995 7.12 ;
            RECT 222.345 5.875 222.505 6.675 ;
            RECT 222.855 6.415 223.015 7.12 ;
            RECT 223.365 5.875 223.525 6.675 ;
            RECT 223.875 6.415 224.035 7.12 ;
            RECT 224.385 5.875 224.545 6.675 ;
            RECT 224.895 6.415 225.055 7.12 ;
            RECT 225.405 5.875 225.565 6.675 ;
            RECT 225.915 6.415 226.075 7.12 ;
            RECT 226.425 5.875 226.585 6.675 ;
            RECT 226.935 6.415 227.095 7.12 ;
            RECT 227.445 5.875 227.605 6.675 ;
            RECT 227.955 6.415 228.115 7.12 ;
            RECT 228.465 5.875 228.625 6.675 ;
            RECT 228.975 6.415 229.135 7.12 ;
            RECT 229.485 5.875 229.645 6.675 ;
            RECT 229.995 6.415 230.155 7.12 ;
            RECT 230.505 5.875 230.665 6.675 ;
            RECT 231.015 6.415 231.175 7.12 ;
            RECT 231.525 5.875 231.685 6.675 ;
            RECT 232.035 6.415 232.195 7.12 ;
            RECT 232.545 5.875 232.705 6.675 ;
            RECT 233.055 6.415 233.215 7.12 ;
            RECT 233.565 5.875 233.725 6.675 ;
            RECT 234.075 6.415 234.235 7.12 ;
            RECT 234.585 5.875 234.745 6.675 ;
            RECT 235.095 6.415 235.255 7.12 ;
            RECT 235.605 5.875 235.765 6.675 ;
            RECT 236.115 6.415 236.275 7.12 ;
            RECT 212.145 5.875 235.765 6.085 ;
            RECT 211.635 6.91 236.275 7.12 ;
            RECT 16.655 5.05 17.085 5.26 ;
            RECT 17.265 4.38 17.425 5.26 ;
            RECT 18.385 4.38 18.545 5.26 ;
            RECT 19.505 4.38 19.665 5.26 ;
            RECT 20.625 4.38 20.785 5.26 ;
            RECT 17.265 5.05 20.785 5.26 ;
            RECT 236.495 5.875 236.925 6.085 ;
            RECT 236.835 6.445 236.995 7.12 ;
            RECT 237.345 5.875 237.505 6.705 ;
            RECT 237.855 6.445 238.015 7.12 ;
            RECT 238.365 5.875 238.525 6.705 ;
            RECT 238.875 6.445 239.035 7.12 ;
            RECT 239.385 5.875 239.545 6.705 ;
            RECT 239.895 6.445 240.055 7.12 ;
            RECT 240.405 5.875 240.565 6.705 ;
            RECT 240.915 6.445 241.075 7.12 ;
            RECT 241.425 5.875 241.585 6.705 ;
            RECT 241.935 6.445 242.095 7.12 ;
            RECT 242.445 5.875 242.605 6.705 ;
            RECT 242.955 6.445 243.115 7.12 ;
            RECT 243.465 5.875 243.625 6.705 ;
            RECT 243.975 6.445 244.135 7.12 ;
            RECT 244.485 5.875 244.645 6.705 ;
            RECT 244.995 6.445 245.155 7.12 ;
            RECT 245.505 5.875 245.665 6.705 ;
            RECT 246.015 6.445 246.175 7.12 ;
            RECT 246.525 5.875 246.685 6.705 ;
            RECT 247.035 6.445 247.195 7.12 ;
            RECT 247.545 5.875 247.705 6.705 ;
            RECT 248.055 6.445 248.215 7.12 ;
            RECT 248.565 5.875 248.725 6.705 ;
            RECT 249.075 6.445 249.235 7.12 ;
            RECT 249.585 5.875 249.745 6.705 ;
            RECT 250.095 6.445 250.255 7.12 ;
            RECT 250.605 5.875 250.765 6.705 ;
            RECT 251.115 6.445 251.275 7.12 ;
            RECT 251.625 5.875 251.785 6.705 ;
            RECT 252.135 6.445 252.295 7.12 ;
            RECT 252.645 5.875 252.805 6.705 ;
            RECT 253.155 6.445 253.315 7.12 ;
            RECT 253.665 5.875 253.825 6.705 ;
            RECT 254.175 6.445 254.335 7.12 ;
            RECT 254.685 5.875 254.845 6.705 ;
            RECT 255.195 6.445 255.355 7.12 ;
            RECT 255.705 5.875 255.865 6.705 ;
            RECT 256.215 6.445 256.375 7.12 ;
            RECT 256.725 5.875 256.885 6.705 ;
            RECT 257.235 6.445 257.395 7.12 ;
            RECT 257.745 5.875 257.905 6.705 ;
            RECT 258.255 6.445 258.415 7.12 ;
            RECT 258.765 5.875 258.925 6.705 ;
            RECT 259.275 6.445 259.435 7.12 ;
            RECT 259.785 5.875 259.945 6.705 ;
            RECT 260.295 6.445 260.455 7.12 ;
            RECT 260.805 5.875 260.965 6.705 ;
            RECT 261.315 6.445 261.475 7.12 ;
            RECT 261.825 5.875 261.985 6.705 ;
            RECT 262.335 6.445 262.495 7.12 ;
            RECT 262.845 5.875 263.005 6.705 ;
            RECT 263.355 6.445 263.515 7.12 ;
            RECT 263.865 5.875 264.025 6.705 ;
            RECT 264.375 6.445 264.535 7.12 ;
            RECT 264.885 5.875 265.045 6.705 ;
            RECT 265.395 6.445 265.555 7.12 ;
            RECT 265.905 5.875 266.065 6.705 ;
            RECT 266.415 6.445 266.575 7.12 ;
            RECT 266.925 5.875 267.085 6.705 ;
            RECT 267.435 6.445 267.595 7.12 ;
            RECT 267.945 5.875 268.105 6.705 ;
            RECT 268.455 6.445 268.615 7.12 ;
            RECT 268.965 5.875 269.125 6.705 ;
            RECT 269.475 6.445 269.635 7.12 ;
            RECT 237.345 5.875 269.125 6.085 ;
            RECT 236.835 6.91 269.635 7.12 ;
            RECT 270.095 5.875 270.525 6.085 ;
            RECT 270.435 6.445 270.595 7.12 ;
            RECT 270.945 5.875 271.105 6.705 ;
            RECT 271.455 6.445 271.615 7.12 ;
            RECT 271.965 5.875 272.125 6.705 ;
            RECT 272.475 6.445 272.635 7.12 ;
            RECT 272.985 5.875 273.145 6.705 ;
            RECT 273.495 6.445 273.655 7.12 ;
            RECT 274.005 5.875 274.165 6.705 ;
            RECT 274.515 6.445 274.675 7.12 ;
            RECT 275.025 5.875 275.185 6.705 ;
            RECT 275.535 6.445 275.695 7.12 ;
            RECT 276.045 5.875 276.205 6.705 ;
            RECT 276.555 6.445 276.715 7.12 ;
            RECT 277.065 5.875 277.225 6.705 ;
            RECT 277.575 6.445 277.735 7.12 ;
            RECT 278.085 5.875 278.245 6.705 ;
            RECT 278.595 6.445 278.755 7.12 ;
            RECT 279.105 5.875 279.265 6.705 ;
            RECT 279.615 6.445 279.775 7.12 ;
            RECT 280.125 5.875 280.285 6.705 ;
            RECT 280.635 6.445 280.795 7.12 ;
            RECT 281.145 5.875 281.305 6.705 ;
            RECT 281.655 6.445 281.815 7.12 ;
            RECT 282.165 5.875 282.325 6.705 ;
            RECT 282.675 6.445 282.835 7.12 ;
            RECT 283.185 5.875 283.345 6.705 ;
            RECT 283.695 6.445 283.855 7.12 ;
            RECT 284.205 5.875 284.365 6.705 ;
            RECT 284.715 6.445 284.875 7.12 ;
            RECT 285.225 5.875 285.385 6.705 ;
            RECT 285.735 6.445 285.895 7.12 ;
            RECT 286.245 5.875 286.405 6.705 ;
            RECT 286.755 6.445 286.915 7.12 ;
            RECT 287.265 5.875 287.425 6.705 ;
            RECT 287.775 6.445 287.935 7.12 ;
            RECT 288.285 5.875 288.445 6.705 ;
            RECT 288.795 6.445 288.955 7.12 ;
            RECT 289.305 5.875 289.465 6.705 ;
            RECT 289.815 6.445 289.975 7.12 ;
            RECT 290.325 5.875 290.485 6.705 ;
            RECT 290.835 6.445 290.995 7.12 ;
            RECT 291.345 5.875 291.505 6.705 ;
            RECT 291.855 6.445 292.015 7.12 ;
            RECT 292.365 5.875 292.525 6.705 ;
            RECT 292.875 6.445 293.035 7.12 ;
            RECT 293.385 5.875 293.545 6.705 ;
            RECT 293.895 6.445 294.055 7.12 ;
            RECT 294.405 5.875 294.565 6.705 ;
            RECT 294.915 6.445 295.075 7.12 ;
            RECT 295.425 5.875 295.585 6.705 ;
            RECT 295.935 6.445 296.095 7.12 ;
            RECT 296.445 5.875 296.605 6.705 ;
            RECT 296.955 6.445 297.115 7.12 ;
            RECT 297.465 5.875 297.625 6.705 ;
            RECT 297.975 6.445 298.135 7.12 ;
            RECT 298.485 5.875 298.645 6.705 ;
            RECT 298.995 6.445 299.155 7.12 ;
            RECT 299.505 5.875 299.665 6.705 ;
            RECT 300.015 6.445 300.175 7.12 ;
            RECT 300.525 5.875 300.685 6.705 ;
            RECT 301.035 6.445 301.195 7.12 ;
            RECT 301.545 5.875 301.705 6.705 ;
            RECT 302.055 6.445 302.215 7.12 ;
            RECT 302.565 5.875 302.725 6.705 ;
            RECT 303.075 6.445 303.235 7.12 ;
            RECT 270.945 5.875 302.725 6.085 ;
            RECT 270.435 6.91 303.235 7.12 ;
        LAYER Metal2 ;
            RECT 34.46 4.475 34.66 6.125 ;
            RECT 101.66 4.475 101.86 6.125 ;
            RECT 149.66 4.345 149.86 5.605 ;
            RECT 0.86 5.735 1.06 7.285 ;
            RECT 68.06 5.735 68.26 7.285 ;
            RECT 150.62 3.215 150.82 7.285 ;
            RECT 148.22 4.345 148.42 4.765 ;
            RECT 157.82 4.475 158.02 5.605 ;
            RECT 160.7 5.315 160.9 6.125 ;
            RECT 135.26 3.215 135.46 6.125 ;
            RECT 32.54 4.055 32.74 6.125 ;
            RECT 178.94 0.275 179.14 4.345 ;
            RECT 212.54 0.275 212.74 1.405 ;
            RECT 133.34 4.895 133.54 6.125 ;
            RECT 237.02 4.895 237.22 7.285 ;
            RECT 270.62 6.155 270.82 7.285 ;
            RECT 4.7 3.635 4.9 5.3 ;
            RECT 158.78 3.635 158.98 6.125 ;
            RECT 210.62 1.27 210.82 1.99 ;
            RECT 211.58 1.535 211.78 6.125 ;
            RECT 212.06 1.27 212.26 1.99 ;
            RECT 0.38 2.375 0.58 6.445 ;
            RECT 7.1 4.895 7.3 6.865 ;
            RECT 151.58 6.57 151.78 7.29 ;
            RECT 161.66 5.735 161.86 7.285 ;
            RECT 178.46 1.435 178.66 2.665 ;
            RECT 186.14 5.735 186.34 7.285 ;
            RECT 213.02 1.435 213.22 7.285 ;
            RECT 15.26 1.955 15.46 5.3 ;
            RECT 209.66 1.955 209.86 6.125 ;
            RECT 232.22 1.955 232.42 3.215 ;
            RECT 232.22 4.345 232.42 4.765 ;
            RECT 237.5 4.475 237.7 6.125 ;
            RECT 270.14 5.57 270.34 6.29 ;
            RECT 14.3 0.695 14.5 6.025 ;
            RECT 17.66 4.895 17.86 6.025 ;
            RECT 231.26 4.345 231.46 6.865 ;
            RECT 236.54 5.735 236.74 7.285 ;
            RECT 271.1 0.695 271.3 7.285 ;
            RECT 2.3 1.435 2.5 7.285 ;
            RECT 34.94 5.315 35.14 7.285 ;
            RECT 91.58 1.435 91.78 7.285 ;
            RECT 102.14 4.895 102.34 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 90.62 0.275 90.82 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 6.14 2.795 6.34 5.3 ;
            RECT 11.42 2.795 11.62 5.3 ;
            RECT 16.7 2.795 16.9 5.3 ;
            RECT 66.14 5.57 66.34 6.29 ;
            RECT 159.26 5.735 159.46 7.285 ;
            RECT 161.18 6.57 161.38 7.29 ;
            RECT 99.74 5.73 99.94 6.45 ;
            RECT 210.14 6.155 210.34 7.285 ;
            RECT 212.06 6.57 212.26 7.29 ;
        LAYER Metal3 ;
            RECT 34.415 4.52 101.905 4.72 ;
            RECT 101.615 5.36 149.905 5.56 ;
            RECT 149.135 3.26 150.865 3.46 ;
            RECT 0.815 7.04 150.865 7.24 ;
            RECT 148.175 4.52 158.065 4.72 ;
            RECT 157.775 5.36 160.945 5.56 ;
            RECT 135.215 3.26 147.985 3.46 ;
            RECT 178.895 1.16 212.785 1.36 ;
            RECT 32.495 4.1 179.185 4.3 ;
            RECT 133.295 4.94 237.265 5.14 ;
            RECT 236.975 6.2 270.865 6.4 ;
            RECT 210.575 1.58 212.305 1.78 ;
            RECT 4.655 3.68 159.025 3.88 ;
            RECT 158.735 4.52 211.825 4.72 ;
            RECT 0.335 2.42 178.705 2.62 ;
            RECT 161.615 5.78 186.385 5.98 ;
            RECT 0.335 6.2 7.345 6.4 ;
            RECT 7.055 6.62 151.825 6.82 ;
            RECT 151.535 7.04 161.905 7.24 ;
            RECT 186.095 7.04 213.265 7.24 ;
            RECT 15.215 2 232.465 2.2 ;
            RECT 232.175 4.52 237.745 4.72 ;
            RECT 237.455 5.78 270.385 5.98 ;
            RECT 14.255 0.74 271.345 0.94 ;
            RECT 14.255 5.78 17.905 5.98 ;
            RECT 231.215 6.62 236.785 6.82 ;
            RECT 236.495 7.04 271.345 7.24 ;
            RECT 2.255 5.36 35.185 5.56 ;
            RECT 91.535 4.94 102.385 5.14 ;
            RECT 66.095 5.78 159.505 5.98 ;
            RECT 159.215 6.62 161.425 6.82 ;
            RECT 99.695 6.2 210.385 6.4 ;
            RECT 210.095 6.62 212.305 6.82 ;
    END
END mcml_dff_x8
END LIBRARY

