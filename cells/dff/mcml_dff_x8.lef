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
    SIZE 302.4 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 145.82 3.215 146.02 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 146.3 3.215 146.5 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 147.26 3.215 147.46 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 147.74 3.215 147.94 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 229.34 3.215 229.54 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 230.3 3.215 230.5 4.345 ;
        END
    END Q_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 302.4 0.22 ;
                RECT 0 7.34 302.4 7.78 ;
                RECT 0.09 1.865 302.31 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 302.1 0 302.31 2.075 ;
                RECT 0.09 5.485 302.31 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 302.1 5.59 302.31 7.665 ;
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
                RECT 0 3.56 302.4 4 ;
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
                RECT 0 0.32 302.4 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 302.4 3.04 ;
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
            RECT 66.435 5.875 66.865 6.085 ;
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
            RECT 34.065 5.875 34.225 6.705 ;
            RECT 34.575 6.445 34.735 7.12 ;
            RECT 35.085 5.875 35.245 6.705 ;
            RECT 35.595 6.445 35.755 7.12 ;
            RECT 36.105 5.875 36.265 6.705 ;
            RECT 36.615 6.445 36.775 7.12 ;
            RECT 37.125 5.875 37.285 6.705 ;
            RECT 37.635 6.445 37.795 7.12 ;
            RECT 38.145 5.875 38.305 6.705 ;
            RECT 38.655 6.445 38.815 7.12 ;
            RECT 39.165 5.875 39.325 6.705 ;
            RECT 39.675 6.445 39.835 7.12 ;
            RECT 40.185 5.875 40.345 6.705 ;
            RECT 40.695 6.445 40.855 7.12 ;
            RECT 41.205 5.875 41.365 6.705 ;
            RECT 41.715 6.445 41.875 7.12 ;
            RECT 42.225 5.875 42.385 6.705 ;
            RECT 42.735 6.445 42.895 7.12 ;
            RECT 43.245 5.875 43.405 6.705 ;
            RECT 43.755 6.445 43.915 7.12 ;
            RECT 44.265 5.875 44.425 6.705 ;
            RECT 44.775 6.445 44.935 7.12 ;
            RECT 45.285 5.875 45.445 6.705 ;
            RECT 45.795 6.445 45.955 7.12 ;
            RECT 46.305 5.875 46.465 6.705 ;
            RECT 46.815 6.445 46.975 7.12 ;
            RECT 47.325 5.875 47.485 6.705 ;
            RECT 47.835 6.445 47.995 7.12 ;
            RECT 48.345 5.875 48.505 6.705 ;
            RECT 48.855 6.445 49.015 7.12 ;
            RECT 49.365 5.875 49.525 6.705 ;
            RECT 49.875 6.445 50.035 7.12 ;
            RECT 50.385 5.875 50.545 6.705 ;
            RECT 50.895 6.445 51.055 7.12 ;
            RECT 51.405 5.875 51.565 6.705 ;
            RECT 51.915 6.445 52.075 7.12 ;
            RECT 52.425 5.875 52.585 6.705 ;
            RECT 52.935 6.445 53.095 7.12 ;
            RECT 53.445 5.875 53.605 6.705 ;
            RECT 53.955 6.445 54.115 7.12 ;
            RECT 54.465 5.875 54.625 6.705 ;
            RECT 54.975 6.445 55.135 7.12 ;
            RECT 55.485 5.875 55.645 6.705 ;
            RECT 55.995 6.445 56.155 7.12 ;
            RECT 56.505 5.875 56.665 6.705 ;
            RECT 57.015 6.445 57.175 7.12 ;
            RECT 57.525 5.875 57.685 6.705 ;
            RECT 58.035 6.445 58.195 7.12 ;
            RECT 58.545 5.875 58.705 6.705 ;
            RECT 59.055 6.445 59.215 7.12 ;
            RECT 59.565 5.875 59.725 6.705 ;
            RECT 60.075 6.445 60.235 7.12 ;
            RECT 60.585 5.875 60.745 6.705 ;
            RECT 61.095 6.445 61.255 7.12 ;
            RECT 61.605 5.875 61.765 6.705 ;
            RECT 62.115 6.445 62.275 7.12 ;
            RECT 62.625 5.875 62.785 6.705 ;
            RECT 63.135 6.445 63.295 7.12 ;
            RECT 63.645 5.875 63.805 6.705 ;
            RECT 64.155 6.445 64.315 7.12 ;
            RECT 64.665 5.875 64.825 6.705 ;
            RECT 65.175 6.445 65.335 7.12 ;
            RECT 65.685 5.875 65.845 6.705 ;
            RECT 66.195 6.445 66.355 7.12 ;
            RECT 1.425 5.875 33.205 6.085 ;
            RECT 34.065 5.875 65.845 6.085 ;
            RECT 0.915 6.91 66.355 7.12 ;
            RECT 67.055 5.875 67.485 6.085 ;
            RECT 132.675 5.875 133.105 6.085 ;
            RECT 67.155 6.445 67.315 7.12 ;
            RECT 67.665 5.875 67.825 6.705 ;
            RECT 68.175 6.445 68.335 7.12 ;
            RECT 68.685 5.875 68.845 6.705 ;
            RECT 69.195 6.445 69.355 7.12 ;
            RECT 69.705 5.875 69.865 6.705 ;
            RECT 70.215 6.445 70.375 7.12 ;
            RECT 70.725 5.875 70.885 6.705 ;
            RECT 71.235 6.445 71.395 7.12 ;
            RECT 71.745 5.875 71.905 6.705 ;
            RECT 72.255 6.445 72.415 7.12 ;
            RECT 72.765 5.875 72.925 6.705 ;
            RECT 73.275 6.445 73.435 7.12 ;
            RECT 73.785 5.875 73.945 6.705 ;
            RECT 74.295 6.445 74.455 7.12 ;
            RECT 74.805 5.875 74.965 6.705 ;
            RECT 75.315 6.445 75.475 7.12 ;
            RECT 75.825 5.875 75.985 6.705 ;
            RECT 76.335 6.445 76.495 7.12 ;
            RECT 76.845 5.875 77.005 6.705 ;
            RECT 77.355 6.445 77.515 7.12 ;
            RECT 77.865 5.875 78.025 6.705 ;
            RECT 78.375 6.445 78.535 7.12 ;
            RECT 78.885 5.875 79.045 6.705 ;
            RECT 79.395 6.445 79.555 7.12 ;
            RECT 79.905 5.875 80.065 6.705 ;
            RECT 80.415 6.445 80.575 7.12 ;
            RECT 80.925 5.875 81.085 6.705 ;
            RECT 81.435 6.445 81.595 7.12 ;
            RECT 81.945 5.875 82.105 6.705 ;
            RECT 82.455 6.445 82.615 7.12 ;
            RECT 82.965 5.875 83.125 6.705 ;
            RECT 83.475 6.445 83.635 7.12 ;
            RECT 83.985 5.875 84.145 6.705 ;
            RECT 84.495 6.445 84.655 7.12 ;
            RECT 85.005 5.875 85.165 6.705 ;
            RECT 85.515 6.445 85.675 7.12 ;
            RECT 86.025 5.875 86.185 6.705 ;
            RECT 86.535 6.445 86.695 7.12 ;
            RECT 87.045 5.875 87.205 6.705 ;
            RECT 87.555 6.445 87.715 7.12 ;
            RECT 88.065 5.875 88.225 6.705 ;
            RECT 88.575 6.445 88.735 7.12 ;
            RECT 89.085 5.875 89.245 6.705 ;
            RECT 89.595 6.445 89.755 7.12 ;
            RECT 90.105 5.875 90.265 6.705 ;
            RECT 90.615 6.445 90.775 7.12 ;
            RECT 91.125 5.875 91.285 6.705 ;
            RECT 91.635 6.445 91.795 7.12 ;
            RECT 92.145 5.875 92.305 6.705 ;
            RECT 92.655 6.445 92.815 7.12 ;
            RECT 93.165 5.875 93.325 6.705 ;
            RECT 93.675 6.445 93.835 7.12 ;
            RECT 94.185 5.875 94.345 6.705 ;
            RECT 94.695 6.445 94.855 7.12 ;
            RECT 95.205 5.875 95.365 6.705 ;
            RECT 95.715 6.445 95.875 7.12 ;
            RECT 96.225 5.875 96.385 6.705 ;
            RECT 96.735 6.445 96.895 7.12 ;
            RECT 97.245 5.875 97.405 6.705 ;
            RECT 97.755 6.445 97.915 7.12 ;
            RECT 98.265 5.875 98.425 6.705 ;
            RECT 98.775 6.445 98.935 7.12 ;
            RECT 99.285 5.875 99.445 6.705 ;
            RECT 99.795 6.445 99.955 7.12 ;
            RECT 100.305 5.875 100.465 6.705 ;
            RECT 100.815 6.445 100.975 7.12 ;
            RECT 101.325 5.875 101.485 6.705 ;
            RECT 101.835 6.445 101.995 7.12 ;
            RECT 102.345 5.875 102.505 6.705 ;
            RECT 102.855 6.445 103.015 7.12 ;
            RECT 103.365 5.875 103.525 6.705 ;
            RECT 103.875 6.445 104.035 7.12 ;
            RECT 104.385 5.875 104.545 6.705 ;
            RECT 104.895 6.445 105.055 7.12 ;
            RECT 105.405 5.875 105.565 6.705 ;
            RECT 105.915 6.445 106.075 7.12 ;
            RECT 106.425 5.875 106.585 6.705 ;
            RECT 106.935 6.445 107.095 7.12 ;
            RECT 107.445 5.875 107.605 6.705 ;
            RECT 107.955 6.445 108.115 7.12 ;
            RECT 108.465 5.875 108.625 6.705 ;
            RECT 108.975 6.445 109.135 7.12 ;
            RECT 109.485 5.875 109.645 6.705 ;
            RECT 109.995 6.445 110.155 7.12 ;
            RECT 110.505 5.875 110.665 6.705 ;
            RECT 111.015 6.445 111.175 7.12 ;
            RECT 111.525 5.875 111.685 6.705 ;
            RECT 112.035 6.445 112.195 7.12 ;
            RECT 112.545 5.875 112.705 6.705 ;
            RECT 113.055 6.445 113.215 7.12 ;
            RECT 113.565 5.875 113.725 6.705 ;
            RECT 114.075 6.445 114.235 7.12 ;
            RECT 114.585 5.875 114.745 6.705 ;
            RECT 115.095 6.445 115.255 7.12 ;
            RECT 115.605 5.875 115.765 6.705 ;
            RECT 116.115 6.445 116.275 7.12 ;
            RECT 116.625 5.875 116.785 6.705 ;
            RECT 117.135 6.445 117.295 7.12 ;
            RECT 117.645 5.875 117.805 6.705 ;
            RECT 118.155 6.445 118.315 7.12 ;
            RECT 118.665 5.875 118.825 6.705 ;
            RECT 119.175 6.445 119.335 7.12 ;
            RECT 119.685 5.875 119.845 6.705 ;
            RECT 120.195 6.445 120.355 7.12 ;
            RECT 120.705 5.875 120.865 6.705 ;
            RECT 121.215 6.445 121.375 7.12 ;
            RECT 121.725 5.875 121.885 6.705 ;
            RECT 122.235 6.445 122.395 7.12 ;
            RECT 122.745 5.875 122.905 6.705 ;
            RECT 123.255 6.445 123.415 7.12 ;
            RECT 123.765 5.875 123.925 6.705 ;
            RECT 124.275 6.445 124.435 7.12 ;
            RECT 124.785 5.875 124.945 6.705 ;
            RECT 125.295 6.445 125.455 7.12 ;
            RECT 125.805 5.875 125.965 6.705 ;
            RECT 126.315 6.445 126.475 7.12 ;
            RECT 126.825 5.875 126.985 6.705 ;
            RECT 127.335 6.445 127.495 7.12 ;
            RECT 127.845 5.875 128.005 6.705 ;
            RECT 128.355 6.445 128.515 7.12 ;
            RECT 128.865 5.875 129.025 6.705 ;
            RECT 129.375 6.445 129.535 7.12 ;
            RECT 129.885 5.875 130.045 6.705 ;
            RECT 130.395 6.445 130.555 7.12 ;
            RECT 130.905 5.875 131.065 6.705 ;
            RECT 131.415 6.445 131.575 7.12 ;
            RECT 131.925 5.875 132.085 6.705 ;
            RECT 132.435 6.445 132.595 7.12 ;
            RECT 67.665 5.875 99.445 6.085 ;
            RECT 100.305 5.875 132.085 6.085 ;
            RECT 67.155 6.91 132.595 7.12 ;
            RECT 133.295 5.875 133.725 6.085 ;
            RECT 133.395 6.415 133.555 7.12 ;
            RECT 133.905 5.875 134.065 6.675 ;
            RECT 134.415 6.415 134.575 7.12 ;
            RECT 134.925 5.875 135.085 6.675 ;
            RECT 135.435 6.415 135.595 7.12 ;
            RECT 135.945 5.875 136.105 6.675 ;
            RECT 136.455 6.415 136.615 7.12 ;
            RECT 136.965 5.875 137.125 6.675 ;
            RECT 137.475 6.415 137.635 7.12 ;
            RECT 137.985 5.875 138.145 6.675 ;
            RECT 138.495 6.415 138.655 7.12 ;
            RECT 139.005 5.875 139.165 6.675 ;
            RECT 139.515 6.415 139.675 7.12 ;
            RECT 140.025 5.875 140.185 6.675 ;
            RECT 140.535 6.415 140.695 7.12 ;
            RECT 141.045 5.875 141.205 6.675 ;
            RECT 141.555 6.415 141.715 7.12 ;
            RECT 142.065 5.875 142.225 6.675 ;
            RECT 142.575 6.415 142.735 7.12 ;
            RECT 143.085 5.875 143.245 6.675 ;
            RECT 143.595 6.415 143.755 7.12 ;
            RECT 144.105 5.875 144.265 6.675 ;
            RECT 144.615 6.415 144.775 7.12 ;
            RECT 145.125 5.875 145.285 6.675 ;
            RECT 145.635 6.415 145.795 7.12 ;
            RECT 146.145 5.875 146.305 6.675 ;
            RECT 146.655 6.415 146.815 7.12 ;
            RECT 147.165 5.875 147.325 6.675 ;
            RECT 147.675 6.415 147.835 7.12 ;
            RECT 148.185 5.875 148.345 6.675 ;
            RECT 148.695 6.415 148.855 7.12 ;
            RECT 149.205 5.875 149.365 6.675 ;
            RECT 149.715 6.415 149.875 7.12 ;
            RECT 150.225 5.875 150.385 6.675 ;
            RECT 150.735 6.415 150.895 7.12 ;
            RECT 151.245 5.875 151.405 6.675 ;
            RECT 151.755 6.415 151.915 7.12 ;
            RECT 152.265 5.875 152.425 6.675 ;
            RECT 152.775 6.415 152.935 7.12 ;
            RECT 153.285 5.875 153.445 6.675 ;
            RECT 153.795 6.415 153.955 7.12 ;
            RECT 154.305 5.875 154.465 6.675 ;
            RECT 154.815 6.415 154.975 7.12 ;
            RECT 155.325 5.875 155.485 6.675 ;
            RECT 155.835 6.415 155.995 7.12 ;
            RECT 156.345 5.875 156.505 6.675 ;
            RECT 156.855 6.415 157.015 7.12 ;
            RECT 157.365 5.875 157.525 6.675 ;
            RECT 157.875 6.415 158.035 7.12 ;
            RECT 133.905 5.875 157.525 6.085 ;
            RECT 133.395 6.91 158.035 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 2.545 4.38 2.705 5.26 ;
            RECT 3.665 4.38 3.825 5.26 ;
            RECT 4.785 4.38 4.945 5.26 ;
            RECT 1.425 5.05 4.945 5.26 ;
            RECT 158.735 5.875 159.165 6.085 ;
            RECT 158.835 6.415 158.995 7.12 ;
            RECT 159.345 5.875 159.505 6.675 ;
            RECT 159.855 6.415 160.015 7.12 ;
            RECT 160.365 5.875 160.525 6.675 ;
            RECT 160.875 6.415 161.035 7.12 ;
            RECT 161.385 5.875 161.545 6.675 ;
            RECT 161.895 6.415 162.055 7.12 ;
            RECT 162.405 5.875 162.565 6.675 ;
            RECT 162.915 6.415 163.075 7.12 ;
            RECT 163.425 5.875 163.585 6.675 ;
            RECT 163.935 6.415 164.095 7.12 ;
            RECT 164.445 5.875 164.605 6.675 ;
            RECT 164.955 6.415 165.115 7.12 ;
            RECT 165.465 5.875 165.625 6.675 ;
            RECT 165.975 6.415 166.135 7.12 ;
            RECT 166.485 5.875 166.645 6.675 ;
            RECT 166.995 6.415 167.155 7.12 ;
            RECT 167.505 5.875 167.665 6.675 ;
            RECT 168.015 6.415 168.175 7.12 ;
            RECT 168.525 5.875 168.685 6.675 ;
            RECT 169.035 6.415 169.195 7.12 ;
            RECT 169.545 5.875 169.705 6.675 ;
            RECT 170.055 6.415 170.215 7.12 ;
            RECT 170.565 5.875 170.725 6.675 ;
            RECT 171.075 6.415 171.235 7.12 ;
            RECT 171.585 5.875 171.745 6.675 ;
            RECT 172.095 6.415 172.255 7.12 ;
            RECT 172.605 5.875 172.765 6.675 ;
            RECT 173.115 6.415 173.275 7.12 ;
            RECT 173.625 5.875 173.785 6.675 ;
            RECT 174.135 6.415 174.295 7.12 ;
            RECT 174.645 5.875 174.805 6.675 ;
            RECT 175.155 6.415 175.315 7.12 ;
            RECT 175.665 5.875 175.825 6.675 ;
            RECT 176.175 6.415 176.335 7.12 ;
            RECT 176.685 5.875 176.845 6.675 ;
            RECT 177.195 6.415 177.355 7.12 ;
            RECT 177.705 5.875 177.865 6.675 ;
            RECT 178.215 6.415 178.375 7.12 ;
            RECT 178.725 5.875 178.885 6.675 ;
            RECT 179.235 6.415 179.395 7.12 ;
            RECT 179.745 5.875 179.905 6.675 ;
            RECT 180.255 6.415 180.415 7.12 ;
            RECT 180.765 5.875 180.925 6.675 ;
            RECT 181.275 6.415 181.435 7.12 ;
            RECT 181.785 5.875 181.945 6.675 ;
            RECT 182.295 6.415 182.455 7.12 ;
            RECT 182.805 5.875 182.965 6.675 ;
            RECT 183.315 6.415 183.475 7.12 ;
            RECT 159.345 5.875 182.965 6.085 ;
            RECT 158.835 6.91 183.475 7.12 ;
            RECT 6.095 5.05 6.525 5.26 ;
            RECT 6.705 4.38 6.865 5.26 ;
            RECT 7.825 4.38 7.985 5.26 ;
            RECT 8.945 4.38 9.105 5.26 ;
            RECT 10.065 4.38 10.225 5.26 ;
            RECT 6.705 5.05 10.225 5.26 ;
            RECT 178.415 1.475 178.845 1.685 ;
            RECT 244.515 1.475 244.945 1.685 ;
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
            RECT 211.905 0.855 212.065 1.685 ;
            RECT 212.415 0.44 212.575 1.115 ;
            RECT 212.925 0.855 213.085 1.685 ;
            RECT 213.435 0.44 213.595 1.115 ;
            RECT 213.945 0.855 214.105 1.685 ;
            RECT 214.455 0.44 214.615 1.115 ;
            RECT 214.965 0.855 215.125 1.685 ;
            RECT 215.475 0.44 215.635 1.115 ;
            RECT 215.985 0.855 216.145 1.685 ;
            RECT 216.495 0.44 216.655 1.115 ;
            RECT 217.005 0.855 217.165 1.685 ;
            RECT 217.515 0.44 217.675 1.115 ;
            RECT 218.025 0.855 218.185 1.685 ;
            RECT 218.535 0.44 218.695 1.115 ;
            RECT 219.045 0.855 219.205 1.685 ;
            RECT 219.555 0.44 219.715 1.115 ;
            RECT 220.065 0.855 220.225 1.685 ;
            RECT 220.575 0.44 220.735 1.115 ;
            RECT 221.085 0.855 221.245 1.685 ;
            RECT 221.595 0.44 221.755 1.115 ;
            RECT 222.105 0.855 222.265 1.685 ;
            RECT 222.615 0.44 222.775 1.115 ;
            RECT 223.125 0.855 223.285 1.685 ;
            RECT 223.635 0.44 223.795 1.115 ;
            RECT 224.145 0.855 224.305 1.685 ;
            RECT 224.655 0.44 224.815 1.115 ;
            RECT 225.165 0.855 225.325 1.685 ;
            RECT 225.675 0.44 225.835 1.115 ;
            RECT 226.185 0.855 226.345 1.685 ;
            RECT 226.695 0.44 226.855 1.115 ;
            RECT 227.205 0.855 227.365 1.685 ;
            RECT 227.715 0.44 227.875 1.115 ;
            RECT 228.225 0.855 228.385 1.685 ;
            RECT 228.735 0.44 228.895 1.115 ;
            RECT 229.245 0.855 229.405 1.685 ;
            RECT 229.755 0.44 229.915 1.115 ;
            RECT 230.265 0.855 230.425 1.685 ;
            RECT 230.775 0.44 230.935 1.115 ;
            RECT 231.285 0.855 231.445 1.685 ;
            RECT 231.795 0.44 231.955 1.115 ;
            RECT 232.305 0.855 232.465 1.685 ;
            RECT 232.815 0.44 232.975 1.115 ;
            RECT 233.325 0.855 233.485 1.685 ;
            RECT 233.835 0.44 233.995 1.115 ;
            RECT 234.345 0.855 234.505 1.685 ;
            RECT 234.855 0.44 235.015 1.115 ;
            RECT 235.365 0.855 235.525 1.685 ;
            RECT 235.875 0.44 236.035 1.115 ;
            RECT 236.385 0.855 236.545 1.685 ;
            RECT 236.895 0.44 237.055 1.115 ;
            RECT 237.405 0.855 237.565 1.685 ;
            RECT 237.915 0.44 238.075 1.115 ;
            RECT 238.425 0.855 238.585 1.685 ;
            RECT 238.935 0.44 239.095 1.115 ;
            RECT 239.445 0.855 239.605 1.685 ;
            RECT 239.955 0.44 240.115 1.115 ;
            RECT 240.465 0.855 240.625 1.685 ;
            RECT 240.975 0.44 241.135 1.115 ;
            RECT 241.485 0.855 241.645 1.685 ;
            RECT 241.995 0.44 242.155 1.115 ;
            RECT 242.505 0.855 242.665 1.685 ;
            RECT 243.015 0.44 243.175 1.115 ;
            RECT 243.525 0.855 243.685 1.685 ;
            RECT 244.035 0.44 244.195 1.115 ;
            RECT 179.265 1.475 211.045 1.685 ;
            RECT 211.905 1.475 243.685 1.685 ;
            RECT 178.755 0.44 244.195 0.65 ;
            RECT 184.175 5.875 184.605 6.085 ;
            RECT 184.275 6.415 184.435 7.12 ;
            RECT 184.785 5.875 184.945 6.675 ;
            RECT 185.295 6.415 185.455 7.12 ;
            RECT 185.805 5.875 185.965 6.675 ;
            RECT 186.315 6.415 186.475 7.12 ;
            RECT 186.825 5.875 186.985 6.675 ;
            RECT 187.335 6.415 187.495 7.12 ;
            RECT 187.845 5.875 188.005 6.675 ;
            RECT 188.355 6.415 188.515 7.12 ;
            RECT 188.865 5.875 189.025 6.675 ;
            RECT 189.375 6.415 189.535 7.12 ;
            RECT 189.885 5.875 190.045 6.675 ;
            RECT 190.395 6.415 190.555 7.12 ;
            RECT 190.905 5.875 191.065 6.675 ;
            RECT 191.415 6.415 191.575 7.12 ;
            RECT 191.925 5.875 192.085 6.675 ;
            RECT 192.435 6.415 192.595 7.12 ;
            RECT 192.945 5.875 193.105 6.675 ;
            RECT 193.455 6.415 193.615 7.12 ;
            RECT 193.965 5.875 194.125 6.675 ;
            RECT 194.475 6.415 194.635 7.12 ;
            RECT 194.985 5.875 195.145 6.675 ;
            RECT 195.495 6.415 195.655 7.12 ;
            RECT 196.005 5.875 196.165 6.675 ;
            RECT 196.515 6.415 196.675 7.12 ;
            RECT 197.025 5.875 197.185 6.675 ;
            RECT 197.535 6.415 197.695 7.12 ;
            RECT 198.045 5.875 198.205 6.675 ;
            RECT 198.555 6.415 198.715 7.12 ;
            RECT 199.065 5.875 199.225 6.675 ;
            RECT 199.575 6.415 199.735 7.12 ;
            RECT 200.085 5.875 200.245 6.675 ;
            RECT 200.595 6.415 200.755 7.12 ;
            RECT 201.105 5.875 201.265 6.675 ;
            RECT 201.615 6.415 201.775 7.12 ;
            RECT 202.125 5.875 202.285 6.675 ;
            RECT 202.635 6.415 202.795 7.12 ;
            RECT 203.145 5.875 203.305 6.675 ;
            RECT 203.655 6.415 203.815 7.12 ;
            RECT 204.165 5.875 204.325 6.675 ;
            RECT 204.675 6.415 204.835 7.12 ;
            RECT 205.185 5.875 205.345 6.675 ;
            RECT 205.695 6.415 205.855 7.12 ;
            RECT 206.205 5.875 206.365 6.675 ;
            RECT 206.715 6.415 206.875 7.12 ;
            RECT 207.225 5.875 207.385 6.675 ;
            RECT 207.735 6.415 207.895 7.12 ;
            RECT 208.245 5.875 208.405 6.675 ;
            RECT 208.755 6.415 208.915 7.12 ;
            RECT 184.785 5.875 208.405 6.085 ;
            RECT 184.275 6.91 208.915 7.12 ;
            RECT 11.375 5.05 11.805 5.26 ;
            RECT 11.985 4.38 12.145 5.26 ;
            RECT 13.105 4.38 13.265 5.26 ;
            RECT 14.225 4.38 14.385 5.26 ;
            RECT 15.345 4.38 15.505 5.26 ;
            RECT 11.985 5.05 15.505 5.26 ;
            RECT 209.615 5.875 210.045 6.085 ;
            RECT 209.715 6.415 209.875 7.12 ;
            RECT 210.225 5.875 210.385 6.675 ;
            RECT 210.735 6.415 210.895 7.12 ;
            RECT 211.245 5.875 211.405 6.675 ;
            RECT 211.755 6.415 211.915 7.12 ;
            RECT 212.265 5.875 212.425 6.675 ;
            RECT 212.775 6.415 212.935 7.12 ;
            RECT 213.285 5.875 213.445 6.675 ;
            RECT 213.795 6.415 213.955 7.12 ;
            RECT 214.305 5.875 214.465 6.675 ;
            RECT 214.815 6.415 214.975 7.12 ;
            RECT 215.325 5.875 215.485 6.675 ;
            RECT 215.835 6.415 215.995 7.12 ;
            RECT 216.345 5.875 216.505 6.675 ;
            RECT 216.855 6.415 217.015 7.12 ;
            RECT 217.365 5.875 217.525 6.675 ;
            RECT 217.875 6.415 218.035 7.12 ;
            RECT 218.385 5.875 218.545 6.675 ;
            RECT 218.895 6.415 219.055 7.12 ;
            RECT 219.405 5.875 219.565 6.675 ;
            RECT 219.915 6.415 220.075 7.12 ;
            RECT 220.425 5.875 220.585 6.675 ;
            RECT 220.935 6.415 221.095 7.12 ;
            RECT 221.445 5.875 221.605 6.675 ;
            RECT 221.955 6.415 222.115 7.12 ;
            RECT 222.465 5.875 222.625 6.675 ;
            RECT 222.975 6.415 223.135 7.12 ;
            RECT 223.485 5.875 223.645 6.675 ;
            RECT 223.995 6.415 224.155 7.12 ;
            RECT 224.505 5.875 224.665 6.675 ;
            RECT 225.015 6.415 225.175 7.12 ;
            RECT 225.525 5.875 225.685 6.675 ;
            RECT 226.035 6.415 226.195 7.12 ;
            RECT 226.545 5.875 226.705 6.675 ;
            RECT 227.055 6.415 227.215 7.12 ;
            RECT 227.565 5.875 227.725 6.675 ;
            RECT 228.075 6.415 228.235 7.12 ;
            RECT 228.585 5.875 228.745 6.675 ;
            RECT 229.095 6.415 229.255 7.12 ;
            RECT 229.605 5.875 229.765 6.675 ;
            RECT 230.115 6.415 230.275 7.12 ;
            RECT 230.625 5.875 230.785 6.675 ;
            RECT 231.135 6.415 231.295 7.12 ;
            RECT 231.645 5.875 231.805 6.675 ;
            RECT 232.155 6.415 232.315 7.12 ;
            RECT 232.665 5.875 232.825 6.675 ;
            RECT 233.175 6.415 233.335 7.12 ;
            RECT 233.685 5.875 233.845 6.675 ;
            RECT 234.195 6.415 234.355 7.12 ;
            RECT 210.225 5.875 233.845 6.085 ;
            RECT 209.715 6.91 234.355 7.12 ;
            RECT 16.655 5.05 17.085 5.26 ;
            RECT 17.265 4.38 17.425 5.26 ;
            RECT 18.385 4.38 18.545 5.26 ;
            RECT 19.505 4.38 19.665 5.26 ;
            RECT 20.625 4.38 20.785 5.26 ;
            RECT 17.265 5.05 20.785 5.26 ;
            RECT 234.575 5.875 235.005 6.085 ;
            RECT 300.675 5.875 301.105 6.085 ;
            RECT 234.915 6.445 235.075 7.12 ;
            RECT 235.425 5.875 235.585 6.705 ;
            RECT 235.935 6.445 236.095 7.12 ;
            RECT 236.445 5.875 236.605 6.705 ;
            RECT 236.955 6.445 237.115 7.12 ;
            RECT 237.465 5.875 237.625 6.705 ;
            RECT 237.975 6.445 238.135 7.12 ;
            RECT 238.485 5.875 238.645 6.705 ;
            RECT 238.995 6.445 239.155 7.12 ;
            RECT 239.505 5.875 239.665 6.705 ;
            RECT 240.015 6.445 240.175 7.12 ;
            RECT 240.525 5.875 240.685 6.705 ;
            RECT 241.035 6.445 241.195 7.12 ;
            RECT 241.545 5.875 241.705 6.705 ;
            RECT 242.055 6.445 242.215 7.12 ;
            RECT 242.565 5.875 242.725 6.705 ;
            RECT 243.075 6.445 243.235 7.12 ;
            RECT 243.585 5.875 243.745 6.705 ;
            RECT 244.095 6.445 244.255 7.12 ;
            RECT 244.605 5.875 244.765 6.705 ;
            RECT 245.115 6.445 245.275 7.12 ;
            RECT 245.625 5.875 245.785 6.705 ;
            RECT 246.135 6.445 246.295 7.12 ;
            RECT 246.645 5.875 246.805 6.705 ;
            RECT 247.155 6.445 247.315 7.12 ;
            RECT 247.665 5.875 247.825 6.705 ;
            RECT 248.175 6.445 248.335 7.12 ;
            RECT 248.685 5.875 248.845 6.705 ;
            RECT 249.195 6.445 249.355 7.12 ;
            RECT 249.705 5.875 249.865 6.705 ;
            RECT 250.215 6.445 250.375 7.12 ;
            RECT 250.725 5.875 250.885 6.705 ;
            RECT 251.235 6.445 251.395 7.12 ;
            RECT 251.745 5.875 251.905 6.705 ;
            RECT 252.255 6.445 252.415 7.12 ;
            RECT 252.765 5.875 252.925 6.705 ;
            RECT 253.275 6.445 253.435 7.12 ;
            RECT 253.785 5.875 253.945 6.705 ;
            RECT 254.295 6.445 254.455 7.12 ;
            RECT 254.805 5.875 254.965 6.705 ;
            RECT 255.315 6.445 255.475 7.12 ;
            RECT 255.825 5.875 255.985 6.705 ;
            RECT 256.335 6.445 256.495 7.12 ;
            RECT 256.845 5.875 257.005 6.705 ;
            RECT 257.355 6.445 257.515 7.12 ;
            RECT 257.865 5.875 258.025 6.705 ;
            RECT 258.375 6.445 258.535 7.12 ;
            RECT 258.885 5.875 259.045 6.705 ;
            RECT 259.395 6.445 259.555 7.12 ;
            RECT 259.905 5.875 260.065 6.705 ;
            RECT 260.415 6.445 260.575 7.12 ;
            RECT 260.925 5.875 261.085 6.705 ;
            RECT 261.435 6.445 261.595 7.12 ;
            RECT 261.945 5.875 262.105 6.705 ;
            RECT 262.455 6.445 262.615 7.12 ;
            RECT 262.965 5.875 263.125 6.705 ;
            RECT 263.475 6.445 263.635 7.12 ;
            RECT 263.985 5.875 264.145 6.705 ;
            RECT 264.495 6.445 264.655 7.12 ;
            RECT 265.005 5.875 265.165 6.705 ;
            RECT 265.515 6.445 265.675 7.12 ;
            RECT 266.025 5.875 266.185 6.705 ;
            RECT 266.535 6.445 266.695 7.12 ;
            RECT 267.045 5.875 267.205 6.705 ;
            RECT 267.555 6.445 267.715 7.12 ;
            RECT 268.065 5.875 268.225 6.705 ;
            RECT 268.575 6.445 268.735 7.12 ;
            RECT 269.085 5.875 269.245 6.705 ;
            RECT 269.595 6.445 269.755 7.12 ;
            RECT 270.105 5.875 270.265 6.705 ;
            RECT 270.615 6.445 270.775 7.12 ;
            RECT 271.125 5.875 271.285 6.705 ;
            RECT 271.635 6.445 271.795 7.12 ;
            RECT 272.145 5.875 272.305 6.705 ;
            RECT 272.655 6.445 272.815 7.12 ;
            RECT 273.165 5.875 273.325 6.705 ;
            RECT 273.675 6.445 273.835 7.12 ;
            RECT 274.185 5.875 274.345 6.705 ;
            RECT 274.695 6.445 274.855 7.12 ;
            RECT 275.205 5.875 275.365 6.705 ;
            RECT 275.715 6.445 275.875 7.12 ;
            RECT 276.225 5.875 276.385 6.705 ;
            RECT 276.735 6.445 276.895 7.12 ;
            RECT 277.245 5.875 277.405 6.705 ;
            RECT 277.755 6.445 277.915 7.12 ;
            RECT 278.265 5.875 278.425 6.705 ;
            RECT 278.775 6.445 278.935 7.12 ;
            RECT 279.285 5.875 279.445 6.705 ;
            RECT 279.795 6.445 279.955 7.12 ;
            RECT 280.305 5.875 280.465 6.705 ;
            RECT 280.815 6.445 280.975 7.12 ;
            RECT 281.325 5.875 281.485 6.705 ;
            RECT 281.835 6.445 281.995 7.12 ;
            RECT 282.345 5.875 282.505 6.705 ;
            RECT 282.855 6.445 283.015 7.12 ;
            RECT 283.365 5.875 283.525 6.705 ;
            RECT 283.875 6.445 284.035 7.12 ;
            RECT 284.385 5.875 284.545 6.705 ;
            RECT 284.895 6.445 285.055 7.12 ;
            RECT 285.405 5.875 285.565 6.705 ;
            RECT 285.915 6.445 286.075 7.12 ;
            RECT 286.425 5.875 286.585 6.705 ;
            RECT 286.935 6.445 287.095 7.12 ;
            RECT 287.445 5.875 287.605 6.705 ;
            RECT 287.955 6.445 288.115 7.12 ;
            RECT 288.465 5.875 288.625 6.705 ;
            RECT 288.975 6.445 289.135 7.12 ;
            RECT 289.485 5.875 289.645 6.705 ;
            RECT 289.995 6.445 290.155 7.12 ;
            RECT 290.505 5.875 290.665 6.705 ;
            RECT 291.015 6.445 291.175 7.12 ;
            RECT 291.525 5.875 291.685 6.705 ;
            RECT 292.035 6.445 292.195 7.12 ;
            RECT 292.545 5.875 292.705 6.705 ;
            RECT 293.055 6.445 293.215 7.12 ;
            RECT 293.565 5.875 293.725 6.705 ;
            RECT 294.075 6.445 294.235 7.12 ;
            RECT 294.585 5.875 294.745 6.705 ;
            RECT 295.095 6.445 295.255 7.12 ;
            RECT 295.605 5.875 295.765 6.705 ;
            RECT 296.115 6.445 296.275 7.12 ;
            RECT 296.625 5.875 296.785 6.705 ;
            RECT 297.135 6.445 297.295 7.12 ;
            RECT 297.645 5.875 297.805 6.705 ;
            RECT 298.155 6.445 298.315 7.12 ;
            RECT 298.665 5.875 298.825 6.705 ;
            RECT 299.175 6.445 299.335 7.12 ;
            RECT 299.685 5.875 299.845 6.705 ;
            RECT 300.195 6.445 300.355 7.12 ;
            RECT 235.425 5.875 267.205 6.085 ;
            RECT 268.065 5.875 299.845 6.085 ;
            RECT 234.915 6.91 300.355 7.12 ;
        LAYER Metal2 ;
            RECT 66.62 5.57 66.82 6.29 ;
            RECT 132.86 5.57 133.06 6.29 ;
            RECT 147.74 4.345 147.94 6.025 ;
            RECT 0.86 5.73 1.06 6.45 ;
            RECT 67.1 5.315 67.3 6.445 ;
            RECT 147.26 4.345 147.46 5.605 ;
            RECT 146.3 4.345 146.5 5.185 ;
            RECT 158.78 4.895 158.98 6.125 ;
            RECT 133.34 4.475 133.54 6.125 ;
            RECT 145.82 4.345 146.02 4.765 ;
            RECT 32.54 2.375 32.74 6.125 ;
            RECT 178.94 0.275 179.14 2.665 ;
            RECT 131.42 3.215 131.62 6.125 ;
            RECT 177.5 3.215 177.7 5.185 ;
            RECT 236.06 4.895 236.26 7.285 ;
            RECT 4.7 3.635 4.9 5.3 ;
            RECT 156.86 3.635 157.06 6.125 ;
            RECT 209.66 3.215 209.86 6.125 ;
            RECT 210.62 1.435 210.82 3.505 ;
            RECT 244.7 1.435 244.9 3.505 ;
            RECT 9.98 4.735 10.18 5.46 ;
            RECT 66.14 4.895 66.34 7.285 ;
            RECT 178.46 1.435 178.66 3.505 ;
            RECT 182.3 5.57 182.5 6.29 ;
            RECT 184.22 5.735 184.42 7.285 ;
            RECT 208.22 0.695 208.42 3.505 ;
            RECT 212.06 0.695 212.26 1.825 ;
            RECT 234.14 5.315 234.34 7.285 ;
            RECT 245.66 0.695 245.86 5.605 ;
            RECT 15.26 1.955 15.46 5.3 ;
            RECT 207.74 1.955 207.94 6.125 ;
            RECT 230.3 1.955 230.5 3.215 ;
            RECT 230.3 4.345 230.5 4.765 ;
            RECT 235.58 4.475 235.78 6.125 ;
            RECT 300.86 4.475 301.06 6.125 ;
            RECT 20.54 4.055 20.74 5.3 ;
            RECT 206.78 4.055 206.98 6.865 ;
            RECT 229.34 4.345 229.54 6.865 ;
            RECT 234.62 5.735 234.82 6.865 ;
            RECT 235.1 6.57 235.3 7.29 ;
            RECT 268.22 5.735 268.42 7.285 ;
            RECT 2.3 1.435 2.5 7.285 ;
            RECT 91.58 1.435 91.78 7.285 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 90.62 0.275 90.82 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 6.14 2.795 6.34 5.3 ;
            RECT 11.42 2.795 11.62 5.3 ;
            RECT 16.7 2.795 16.9 5.3 ;
            RECT 65.18 5.735 65.38 6.865 ;
            RECT 157.34 6.57 157.54 7.29 ;
            RECT 159.26 6.57 159.46 7.29 ;
            RECT 98.78 5.73 98.98 6.45 ;
            RECT 208.22 6.155 208.42 7.285 ;
            RECT 210.14 6.155 210.34 7.285 ;
        LAYER Metal3 ;
            RECT 66.575 5.78 147.985 5.98 ;
            RECT 67.055 5.36 147.505 5.56 ;
            RECT 0.815 6.2 67.345 6.4 ;
            RECT 146.255 4.94 159.025 5.14 ;
            RECT 133.295 4.52 146.065 4.72 ;
            RECT 32.495 2.42 179.185 2.62 ;
            RECT 131.375 3.26 177.745 3.46 ;
            RECT 177.455 4.94 236.305 5.14 ;
            RECT 209.615 3.26 244.945 3.46 ;
            RECT 4.655 3.68 157.105 3.88 ;
            RECT 156.815 4.52 209.905 4.72 ;
            RECT 208.175 0.74 245.905 0.94 ;
            RECT 178.415 3.26 208.465 3.46 ;
            RECT 9.935 4.94 66.385 5.14 ;
            RECT 234.095 5.36 245.905 5.56 ;
            RECT 182.255 5.78 184.465 5.98 ;
            RECT 66.095 7.04 234.385 7.24 ;
            RECT 15.215 2 230.545 2.2 ;
            RECT 230.255 4.52 301.105 4.72 ;
            RECT 20.495 4.1 207.025 4.3 ;
            RECT 229.295 5.78 234.865 5.98 ;
            RECT 206.735 6.62 229.585 6.82 ;
            RECT 234.575 6.62 235.345 6.82 ;
            RECT 235.055 7.04 268.465 7.24 ;
            RECT 65.135 6.62 159.505 6.82 ;
            RECT 98.735 6.2 210.385 6.4 ;
    END
END mcml_dff_x8
END LIBRARY

