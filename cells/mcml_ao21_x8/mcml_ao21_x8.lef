VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_ao21_x8
    CLASS CORE  ;
    FOREIGN mcml_ao21_x8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 182.4 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 147.215 2.415 147.645 2.625 ;
            LAYER Metal2 ;
                RECT 147.26 2.375 147.46 3.925 ;
                RECT 155.42 3.215 155.62 4.345 ;
                RECT 155.42 3.215 155.62 4.345 ;
            LAYER Metal3 ;
                RECT 147.215 3.68 155.665 3.88 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 164.495 2.415 164.925 2.625 ;
            LAYER Metal2 ;
                RECT 155.9 3.215 156.1 4.345 ;
                RECT 164.54 2.375 164.74 3.505 ;
                RECT 155.9 3.215 156.1 4.345 ;
            LAYER Metal3 ;
                RECT 155.855 3.26 164.785 3.46 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 80.015 1.995 80.445 2.205 ;
            LAYER Metal2 ;
                RECT 80.06 1.955 80.26 4.345 ;
                RECT 156.86 3.215 157.06 4.345 ;
                RECT 156.86 3.215 157.06 4.345 ;
            LAYER Metal3 ;
                RECT 80.015 4.1 157.105 4.3 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 113.615 1.995 114.045 2.205 ;
            LAYER Metal2 ;
                RECT 113.66 1.53 113.86 2.25 ;
                RECT 157.34 1.535 157.54 4.345 ;
                RECT 157.34 3.215 157.54 4.345 ;
            LAYER Metal3 ;
                RECT 113.615 1.58 157.585 1.78 ;
        END
    END B_N
    PIN C_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 45.455 1.995 45.885 2.205 ;
            LAYER Metal2 ;
                RECT 45.5 1.955 45.7 4.765 ;
                RECT 158.3 3.215 158.5 4.765 ;
                RECT 158.3 3.215 158.5 4.345 ;
            LAYER Metal3 ;
                RECT 45.455 4.52 158.545 4.72 ;
        END
    END C_P
    PIN C_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 62.735 1.995 63.165 2.205 ;
            LAYER Metal2 ;
                RECT 62.78 1.115 62.98 2.245 ;
                RECT 158.78 1.115 158.98 4.345 ;
                RECT 158.78 3.215 158.98 4.345 ;
            LAYER Metal3 ;
                RECT 62.735 1.16 159.025 1.36 ;
        END
    END C_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 114.735 0.86 114.895 2.625 ;
                RECT 115.755 0.86 115.915 2.625 ;
                RECT 116.775 0.86 116.935 2.625 ;
                RECT 117.795 0.86 117.955 2.625 ;
                RECT 118.815 0.86 118.975 2.625 ;
                RECT 119.835 0.86 119.995 2.625 ;
                RECT 120.855 0.86 121.015 2.625 ;
                RECT 121.875 0.86 122.035 2.625 ;
                RECT 122.895 0.86 123.055 2.625 ;
                RECT 123.915 0.86 124.075 2.625 ;
                RECT 124.935 0.86 125.095 2.625 ;
                RECT 125.955 0.86 126.115 2.625 ;
                RECT 126.975 0.86 127.135 2.625 ;
                RECT 127.995 0.86 128.155 2.625 ;
                RECT 129.015 0.86 129.175 2.625 ;
                RECT 130.035 0.86 130.195 2.625 ;
                RECT 131.055 0.86 131.215 2.625 ;
                RECT 132.075 0.86 132.235 2.625 ;
                RECT 133.095 0.86 133.255 2.625 ;
                RECT 134.115 0.86 134.275 2.625 ;
                RECT 135.135 0.86 135.295 2.625 ;
                RECT 136.155 0.86 136.315 2.625 ;
                RECT 137.175 0.86 137.335 2.625 ;
                RECT 138.195 0.86 138.355 2.625 ;
                RECT 139.215 0.86 139.375 2.625 ;
                RECT 140.235 0.86 140.395 2.625 ;
                RECT 141.255 0.86 141.415 2.625 ;
                RECT 142.275 0.86 142.435 2.625 ;
                RECT 143.295 0.86 143.455 2.625 ;
                RECT 144.315 0.86 144.475 2.625 ;
                RECT 145.335 0.86 145.495 2.625 ;
                RECT 146.355 0.86 146.515 2.625 ;
                RECT 114.735 2.415 146.515 2.625 ;
                RECT 165.615 0.815 165.775 3.045 ;
                RECT 166.635 0.815 166.795 3.045 ;
                RECT 167.655 0.815 167.815 3.045 ;
                RECT 168.675 0.815 168.835 3.045 ;
                RECT 169.695 0.815 169.855 3.045 ;
                RECT 170.715 0.815 170.875 3.045 ;
                RECT 171.735 0.815 171.895 3.045 ;
                RECT 172.755 0.815 172.915 3.045 ;
                RECT 173.775 0.815 173.935 3.045 ;
                RECT 174.795 0.815 174.955 3.045 ;
                RECT 175.815 0.815 175.975 3.045 ;
                RECT 176.835 0.815 176.995 3.045 ;
                RECT 177.855 0.815 178.015 3.045 ;
                RECT 178.875 0.815 179.035 3.045 ;
                RECT 179.895 0.815 180.055 3.045 ;
                RECT 180.915 0.815 181.075 3.045 ;
                RECT 165.615 2.835 181.075 3.045 ;
                RECT 1.505 5.355 1.665 6.755 ;
                RECT 2.625 5.355 2.785 6.755 ;
                RECT 3.745 5.355 3.905 6.755 ;
                RECT 4.865 5.355 5.025 6.755 ;
                RECT 1.505 5.355 5.025 5.565 ;
            LAYER Metal2 ;
                RECT 4.7 2.795 4.9 5.605 ;
                RECT 145.82 2.37 146.02 3.09 ;
                RECT 159.74 2.795 159.94 4.345 ;
                RECT 165.98 2.58 166.18 3.3 ;
                RECT 159.74 3.215 159.94 4.345 ;
            LAYER Metal3 ;
                RECT 4.655 2.84 166.225 3.04 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 46.575 0.765 46.735 2.625 ;
                RECT 47.595 0.765 47.755 2.625 ;
                RECT 48.615 0.765 48.775 2.625 ;
                RECT 49.635 0.765 49.795 2.625 ;
                RECT 50.655 0.765 50.815 2.625 ;
                RECT 51.675 0.765 51.835 2.625 ;
                RECT 52.695 0.765 52.855 2.625 ;
                RECT 53.715 0.765 53.875 2.625 ;
                RECT 54.735 0.765 54.895 2.625 ;
                RECT 55.755 0.765 55.915 2.625 ;
                RECT 56.775 0.765 56.935 2.625 ;
                RECT 57.795 0.765 57.955 2.625 ;
                RECT 58.815 0.765 58.975 2.625 ;
                RECT 59.835 0.765 59.995 2.625 ;
                RECT 60.855 0.765 61.015 2.625 ;
                RECT 61.875 0.765 62.035 2.625 ;
                RECT 46.575 2.415 62.035 2.625 ;
                RECT 148.335 0.815 148.495 3.045 ;
                RECT 149.355 0.815 149.515 3.045 ;
                RECT 150.375 0.815 150.535 3.045 ;
                RECT 151.395 0.815 151.555 3.045 ;
                RECT 152.415 0.815 152.575 3.045 ;
                RECT 153.435 0.815 153.595 3.045 ;
                RECT 154.455 0.815 154.615 3.045 ;
                RECT 155.475 0.815 155.635 3.045 ;
                RECT 156.495 0.815 156.655 3.045 ;
                RECT 157.515 0.815 157.675 3.045 ;
                RECT 158.535 0.815 158.695 3.045 ;
                RECT 159.555 0.815 159.715 3.045 ;
                RECT 160.575 0.815 160.735 3.045 ;
                RECT 161.595 0.815 161.755 3.045 ;
                RECT 162.615 0.815 162.775 3.045 ;
                RECT 163.635 0.815 163.795 3.045 ;
                RECT 148.335 2.835 163.795 3.045 ;
                RECT 6.785 5.355 6.945 6.755 ;
                RECT 7.905 5.355 8.065 6.755 ;
                RECT 9.025 5.355 9.185 6.755 ;
                RECT 10.145 5.355 10.305 6.755 ;
                RECT 6.785 5.355 10.305 5.565 ;
            LAYER Metal2 ;
                RECT 9.98 5.1 10.18 5.82 ;
                RECT 61.34 2.375 61.54 5.605 ;
                RECT 160.22 2.375 160.42 4.345 ;
                RECT 160.22 3.215 160.42 4.345 ;
            LAYER Metal3 ;
                RECT 61.295 2.42 160.465 2.62 ;
                RECT 9.935 5.36 61.585 5.56 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.105 182.4 0.105 ;
                RECT -0.105 -0.105 182.505 0.105 ;
                RECT -0.105 3.225 182.505 3.435 ;
                RECT -0.105 -0.105 0.105 3.435 ;
                RECT 182.295 -0.105 182.505 3.435 ;
                RECT -0.105 3.225 182.505 3.465 ;
                RECT 0.945 0 1.105 1.655 ;
                RECT 3.705 0 3.865 1.655 ;
                RECT 6.465 0 6.625 1.655 ;
                RECT 9.225 0 9.385 1.655 ;
                RECT 11.985 0 12.145 1.655 ;
                RECT 14.745 0 14.905 1.655 ;
                RECT 17.505 0 17.665 1.655 ;
                RECT 20.265 0 20.425 1.655 ;
                RECT 23.025 0 23.185 1.655 ;
                RECT 25.785 0 25.945 1.655 ;
                RECT 28.545 0 28.705 1.655 ;
                RECT 31.305 0 31.465 1.655 ;
                RECT 34.065 0 34.225 1.655 ;
                RECT 36.825 0 36.985 1.655 ;
                RECT 39.585 0 39.745 1.655 ;
                RECT 42.345 0 42.505 1.655 ;
                RECT 45.105 0 45.265 1.655 ;
                RECT 0.945 0.315 45.265 0.525 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 7.455 182.4 7.665 ;
                RECT -0.105 4.005 182.505 4.215 ;
                RECT -0.105 7.455 182.505 7.665 ;
                RECT -0.105 4.005 0.105 7.665 ;
                RECT 182.295 4.005 182.505 7.665 ;
                RECT -0.105 4.005 182.505 4.305 ;
                RECT 0.945 6.495 1.105 7.56 ;
                RECT 2.065 6.495 2.225 7.56 ;
                RECT 3.185 6.495 3.345 7.56 ;
                RECT 4.305 6.495 4.465 7.56 ;
                RECT 5.425 6.495 5.585 7.56 ;
                RECT 0.945 7.035 5.585 7.245 ;
                RECT 6.225 6.495 6.385 7.56 ;
                RECT 7.345 6.495 7.505 7.56 ;
                RECT 8.465 6.495 8.625 7.56 ;
                RECT 9.585 6.495 9.745 7.56 ;
                RECT 10.705 6.495 10.865 7.56 ;
                RECT 6.225 7.035 10.865 7.245 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0.335 1.995 0.765 2.205 ;
            LAYER Metal2 ;
                RECT 0.38 0.275 0.58 2.245 ;
            LAYER Metal3 ;
                RECT 0.335 0.32 182.065 0.52 ;
                RECT 0 0.32 182.4 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0.335 5.775 0.765 5.985 ;
                RECT 5.615 5.775 6.045 5.985 ;
            LAYER Metal2 ;
                RECT 0.38 5.735 0.58 7.285 ;
                RECT 5.66 5.735 5.86 7.285 ;
            LAYER Metal3 ;
                RECT 0.335 7.04 182.065 7.24 ;
                RECT 0 7.04 182.4 7.24 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 2.325 0.715 2.485 2.625 ;
            RECT 5.085 0.715 5.245 2.625 ;
            RECT 7.845 0.715 8.005 2.625 ;
            RECT 10.605 0.715 10.765 2.625 ;
            RECT 13.365 0.715 13.525 2.625 ;
            RECT 16.125 0.715 16.285 2.625 ;
            RECT 18.885 0.715 19.045 2.625 ;
            RECT 21.645 0.715 21.805 2.625 ;
            RECT 24.405 0.715 24.565 2.625 ;
            RECT 27.165 0.715 27.325 2.625 ;
            RECT 29.925 0.715 30.085 2.625 ;
            RECT 32.685 0.715 32.845 2.625 ;
            RECT 35.445 0.715 35.605 2.625 ;
            RECT 38.205 0.715 38.365 2.625 ;
            RECT 40.965 0.715 41.125 2.625 ;
            RECT 43.725 0.715 43.885 2.625 ;
            RECT 2.325 2.415 43.885 2.625 ;
            RECT 46.065 0.315 46.225 1.705 ;
            RECT 47.085 0.315 47.245 1.705 ;
            RECT 48.105 0.315 48.265 1.705 ;
            RECT 49.125 0.315 49.285 1.705 ;
            RECT 50.145 0.315 50.305 1.705 ;
            RECT 51.165 0.315 51.325 1.705 ;
            RECT 52.185 0.315 52.345 1.705 ;
            RECT 53.205 0.315 53.365 1.705 ;
            RECT 54.225 0.315 54.385 1.705 ;
            RECT 55.245 0.315 55.405 1.705 ;
            RECT 56.265 0.315 56.425 1.705 ;
            RECT 57.285 0.315 57.445 1.705 ;
            RECT 58.305 0.315 58.465 1.705 ;
            RECT 59.325 0.315 59.485 1.705 ;
            RECT 60.345 0.315 60.505 1.705 ;
            RECT 61.365 0.315 61.525 1.705 ;
            RECT 62.385 0.315 62.545 1.705 ;
            RECT 46.065 0.315 62.545 0.525 ;
            RECT 63.345 0.315 63.505 1.705 ;
            RECT 63.855 0.765 64.015 2.625 ;
            RECT 64.365 0.315 64.525 1.705 ;
            RECT 64.875 0.765 65.035 2.625 ;
            RECT 65.385 0.315 65.545 1.705 ;
            RECT 65.895 0.765 66.055 2.625 ;
            RECT 66.405 0.315 66.565 1.705 ;
            RECT 66.915 0.765 67.075 2.625 ;
            RECT 67.425 0.315 67.585 1.705 ;
            RECT 67.935 0.765 68.095 2.625 ;
            RECT 68.445 0.315 68.605 1.705 ;
            RECT 68.955 0.765 69.115 2.625 ;
            RECT 69.465 0.315 69.625 1.705 ;
            RECT 69.975 0.765 70.135 2.625 ;
            RECT 70.485 0.315 70.645 1.705 ;
            RECT 70.995 0.765 71.155 2.625 ;
            RECT 71.505 0.315 71.665 1.705 ;
            RECT 72.015 0.765 72.175 2.625 ;
            RECT 72.525 0.315 72.685 1.705 ;
            RECT 73.035 0.765 73.195 2.625 ;
            RECT 73.545 0.315 73.705 1.705 ;
            RECT 74.055 0.765 74.215 2.625 ;
            RECT 74.565 0.315 74.725 1.705 ;
            RECT 75.075 0.765 75.235 2.625 ;
            RECT 75.585 0.315 75.745 1.705 ;
            RECT 76.095 0.765 76.255 2.625 ;
            RECT 76.605 0.315 76.765 1.705 ;
            RECT 77.115 0.765 77.275 2.625 ;
            RECT 77.625 0.315 77.785 1.705 ;
            RECT 78.135 0.765 78.295 2.625 ;
            RECT 78.645 0.315 78.805 1.705 ;
            RECT 79.155 0.765 79.315 2.625 ;
            RECT 79.665 0.315 79.825 1.705 ;
            RECT 63.345 0.315 79.825 0.525 ;
            RECT 63.855 2.415 79.315 2.625 ;
            RECT 80.625 0.315 80.785 1.46 ;
            RECT 81.135 0.86 81.295 2.625 ;
            RECT 81.645 0.315 81.805 1.46 ;
            RECT 82.155 0.86 82.315 2.625 ;
            RECT 82.665 0.315 82.825 1.46 ;
            RECT 83.175 0.86 83.335 2.625 ;
            RECT 83.685 0.315 83.845 1.46 ;
            RECT 84.195 0.86 84.355 2.625 ;
            RECT 84.705 0.315 84.865 1.46 ;
            RECT 85.215 0.86 85.375 2.625 ;
            RECT 85.725 0.315 85.885 1.46 ;
            RECT 86.235 0.86 86.395 2.625 ;
            RECT 86.745 0.315 86.905 1.46 ;
            RECT 87.255 0.86 87.415 2.625 ;
            RECT 87.765 0.315 87.925 1.46 ;
            RECT 88.275 0.86 88.435 2.625 ;
            RECT 88.785 0.315 88.945 1.46 ;
            RECT 89.295 0.86 89.455 2.625 ;
            RECT 89.805 0.315 89.965 1.46 ;
            RECT 90.315 0.86 90.475 2.625 ;
            RECT 90.825 0.315 90.985 1.46 ;
            RECT 91.335 0.86 91.495 2.625 ;
            RECT 91.845 0.315 92.005 1.46 ;
            RECT 92.355 0.86 92.515 2.625 ;
            RECT 92.865 0.315 93.025 1.46 ;
            RECT 93.375 0.86 93.535 2.625 ;
            RECT 93.885 0.315 94.045 1.46 ;
            RECT 94.395 0.86 94.555 2.625 ;
            RECT 94.905 0.315 95.065 1.46 ;
            RECT 95.415 0.86 95.575 2.625 ;
            RECT 95.925 0.315 96.085 1.46 ;
            RECT 96.435 0.86 96.595 2.625 ;
            RECT 96.945 0.315 97.105 1.46 ;
            RECT 97.455 0.86 97.615 2.625 ;
            RECT 97.965 0.315 98.125 1.46 ;
            RECT 98.475 0.86 98.635 2.625 ;
            RECT 98.985 0.315 99.145 1.46 ;
            RECT 99.495 0.86 99.655 2.625 ;
            RECT 100.005 0.315 100.165 1.46 ;
            RECT 100.515 0.86 100.675 2.625 ;
            RECT 101.025 0.315 101.185 1.46 ;
            RECT 101.535 0.86 101.695 2.625 ;
            RECT 102.045 0.315 102.205 1.46 ;
            RECT 102.555 0.86 102.715 2.625 ;
            RECT 103.065 0.315 103.225 1.46 ;
            RECT 103.575 0.86 103.735 2.625 ;
            RECT 104.085 0.315 104.245 1.46 ;
            RECT 104.595 0.86 104.755 2.625 ;
            RECT 105.105 0.315 105.265 1.46 ;
            RECT 105.615 0.86 105.775 2.625 ;
            RECT 106.125 0.315 106.285 1.46 ;
            RECT 106.635 0.86 106.795 2.625 ;
            RECT 107.145 0.315 107.305 1.46 ;
            RECT 107.655 0.86 107.815 2.625 ;
            RECT 108.165 0.315 108.325 1.46 ;
            RECT 108.675 0.86 108.835 2.625 ;
            RECT 109.185 0.315 109.345 1.46 ;
            RECT 109.695 0.86 109.855 2.625 ;
            RECT 110.205 0.315 110.365 1.46 ;
            RECT 110.715 0.86 110.875 2.625 ;
            RECT 111.225 0.315 111.385 1.46 ;
            RECT 111.735 0.86 111.895 2.625 ;
            RECT 112.245 0.315 112.405 1.46 ;
            RECT 112.755 0.86 112.915 2.625 ;
            RECT 113.265 0.315 113.425 1.46 ;
            RECT 80.625 0.315 113.425 0.525 ;
            RECT 81.135 2.415 112.915 2.625 ;
            RECT 114.225 0.315 114.385 1.46 ;
            RECT 115.245 0.315 115.405 1.46 ;
            RECT 116.265 0.315 116.425 1.46 ;
            RECT 117.285 0.315 117.445 1.46 ;
            RECT 118.305 0.315 118.465 1.46 ;
            RECT 119.325 0.315 119.485 1.46 ;
            RECT 120.345 0.315 120.505 1.46 ;
            RECT 121.365 0.315 121.525 1.46 ;
            RECT 122.385 0.315 122.545 1.46 ;
            RECT 123.405 0.315 123.565 1.46 ;
            RECT 124.425 0.315 124.585 1.46 ;
            RECT 125.445 0.315 125.605 1.46 ;
            RECT 126.465 0.315 126.625 1.46 ;
            RECT 127.485 0.315 127.645 1.46 ;
            RECT 128.505 0.315 128.665 1.46 ;
            RECT 129.525 0.315 129.685 1.46 ;
            RECT 130.545 0.315 130.705 1.46 ;
            RECT 131.565 0.315 131.725 1.46 ;
            RECT 132.585 0.315 132.745 1.46 ;
            RECT 133.605 0.315 133.765 1.46 ;
            RECT 134.625 0.315 134.785 1.46 ;
            RECT 135.645 0.315 135.805 1.46 ;
            RECT 136.665 0.315 136.825 1.46 ;
            RECT 137.685 0.315 137.845 1.46 ;
            RECT 138.705 0.315 138.865 1.46 ;
            RECT 139.725 0.315 139.885 1.46 ;
            RECT 140.745 0.315 140.905 1.46 ;
            RECT 141.765 0.315 141.925 1.46 ;
            RECT 142.785 0.315 142.945 1.46 ;
            RECT 143.805 0.315 143.965 1.46 ;
            RECT 144.825 0.315 144.985 1.46 ;
            RECT 145.845 0.315 146.005 1.46 ;
            RECT 146.865 0.315 147.025 1.46 ;
            RECT 114.225 0.315 147.025 0.525 ;
            RECT 147.825 0.315 147.985 1.755 ;
            RECT 148.845 0.315 149.005 1.755 ;
            RECT 149.865 0.315 150.025 1.755 ;
            RECT 150.885 0.315 151.045 1.755 ;
            RECT 151.905 0.315 152.065 1.755 ;
            RECT 152.925 0.315 153.085 1.755 ;
            RECT 153.945 0.315 154.105 1.755 ;
            RECT 154.965 0.315 155.125 1.755 ;
            RECT 155.985 0.315 156.145 1.755 ;
            RECT 157.005 0.315 157.165 1.755 ;
            RECT 158.025 0.315 158.185 1.755 ;
            RECT 159.045 0.315 159.205 1.755 ;
            RECT 160.065 0.315 160.225 1.755 ;
            RECT 161.085 0.315 161.245 1.755 ;
            RECT 162.105 0.315 162.265 1.755 ;
            RECT 163.125 0.315 163.285 1.755 ;
            RECT 164.145 0.315 164.305 1.755 ;
            RECT 147.825 0.315 164.305 0.525 ;
            RECT 165.105 0.315 165.265 1.755 ;
            RECT 166.125 0.315 166.285 1.755 ;
            RECT 167.145 0.315 167.305 1.755 ;
            RECT 168.165 0.315 168.325 1.755 ;
            RECT 169.185 0.315 169.345 1.755 ;
            RECT 170.205 0.315 170.365 1.755 ;
            RECT 171.225 0.315 171.385 1.755 ;
            RECT 172.245 0.315 172.405 1.755 ;
            RECT 173.265 0.315 173.425 1.755 ;
            RECT 174.285 0.315 174.445 1.755 ;
            RECT 175.305 0.315 175.465 1.755 ;
            RECT 176.325 0.315 176.485 1.755 ;
            RECT 177.345 0.315 177.505 1.755 ;
            RECT 178.365 0.315 178.525 1.755 ;
            RECT 179.385 0.315 179.545 1.755 ;
            RECT 180.405 0.315 180.565 1.755 ;
            RECT 181.425 0.315 181.585 1.755 ;
            RECT 165.105 0.315 181.585 0.525 ;
        LAYER Metal2 ;
            RECT 43.58 0.695 43.78 2.665 ;
            RECT 62.3 0.27 62.5 0.99 ;
            RECT 63.74 0.27 63.94 0.99 ;
            RECT 78.62 0.695 78.82 2.665 ;
            RECT 81.02 0.27 81.22 0.99 ;
            RECT 114.62 0.27 114.82 0.99 ;
            RECT 112.22 1.95 112.42 2.67 ;
            RECT 164.06 0.275 164.26 2.245 ;
            RECT 165.5 0.27 165.7 0.99 ;
        LAYER Metal3 ;
            RECT 43.535 0.74 63.985 0.94 ;
            RECT 78.575 0.74 114.865 0.94 ;
            RECT 164.015 0.74 165.745 0.94 ;
            RECT 112.175 2 164.305 2.2 ;
    END
END mcml_ao21_x8
END LIBRARY

