VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_or3_x8_r1
    CLASS CORE  ;
    FOREIGN mcml_or3_x8_r1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 262.08 BY 3.78 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml_r1 ;
    PIN A_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 36.38 2.795 36.58 3.505 ;
        END
    END A_P
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 36.86 2.795 37.06 3.505 ;
        END
    END A_N
    PIN B_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 97.82 2.795 98.02 3.505 ;
        END
    END B_P
    PIN B_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 98.3 2.795 98.5 3.505 ;
        END
    END B_N
    PIN C_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 163.1 2.795 163.3 3.505 ;
        END
    END C_P
    PIN C_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 163.58 2.795 163.78 3.505 ;
        END
    END C_N
    PIN Z_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 228.38 2.795 228.58 3.505 ;
        END
    END Z_P
    PIN Z_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 229.34 2.795 229.54 3.505 ;
        END
    END Z_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 262.08 0.22 ;
                RECT 0.09 1.87 261.99 2.03 ;
                RECT 0.09 0 0.25 2.03 ;
                RECT 261.83 0 261.99 2.03 ;
                RECT 0.545 0 0.705 1.18 ;
                RECT 2.305 0 2.465 1.18 ;
                RECT 4.065 0 4.225 1.18 ;
                RECT 5.825 0 5.985 1.18 ;
                RECT 7.585 0 7.745 1.18 ;
                RECT 9.345 0 9.505 1.18 ;
                RECT 11.105 0 11.265 1.18 ;
                RECT 12.865 0 13.025 1.18 ;
                RECT 14.625 0 14.785 1.18 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 262.08 4 ;
                RECT 98.735 1.475 99.165 1.685 ;
                RECT 0.775 2.97 0.935 3.78 ;
                RECT 3.035 2.97 3.195 3.78 ;
                RECT 5.295 2.97 5.455 3.78 ;
                RECT 7.555 2.97 7.715 3.78 ;
                RECT 9.815 2.97 9.975 3.78 ;
                RECT 12.075 2.97 12.235 3.78 ;
                RECT 14.335 2.97 14.495 3.78 ;
                RECT 16.595 2.97 16.755 3.78 ;
                RECT 18.855 2.97 19.015 3.78 ;
                RECT 19.495 2.97 19.655 3.78 ;
                RECT 21.755 2.97 21.915 3.78 ;
                RECT 24.015 2.97 24.175 3.78 ;
                RECT 26.275 2.97 26.435 3.78 ;
                RECT 28.535 2.97 28.695 3.78 ;
                RECT 30.795 2.97 30.955 3.78 ;
                RECT 33.055 2.97 33.215 3.78 ;
                RECT 35.315 2.97 35.475 3.78 ;
                RECT 37.575 2.97 37.735 3.78 ;
                RECT 191.375 1.475 191.805 1.685 ;
                RECT 224.975 1.475 225.405 1.685 ;
                RECT 98.775 3.215 98.985 3.78 ;
            LAYER Metal2 ;
                RECT 98.78 1.435 98.98 3.505 ;
                RECT 191.42 1.435 191.62 2.245 ;
                RECT 225.02 1.435 225.22 2.245 ;
            LAYER Metal3 ;
                RECT 98.735 2 225.265 2.2 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 262.08 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 262.08 3.04 ;
        END
    END VP
    OBS
        LAYER Metal1 ;
            RECT 0.815 1.475 1.245 1.685 ;
            RECT 1.425 0.58 1.585 1.685 ;
            RECT 3.185 0.58 3.345 1.685 ;
            RECT 4.945 0.58 5.105 1.685 ;
            RECT 6.705 0.58 6.865 1.685 ;
            RECT 8.465 0.58 8.625 1.685 ;
            RECT 10.225 0.58 10.385 1.685 ;
            RECT 11.985 0.58 12.145 1.685 ;
            RECT 13.745 0.58 13.905 1.685 ;
            RECT 1.425 1.475 13.905 1.685 ;
            RECT 15.215 1.475 15.645 1.685 ;
            RECT 48.195 1.475 48.625 1.685 ;
            RECT 15.315 0.44 15.475 1.19 ;
            RECT 15.825 0.93 15.985 1.685 ;
            RECT 16.335 0.44 16.495 1.19 ;
            RECT 16.845 0.93 17.005 1.685 ;
            RECT 17.355 0.44 17.515 1.19 ;
            RECT 17.865 0.93 18.025 1.685 ;
            RECT 18.375 0.44 18.535 1.19 ;
            RECT 18.885 0.93 19.045 1.685 ;
            RECT 19.395 0.44 19.555 1.19 ;
            RECT 19.905 0.93 20.065 1.685 ;
            RECT 20.415 0.44 20.575 1.19 ;
            RECT 20.925 0.93 21.085 1.685 ;
            RECT 21.435 0.44 21.595 1.19 ;
            RECT 21.945 0.93 22.105 1.685 ;
            RECT 22.455 0.44 22.615 1.19 ;
            RECT 22.965 0.93 23.125 1.685 ;
            RECT 23.475 0.44 23.635 1.19 ;
            RECT 23.985 0.93 24.145 1.685 ;
            RECT 24.495 0.44 24.655 1.19 ;
            RECT 25.005 0.93 25.165 1.685 ;
            RECT 25.515 0.44 25.675 1.19 ;
            RECT 26.025 0.93 26.185 1.685 ;
            RECT 26.535 0.44 26.695 1.19 ;
            RECT 27.045 0.93 27.205 1.685 ;
            RECT 27.555 0.44 27.715 1.19 ;
            RECT 28.065 0.93 28.225 1.685 ;
            RECT 28.575 0.44 28.735 1.19 ;
            RECT 29.085 0.93 29.245 1.685 ;
            RECT 29.595 0.44 29.755 1.19 ;
            RECT 30.105 0.93 30.265 1.685 ;
            RECT 30.615 0.44 30.775 1.19 ;
            RECT 31.125 0.93 31.285 1.685 ;
            RECT 31.635 0.44 31.795 1.19 ;
            RECT 32.145 0.93 32.305 1.685 ;
            RECT 32.655 0.44 32.815 1.19 ;
            RECT 33.165 0.93 33.325 1.685 ;
            RECT 33.675 0.44 33.835 1.19 ;
            RECT 34.185 0.93 34.345 1.685 ;
            RECT 34.695 0.44 34.855 1.19 ;
            RECT 35.205 0.93 35.365 1.685 ;
            RECT 35.715 0.44 35.875 1.19 ;
            RECT 36.225 0.93 36.385 1.685 ;
            RECT 36.735 0.44 36.895 1.19 ;
            RECT 37.245 0.93 37.405 1.685 ;
            RECT 37.755 0.44 37.915 1.19 ;
            RECT 38.265 0.93 38.425 1.685 ;
            RECT 38.775 0.44 38.935 1.19 ;
            RECT 39.285 0.93 39.445 1.685 ;
            RECT 39.795 0.44 39.955 1.19 ;
            RECT 40.305 0.93 40.465 1.685 ;
            RECT 40.815 0.44 40.975 1.19 ;
            RECT 41.325 0.93 41.485 1.685 ;
            RECT 41.835 0.44 41.995 1.19 ;
            RECT 42.345 0.93 42.505 1.685 ;
            RECT 42.855 0.44 43.015 1.19 ;
            RECT 43.365 0.93 43.525 1.685 ;
            RECT 43.875 0.44 44.035 1.19 ;
            RECT 44.385 0.93 44.545 1.685 ;
            RECT 44.895 0.44 45.055 1.19 ;
            RECT 45.405 0.93 45.565 1.685 ;
            RECT 45.915 0.44 46.075 1.19 ;
            RECT 46.425 0.93 46.585 1.685 ;
            RECT 46.935 0.44 47.095 1.19 ;
            RECT 47.445 0.93 47.605 1.685 ;
            RECT 47.955 0.44 48.115 1.19 ;
            RECT 15.825 1.475 31.285 1.685 ;
            RECT 32.145 1.475 47.605 1.685 ;
            RECT 15.315 0.44 48.115 0.65 ;
            RECT 48.815 1.475 49.245 1.685 ;
            RECT 98.115 1.475 98.545 1.685 ;
            RECT 48.915 0.44 49.075 1.19 ;
            RECT 49.425 0.93 49.585 1.685 ;
            RECT 49.935 0.44 50.095 1.19 ;
            RECT 50.445 0.93 50.605 1.685 ;
            RECT 50.955 0.44 51.115 1.19 ;
            RECT 51.465 0.93 51.625 1.685 ;
            RECT 51.975 0.44 52.135 1.19 ;
            RECT 52.485 0.93 52.645 1.685 ;
            RECT 52.995 0.44 53.155 1.19 ;
            RECT 53.505 0.93 53.665 1.685 ;
            RECT 54.015 0.44 54.175 1.19 ;
            RECT 54.525 0.93 54.685 1.685 ;
            RECT 55.035 0.44 55.195 1.19 ;
            RECT 55.545 0.93 55.705 1.685 ;
            RECT 56.055 0.44 56.215 1.19 ;
            RECT 56.565 0.93 56.725 1.685 ;
            RECT 57.075 0.44 57.235 1.19 ;
            RECT 57.585 0.93 57.745 1.685 ;
            RECT 58.095 0.44 58.255 1.19 ;
            RECT 58.605 0.93 58.765 1.685 ;
            RECT 59.115 0.44 59.275 1.19 ;
            RECT 59.625 0.93 59.785 1.685 ;
            RECT 60.135 0.44 60.295 1.19 ;
            RECT 60.645 0.93 60.805 1.685 ;
            RECT 61.155 0.44 61.315 1.19 ;
            RECT 61.665 0.93 61.825 1.685 ;
            RECT 62.175 0.44 62.335 1.19 ;
            RECT 62.685 0.93 62.845 1.685 ;
            RECT 63.195 0.44 63.355 1.19 ;
            RECT 63.705 0.93 63.865 1.685 ;
            RECT 64.215 0.44 64.375 1.19 ;
            RECT 64.725 0.93 64.885 1.685 ;
            RECT 65.235 0.44 65.395 1.19 ;
            RECT 65.745 0.93 65.905 1.685 ;
            RECT 66.255 0.44 66.415 1.19 ;
            RECT 66.765 0.93 66.925 1.685 ;
            RECT 67.275 0.44 67.435 1.19 ;
            RECT 67.785 0.93 67.945 1.685 ;
            RECT 68.295 0.44 68.455 1.19 ;
            RECT 68.805 0.93 68.965 1.685 ;
            RECT 69.315 0.44 69.475 1.19 ;
            RECT 69.825 0.93 69.985 1.685 ;
            RECT 70.335 0.44 70.495 1.19 ;
            RECT 70.845 0.93 71.005 1.685 ;
            RECT 71.355 0.44 71.515 1.19 ;
            RECT 71.865 0.93 72.025 1.685 ;
            RECT 72.375 0.44 72.535 1.19 ;
            RECT 72.885 0.93 73.045 1.685 ;
            RECT 73.395 0.44 73.555 1.19 ;
            RECT 73.905 0.93 74.065 1.685 ;
            RECT 74.415 0.44 74.575 1.19 ;
            RECT 74.925 0.93 75.085 1.685 ;
            RECT 75.435 0.44 75.595 1.19 ;
            RECT 75.945 0.93 76.105 1.685 ;
            RECT 76.455 0.44 76.615 1.19 ;
            RECT 76.965 0.93 77.125 1.685 ;
            RECT 77.475 0.44 77.635 1.19 ;
            RECT 77.985 0.93 78.145 1.685 ;
            RECT 78.495 0.44 78.655 1.19 ;
            RECT 79.005 0.93 79.165 1.685 ;
            RECT 79.515 0.44 79.675 1.19 ;
            RECT 80.025 0.93 80.185 1.685 ;
            RECT 80.535 0.44 80.695 1.19 ;
            RECT 81.045 0.93 81.205 1.685 ;
            RECT 81.555 0.44 81.715 1.19 ;
            RECT 82.065 0.93 82.225 1.685 ;
            RECT 82.575 0.44 82.735 1.19 ;
            RECT 83.085 0.93 83.245 1.685 ;
            RECT 83.595 0.44 83.755 1.19 ;
            RECT 84.105 0.93 84.265 1.685 ;
            RECT 84.615 0.44 84.775 1.19 ;
            RECT 85.125 0.93 85.285 1.685 ;
            RECT 85.635 0.44 85.795 1.19 ;
            RECT 86.145 0.93 86.305 1.685 ;
            RECT 86.655 0.44 86.815 1.19 ;
            RECT 87.165 0.93 87.325 1.685 ;
            RECT 87.675 0.44 87.835 1.19 ;
            RECT 88.185 0.93 88.345 1.685 ;
            RECT 88.695 0.44 88.855 1.19 ;
            RECT 89.205 0.93 89.365 1.685 ;
            RECT 89.715 0.44 89.875 1.19 ;
            RECT 90.225 0.93 90.385 1.685 ;
            RECT 90.735 0.44 90.895 1.19 ;
            RECT 91.245 0.93 91.405 1.685 ;
            RECT 91.755 0.44 91.915 1.19 ;
            RECT 92.265 0.93 92.425 1.685 ;
            RECT 92.775 0.44 92.935 1.19 ;
            RECT 93.285 0.93 93.445 1.685 ;
            RECT 93.795 0.44 93.955 1.19 ;
            RECT 94.305 0.93 94.465 1.685 ;
            RECT 94.815 0.44 94.975 1.19 ;
            RECT 95.325 0.93 95.485 1.685 ;
            RECT 95.835 0.44 95.995 1.19 ;
            RECT 96.345 0.93 96.505 1.685 ;
            RECT 96.855 0.44 97.015 1.19 ;
            RECT 97.365 0.93 97.525 1.685 ;
            RECT 97.875 0.44 98.035 1.19 ;
            RECT 49.425 1.475 73.045 1.685 ;
            RECT 73.905 1.475 97.525 1.685 ;
            RECT 48.915 0.44 98.035 0.65 ;
            RECT 98.835 0.44 98.995 1.19 ;
            RECT 99.345 0.93 99.505 1.685 ;
            RECT 99.855 0.44 100.015 1.19 ;
            RECT 100.365 0.93 100.525 1.685 ;
            RECT 100.875 0.44 101.035 1.19 ;
            RECT 101.385 0.93 101.545 1.685 ;
            RECT 101.895 0.44 102.055 1.19 ;
            RECT 102.405 0.93 102.565 1.685 ;
            RECT 102.915 0.44 103.075 1.19 ;
            RECT 103.425 0.93 103.585 1.685 ;
            RECT 103.935 0.44 104.095 1.19 ;
            RECT 104.445 0.93 104.605 1.685 ;
            RECT 104.955 0.44 105.115 1.19 ;
            RECT 105.465 0.93 105.625 1.685 ;
            RECT 105.975 0.44 106.135 1.19 ;
            RECT 106.485 0.93 106.645 1.685 ;
            RECT 106.995 0.44 107.155 1.19 ;
            RECT 107.505 0.93 107.665 1.685 ;
            RECT 108.015 0.44 108.175 1.19 ;
            RECT 108.525 0.93 108.685 1.685 ;
            RECT 109.035 0.44 109.195 1.19 ;
            RECT 109.545 0.93 109.705 1.685 ;
            RECT 110.055 0.44 110.215 1.19 ;
            RECT 110.565 0.93 110.725 1.685 ;
            RECT 111.075 0.44 111.235 1.19 ;
            RECT 111.585 0.93 111.745 1.685 ;
            RECT 112.095 0.44 112.255 1.19 ;
            RECT 112.605 0.93 112.765 1.685 ;
            RECT 113.115 0.44 113.275 1.19 ;
            RECT 113.625 0.93 113.785 1.685 ;
            RECT 114.135 0.44 114.295 1.19 ;
            RECT 114.645 0.93 114.805 1.685 ;
            RECT 115.155 0.44 115.315 1.19 ;
            RECT 115.665 0.93 115.825 1.685 ;
            RECT 116.175 0.44 116.335 1.19 ;
            RECT 116.685 0.93 116.845 1.685 ;
            RECT 117.195 0.44 117.355 1.19 ;
            RECT 117.705 0.93 117.865 1.685 ;
            RECT 118.215 0.44 118.375 1.19 ;
            RECT 118.725 0.93 118.885 1.685 ;
            RECT 119.235 0.44 119.395 1.19 ;
            RECT 119.745 0.93 119.905 1.685 ;
            RECT 120.255 0.44 120.415 1.19 ;
            RECT 120.765 0.93 120.925 1.685 ;
            RECT 121.275 0.44 121.435 1.19 ;
            RECT 121.785 0.93 121.945 1.685 ;
            RECT 122.295 0.44 122.455 1.19 ;
            RECT 122.805 0.93 122.965 1.685 ;
            RECT 123.315 0.44 123.475 1.19 ;
            RECT 99.345 1.475 122.965 1.685 ;
            RECT 98.835 0.44 123.475 0.65 ;
            RECT 124.175 1.475 124.605 1.685 ;
            RECT 124.275 0.44 124.435 1.19 ;
            RECT 124.785 0.93 124.945 1.685 ;
            RECT 125.295 0.44 125.455 1.19 ;
            RECT 125.805 0.93 125.965 1.685 ;
            RECT 126.315 0.44 126.475 1.19 ;
            RECT 126.825 0.93 126.985 1.685 ;
            RECT 127.335 0.44 127.495 1.19 ;
            RECT 127.845 0.93 128.005 1.685 ;
            RECT 128.355 0.44 128.515 1.19 ;
            RECT 128.865 0.93 129.025 1.685 ;
            RECT 129.375 0.44 129.535 1.19 ;
            RECT 129.885 0.93 130.045 1.685 ;
            RECT 130.395 0.44 130.555 1.19 ;
            RECT 130.905 0.93 131.065 1.685 ;
            RECT 131.415 0.44 131.575 1.19 ;
            RECT 131.925 0.93 132.085 1.685 ;
            RECT 132.435 0.44 132.595 1.19 ;
            RECT 132.945 0.93 133.105 1.685 ;
            RECT 133.455 0.44 133.615 1.19 ;
            RECT 133.965 0.93 134.125 1.685 ;
            RECT 134.475 0.44 134.635 1.19 ;
            RECT 134.985 0.93 135.145 1.685 ;
            RECT 135.495 0.44 135.655 1.19 ;
            RECT 136.005 0.93 136.165 1.685 ;
            RECT 136.515 0.44 136.675 1.19 ;
            RECT 137.025 0.93 137.185 1.685 ;
            RECT 137.535 0.44 137.695 1.19 ;
            RECT 138.045 0.93 138.205 1.685 ;
            RECT 138.555 0.44 138.715 1.19 ;
            RECT 139.065 0.93 139.225 1.685 ;
            RECT 139.575 0.44 139.735 1.19 ;
            RECT 140.085 0.93 140.245 1.685 ;
            RECT 140.595 0.44 140.755 1.19 ;
            RECT 141.105 0.93 141.265 1.685 ;
            RECT 141.615 0.44 141.775 1.19 ;
            RECT 142.125 0.93 142.285 1.685 ;
            RECT 142.635 0.44 142.795 1.19 ;
            RECT 143.145 0.93 143.305 1.685 ;
            RECT 143.655 0.44 143.815 1.19 ;
            RECT 144.165 0.93 144.325 1.685 ;
            RECT 144.675 0.44 144.835 1.19 ;
            RECT 145.185 0.93 145.345 1.685 ;
            RECT 145.695 0.44 145.855 1.19 ;
            RECT 146.205 0.93 146.365 1.685 ;
            RECT 146.715 0.44 146.875 1.19 ;
            RECT 147.225 0.93 147.385 1.685 ;
            RECT 147.735 0.44 147.895 1.19 ;
            RECT 148.245 0.93 148.405 1.685 ;
            RECT 148.755 0.44 148.915 1.19 ;
            RECT 149.265 0.93 149.425 1.685 ;
            RECT 149.775 0.44 149.935 1.19 ;
            RECT 150.285 0.93 150.445 1.685 ;
            RECT 150.795 0.44 150.955 1.19 ;
            RECT 151.305 0.93 151.465 1.685 ;
            RECT 151.815 0.44 151.975 1.19 ;
            RECT 152.325 0.93 152.485 1.685 ;
            RECT 152.835 0.44 152.995 1.19 ;
            RECT 153.345 0.93 153.505 1.685 ;
            RECT 153.855 0.44 154.015 1.19 ;
            RECT 154.365 0.93 154.525 1.685 ;
            RECT 154.875 0.44 155.035 1.19 ;
            RECT 155.385 0.93 155.545 1.685 ;
            RECT 155.895 0.44 156.055 1.19 ;
            RECT 156.405 0.93 156.565 1.685 ;
            RECT 156.915 0.44 157.075 1.19 ;
            RECT 124.785 1.475 156.565 1.685 ;
            RECT 124.275 0.44 157.075 0.65 ;
            RECT 1.295 2.28 1.725 2.49 ;
            RECT 1.905 2.28 2.065 3.23 ;
            RECT 4.165 2.28 4.325 3.23 ;
            RECT 6.425 2.28 6.585 3.23 ;
            RECT 8.685 2.28 8.845 3.23 ;
            RECT 10.945 2.28 11.105 3.23 ;
            RECT 13.205 2.28 13.365 3.23 ;
            RECT 15.465 2.28 15.625 3.23 ;
            RECT 17.725 2.28 17.885 3.23 ;
            RECT 1.905 2.28 17.885 2.49 ;
            RECT 157.775 1.475 158.205 1.685 ;
            RECT 157.875 0.44 158.035 1.19 ;
            RECT 158.385 0.93 158.545 1.685 ;
            RECT 158.895 0.44 159.055 1.19 ;
            RECT 159.405 0.93 159.565 1.685 ;
            RECT 159.915 0.44 160.075 1.19 ;
            RECT 160.425 0.93 160.585 1.685 ;
            RECT 160.935 0.44 161.095 1.19 ;
            RECT 161.445 0.93 161.605 1.685 ;
            RECT 161.955 0.44 162.115 1.19 ;
            RECT 162.465 0.93 162.625 1.685 ;
            RECT 162.975 0.44 163.135 1.19 ;
            RECT 163.485 0.93 163.645 1.685 ;
            RECT 163.995 0.44 164.155 1.19 ;
            RECT 164.505 0.93 164.665 1.685 ;
            RECT 165.015 0.44 165.175 1.19 ;
            RECT 165.525 0.93 165.685 1.685 ;
            RECT 166.035 0.44 166.195 1.19 ;
            RECT 166.545 0.93 166.705 1.685 ;
            RECT 167.055 0.44 167.215 1.19 ;
            RECT 167.565 0.93 167.725 1.685 ;
            RECT 168.075 0.44 168.235 1.19 ;
            RECT 168.585 0.93 168.745 1.685 ;
            RECT 169.095 0.44 169.255 1.19 ;
            RECT 169.605 0.93 169.765 1.685 ;
            RECT 170.115 0.44 170.275 1.19 ;
            RECT 170.625 0.93 170.785 1.685 ;
            RECT 171.135 0.44 171.295 1.19 ;
            RECT 171.645 0.93 171.805 1.685 ;
            RECT 172.155 0.44 172.315 1.19 ;
            RECT 172.665 0.93 172.825 1.685 ;
            RECT 173.175 0.44 173.335 1.19 ;
            RECT 173.685 0.93 173.845 1.685 ;
            RECT 174.195 0.44 174.355 1.19 ;
            RECT 174.705 0.93 174.865 1.685 ;
            RECT 175.215 0.44 175.375 1.19 ;
            RECT 175.725 0.93 175.885 1.685 ;
            RECT 176.235 0.44 176.395 1.19 ;
            RECT 176.745 0.93 176.905 1.685 ;
            RECT 177.255 0.44 177.415 1.19 ;
            RECT 177.765 0.93 177.925 1.685 ;
            RECT 178.275 0.44 178.435 1.19 ;
            RECT 178.785 0.93 178.945 1.685 ;
            RECT 179.295 0.44 179.455 1.19 ;
            RECT 179.805 0.93 179.965 1.685 ;
            RECT 180.315 0.44 180.475 1.19 ;
            RECT 180.825 0.93 180.985 1.685 ;
            RECT 181.335 0.44 181.495 1.19 ;
            RECT 181.845 0.93 182.005 1.685 ;
            RECT 182.355 0.44 182.515 1.19 ;
            RECT 182.865 0.93 183.025 1.685 ;
            RECT 183.375 0.44 183.535 1.19 ;
            RECT 183.885 0.93 184.045 1.685 ;
            RECT 184.395 0.44 184.555 1.19 ;
            RECT 184.905 0.93 185.065 1.685 ;
            RECT 185.415 0.44 185.575 1.19 ;
            RECT 185.925 0.93 186.085 1.685 ;
            RECT 186.435 0.44 186.595 1.19 ;
            RECT 186.945 0.93 187.105 1.685 ;
            RECT 187.455 0.44 187.615 1.19 ;
            RECT 187.965 0.93 188.125 1.685 ;
            RECT 188.475 0.44 188.635 1.19 ;
            RECT 188.985 0.93 189.145 1.685 ;
            RECT 189.495 0.44 189.655 1.19 ;
            RECT 190.005 0.93 190.165 1.685 ;
            RECT 190.515 0.44 190.675 1.19 ;
            RECT 158.385 1.475 190.165 1.685 ;
            RECT 157.875 0.44 190.675 0.65 ;
            RECT 20.015 2.28 20.445 2.49 ;
            RECT 20.625 2.28 20.785 3.23 ;
            RECT 22.885 2.28 23.045 3.23 ;
            RECT 25.145 2.28 25.305 3.23 ;
            RECT 27.405 2.28 27.565 3.23 ;
            RECT 29.665 2.28 29.825 3.23 ;
            RECT 31.925 2.28 32.085 3.23 ;
            RECT 34.185 2.28 34.345 3.23 ;
            RECT 36.445 2.28 36.605 3.23 ;
            RECT 20.625 2.28 36.605 2.49 ;
            RECT 191.475 0.44 191.635 1.19 ;
            RECT 191.985 0.93 192.145 1.685 ;
            RECT 192.495 0.44 192.655 1.19 ;
            RECT 193.005 0.93 193.165 1.685 ;
            RECT 193.515 0.44 193.675 1.19 ;
            RECT 194.025 0.93 194.185 1.685 ;
            RECT 194.535 0.44 194.695 1.19 ;
            RECT 195.045 0.93 195.205 1.685 ;
            RECT 195.555 0.44 195.715 1.19 ;
            RECT 196.065 0.93 196.225 1.685 ;
            RECT 196.575 0.44 196.735 1.19 ;
            RECT 197.085 0.93 197.245 1.685 ;
            RECT 197.595 0.44 197.755 1.19 ;
            RECT 198.105 0.93 198.265 1.685 ;
            RECT 198.615 0.44 198.775 1.19 ;
            RECT 199.125 0.93 199.285 1.685 ;
            RECT 199.635 0.44 199.795 1.19 ;
            RECT 200.145 0.93 200.305 1.685 ;
            RECT 200.655 0.44 200.815 1.19 ;
            RECT 201.165 0.93 201.325 1.685 ;
            RECT 201.675 0.44 201.835 1.19 ;
            RECT 202.185 0.93 202.345 1.685 ;
            RECT 202.695 0.44 202.855 1.19 ;
            RECT 203.205 0.93 203.365 1.685 ;
            RECT 203.715 0.44 203.875 1.19 ;
            RECT 204.225 0.93 204.385 1.685 ;
            RECT 204.735 0.44 204.895 1.19 ;
            RECT 205.245 0.93 205.405 1.685 ;
            RECT 205.755 0.44 205.915 1.19 ;
            RECT 206.265 0.93 206.425 1.685 ;
            RECT 206.775 0.44 206.935 1.19 ;
            RECT 207.285 0.93 207.445 1.685 ;
            RECT 207.795 0.44 207.955 1.19 ;
            RECT 208.305 0.93 208.465 1.685 ;
            RECT 208.815 0.44 208.975 1.19 ;
            RECT 209.325 0.93 209.485 1.685 ;
            RECT 209.835 0.44 209.995 1.19 ;
            RECT 210.345 0.93 210.505 1.685 ;
            RECT 210.855 0.44 211.015 1.19 ;
            RECT 211.365 0.93 211.525 1.685 ;
            RECT 211.875 0.44 212.035 1.19 ;
            RECT 212.385 0.93 212.545 1.685 ;
            RECT 212.895 0.44 213.055 1.19 ;
            RECT 213.405 0.93 213.565 1.685 ;
            RECT 213.915 0.44 214.075 1.19 ;
            RECT 214.425 0.93 214.585 1.685 ;
            RECT 214.935 0.44 215.095 1.19 ;
            RECT 215.445 0.93 215.605 1.685 ;
            RECT 215.955 0.44 216.115 1.19 ;
            RECT 216.465 0.93 216.625 1.685 ;
            RECT 216.975 0.44 217.135 1.19 ;
            RECT 217.485 0.93 217.645 1.685 ;
            RECT 217.995 0.44 218.155 1.19 ;
            RECT 218.505 0.93 218.665 1.685 ;
            RECT 219.015 0.44 219.175 1.19 ;
            RECT 219.525 0.93 219.685 1.685 ;
            RECT 220.035 0.44 220.195 1.19 ;
            RECT 220.545 0.93 220.705 1.685 ;
            RECT 221.055 0.44 221.215 1.19 ;
            RECT 221.565 0.93 221.725 1.685 ;
            RECT 222.075 0.44 222.235 1.19 ;
            RECT 222.585 0.93 222.745 1.685 ;
            RECT 223.095 0.44 223.255 1.19 ;
            RECT 223.605 0.93 223.765 1.685 ;
            RECT 224.115 0.44 224.275 1.19 ;
            RECT 191.985 1.475 223.765 1.685 ;
            RECT 191.475 0.44 224.275 0.65 ;
            RECT 225.075 0.44 225.235 1.19 ;
            RECT 225.585 0.93 225.745 1.685 ;
            RECT 226.095 0.44 226.255 1.19 ;
            RECT 226.605 0.93 226.765 1.685 ;
            RECT 227.115 0.44 227.275 1.19 ;
            RECT 227.625 0.93 227.785 1.685 ;
            RECT 228.135 0.44 228.295 1.19 ;
            RECT 228.645 0.93 228.805 1.685 ;
            RECT 229.155 0.44 229.315 1.19 ;
            RECT 229.665 0.93 229.825 1.685 ;
            RECT 230.175 0.44 230.335 1.19 ;
            RECT 230.685 0.93 230.845 1.685 ;
            RECT 231.195 0.44 231.355 1.19 ;
            RECT 231.705 0.93 231.865 1.685 ;
            RECT 232.215 0.44 232.375 1.19 ;
            RECT 232.725 0.93 232.885 1.685 ;
            RECT 233.235 0.44 233.395 1.19 ;
            RECT 233.745 0.93 233.905 1.685 ;
            RECT 234.255 0.44 234.415 1.19 ;
            RECT 234.765 0.93 234.925 1.685 ;
            RECT 235.275 0.44 235.435 1.19 ;
            RECT 235.785 0.93 235.945 1.685 ;
            RECT 236.295 0.44 236.455 1.19 ;
            RECT 236.805 0.93 236.965 1.685 ;
            RECT 237.315 0.44 237.475 1.19 ;
            RECT 237.825 0.93 237.985 1.685 ;
            RECT 238.335 0.44 238.495 1.19 ;
            RECT 238.845 0.93 239.005 1.685 ;
            RECT 239.355 0.44 239.515 1.19 ;
            RECT 239.865 0.93 240.025 1.685 ;
            RECT 240.375 0.44 240.535 1.19 ;
            RECT 240.885 0.93 241.045 1.685 ;
            RECT 241.395 0.44 241.555 1.19 ;
            RECT 241.905 0.93 242.065 1.685 ;
            RECT 242.415 0.44 242.575 1.19 ;
            RECT 242.925 0.93 243.085 1.685 ;
            RECT 243.435 0.44 243.595 1.19 ;
            RECT 243.945 0.93 244.105 1.685 ;
            RECT 244.455 0.44 244.615 1.19 ;
            RECT 244.965 0.93 245.125 1.685 ;
            RECT 245.475 0.44 245.635 1.19 ;
            RECT 245.985 0.93 246.145 1.685 ;
            RECT 246.495 0.44 246.655 1.19 ;
            RECT 247.005 0.93 247.165 1.685 ;
            RECT 247.515 0.44 247.675 1.19 ;
            RECT 248.025 0.93 248.185 1.685 ;
            RECT 248.535 0.44 248.695 1.19 ;
            RECT 249.045 0.93 249.205 1.685 ;
            RECT 249.555 0.44 249.715 1.19 ;
            RECT 250.065 0.93 250.225 1.685 ;
            RECT 250.575 0.44 250.735 1.19 ;
            RECT 251.085 0.93 251.245 1.685 ;
            RECT 251.595 0.44 251.755 1.19 ;
            RECT 252.105 0.93 252.265 1.685 ;
            RECT 252.615 0.44 252.775 1.19 ;
            RECT 253.125 0.93 253.285 1.685 ;
            RECT 253.635 0.44 253.795 1.19 ;
            RECT 254.145 0.93 254.305 1.685 ;
            RECT 254.655 0.44 254.815 1.19 ;
            RECT 255.165 0.93 255.325 1.685 ;
            RECT 255.675 0.44 255.835 1.19 ;
            RECT 256.185 0.93 256.345 1.685 ;
            RECT 256.695 0.44 256.855 1.19 ;
            RECT 257.205 0.93 257.365 1.685 ;
            RECT 257.715 0.44 257.875 1.19 ;
            RECT 225.585 1.475 257.365 1.685 ;
            RECT 225.075 0.44 257.875 0.65 ;
        LAYER Metal2 ;
            RECT 36.86 1.535 37.06 2.795 ;
            RECT 157.82 1.27 158.02 1.99 ;
            RECT 29.66 1.115 29.86 2.245 ;
            RECT 36.38 1.955 36.58 2.795 ;
            RECT 121.34 1.115 121.54 3.505 ;
            RECT 124.22 1.435 124.42 3.505 ;
            RECT 98.3 1.435 98.5 2.795 ;
            RECT 48.86 1.435 49.06 2.245 ;
            RECT 97.82 1.955 98.02 2.795 ;
            RECT 48.38 1.435 48.58 2.665 ;
            RECT 163.58 2.375 163.78 2.795 ;
            RECT 15.26 1.435 15.46 2.245 ;
            RECT 163.1 1.535 163.3 2.795 ;
            RECT 225.98 1.53 226.18 2.25 ;
            RECT 13.34 0.695 13.54 1.825 ;
            RECT 15.74 0.27 15.94 0.99 ;
            RECT 0.86 0.275 1.06 1.825 ;
            RECT 1.34 2.24 1.54 3.085 ;
            RECT 20.06 2.24 20.26 3.085 ;
            RECT 122.3 1.11 122.5 1.83 ;
            RECT 191.9 0.275 192.1 1.405 ;
            RECT 46.94 0.695 47.14 1.825 ;
            RECT 49.34 0.27 49.54 0.99 ;
            RECT 96.86 1.435 97.06 2.665 ;
            RECT 124.7 0.275 124.9 2.665 ;
            RECT 158.3 0.275 158.5 2.665 ;
            RECT 30.62 1.11 30.82 1.83 ;
            RECT 99.26 0.275 99.46 1.405 ;
            RECT 72.38 0.695 72.58 1.825 ;
            RECT 225.5 0.27 225.7 0.99 ;
            RECT 17.18 0.695 17.38 2.665 ;
            RECT 71.42 0.695 71.62 1.825 ;
            RECT 125.18 1.27 125.38 1.99 ;
            RECT 223.1 1.11 223.3 1.83 ;
            RECT 226.46 0.69 226.66 1.41 ;
            RECT 229.34 1.115 229.54 2.795 ;
            RECT 35.42 2.24 35.62 3.505 ;
            RECT 189.5 1.435 189.7 3.505 ;
            RECT 227.42 2.375 227.62 3.505 ;
            RECT 228.38 2.375 228.58 2.795 ;
        LAYER Metal3 ;
            RECT 36.815 1.58 70.705 1.78 ;
            RECT 157.56 1.58 158.28 1.78 ;
            RECT 29.4 1.16 30.12 1.36 ;
            RECT 121.08 1.16 121.8 1.36 ;
            RECT 29.615 2 36.625 2.2 ;
            RECT 121.295 3.26 124.465 3.46 ;
            RECT 48.815 2 98.065 2.2 ;
            RECT 48.12 2.42 48.84 2.62 ;
            RECT 159.215 2.42 163.825 2.62 ;
            RECT 163.055 1.58 226.225 1.78 ;
            RECT 15 2 15.72 2.2 ;
            RECT 225.72 2 226.44 2.2 ;
            RECT 13.295 0.74 15.985 0.94 ;
            RECT 122.255 1.16 192.145 1.36 ;
            RECT 46.895 0.74 49.585 0.94 ;
            RECT 96.815 2.42 158.545 2.62 ;
            RECT 30.575 1.16 99.505 1.36 ;
            RECT 72.335 0.74 225.745 0.94 ;
            RECT 16.92 0.74 17.64 0.94 ;
            RECT 71.16 0.74 71.88 0.94 ;
            RECT 226.2 0.74 226.92 0.94 ;
            RECT 223.055 1.16 229.585 1.36 ;
            RECT 71.375 1.58 125.425 1.78 ;
            RECT 227.375 2.42 228.625 2.62 ;
            RECT 35.16 3.26 35.88 3.46 ;
            RECT 164.495 3.26 227.665 3.46 ;
        LAYER Metal4 ;
            RECT 70.415 1.58 158.065 1.78 ;
            RECT 29.615 1.16 121.585 1.36 ;
            RECT 48.335 2.42 159.505 2.62 ;
            RECT 15.215 2 226.225 2.2 ;
            RECT 17.135 0.74 226.705 0.94 ;
            RECT 35.375 3.26 164.785 3.46 ;
    END
END mcml_or3_x8_r1
END LIBRARY

