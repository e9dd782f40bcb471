VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_dff_x4
    CLASS CORE  ;
    FOREIGN mcml_dff_x4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 159.84 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN D_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 7.1 3.215 7.3 4.345 ;
        END
    END D_P
    PIN D_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 7.58 3.215 7.78 4.345 ;
        END
    END D_N
    PIN CK_P
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 116.06 3.215 116.26 4.345 ;
        END
    END CK_P
    PIN CK_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 116.54 3.215 116.74 4.345 ;
        END
    END CK_N
    PIN Q_P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 117.5 3.215 117.7 4.345 ;
        END
    END Q_P
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 118.46 3.215 118.66 4.345 ;
        END
    END Q_N
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 159.84 0.22 ;
                RECT 0 7.34 159.84 7.78 ;
                RECT 0.09 1.865 159.75 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 159.54 0 159.75 2.075 ;
                RECT 0.09 5.485 159.75 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 159.54 5.59 159.75 7.665 ;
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
                RECT 45.645 0 45.805 0.86 ;
                RECT 48.405 0 48.565 0.86 ;
                RECT 51.165 0 51.325 0.86 ;
                RECT 53.925 0 54.085 0.86 ;
                RECT 56.685 0 56.845 0.86 ;
                RECT 59.445 0 59.605 0.86 ;
                RECT 62.205 0 62.365 0.86 ;
                RECT 64.965 0 65.125 0.86 ;
                RECT 67.725 0 67.885 0.86 ;
                RECT 70.485 0 70.645 0.86 ;
                RECT 73.245 0 73.405 0.86 ;
                RECT 76.005 0 76.165 0.86 ;
                RECT 78.765 0 78.925 0.86 ;
                RECT 81.525 0 81.685 0.86 ;
                RECT 84.285 0 84.445 0.86 ;
                RECT 87.045 0 87.205 0.86 ;
                RECT 89.805 0 89.965 0.86 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 159.84 4 ;
                RECT 0.865 3.78 1.025 4.64 ;
                RECT 1.985 3.78 2.145 4.64 ;
                RECT 3.105 3.78 3.265 4.64 ;
                RECT 3.745 3.78 3.905 4.64 ;
                RECT 4.865 3.78 5.025 4.64 ;
                RECT 5.985 3.78 6.145 4.64 ;
                RECT 6.625 3.78 6.785 4.64 ;
                RECT 7.745 3.78 7.905 4.64 ;
                RECT 8.865 3.78 9.025 4.64 ;
                RECT 9.505 3.78 9.665 4.64 ;
                RECT 10.625 3.78 10.785 4.64 ;
                RECT 11.745 3.78 11.905 4.64 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 159.84 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 159.84 3.04 ;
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
            RECT 1.905 1.475 43.465 1.685 ;
            RECT 46.415 1.475 46.845 1.685 ;
            RECT 47.025 0.6 47.185 1.685 ;
            RECT 49.785 0.6 49.945 1.685 ;
            RECT 52.545 0.6 52.705 1.685 ;
            RECT 55.305 0.6 55.465 1.685 ;
            RECT 58.065 0.6 58.225 1.685 ;
            RECT 60.825 0.6 60.985 1.685 ;
            RECT 63.585 0.6 63.745 1.685 ;
            RECT 66.345 0.6 66.505 1.685 ;
            RECT 69.105 0.6 69.265 1.685 ;
            RECT 71.865 0.6 72.025 1.685 ;
            RECT 74.625 0.6 74.785 1.685 ;
            RECT 77.385 0.6 77.545 1.685 ;
            RECT 80.145 0.6 80.305 1.685 ;
            RECT 82.905 0.6 83.065 1.685 ;
            RECT 85.665 0.6 85.825 1.685 ;
            RECT 88.425 0.6 88.585 1.685 ;
            RECT 47.025 1.475 88.585 1.685 ;
            RECT 90.575 1.475 91.005 1.685 ;
            RECT 90.675 0.44 90.835 1.115 ;
            RECT 91.185 0.855 91.345 1.685 ;
            RECT 91.695 0.44 91.855 1.115 ;
            RECT 92.205 0.855 92.365 1.685 ;
            RECT 92.715 0.44 92.875 1.115 ;
            RECT 93.225 0.855 93.385 1.685 ;
            RECT 93.735 0.44 93.895 1.115 ;
            RECT 94.245 0.855 94.405 1.685 ;
            RECT 94.755 0.44 94.915 1.115 ;
            RECT 95.265 0.855 95.425 1.685 ;
            RECT 95.775 0.44 95.935 1.115 ;
            RECT 96.285 0.855 96.445 1.685 ;
            RECT 96.795 0.44 96.955 1.115 ;
            RECT 97.305 0.855 97.465 1.685 ;
            RECT 97.815 0.44 97.975 1.115 ;
            RECT 98.325 0.855 98.485 1.685 ;
            RECT 98.835 0.44 98.995 1.115 ;
            RECT 99.345 0.855 99.505 1.685 ;
            RECT 99.855 0.44 100.015 1.115 ;
            RECT 100.365 0.855 100.525 1.685 ;
            RECT 100.875 0.44 101.035 1.115 ;
            RECT 101.385 0.855 101.545 1.685 ;
            RECT 101.895 0.44 102.055 1.115 ;
            RECT 102.405 0.855 102.565 1.685 ;
            RECT 102.915 0.44 103.075 1.115 ;
            RECT 103.425 0.855 103.585 1.685 ;
            RECT 103.935 0.44 104.095 1.115 ;
            RECT 104.445 0.855 104.605 1.685 ;
            RECT 104.955 0.44 105.115 1.115 ;
            RECT 105.465 0.855 105.625 1.685 ;
            RECT 105.975 0.44 106.135 1.115 ;
            RECT 106.485 0.855 106.645 1.685 ;
            RECT 106.995 0.44 107.155 1.115 ;
            RECT 91.185 1.475 106.645 1.685 ;
            RECT 90.675 0.44 107.155 0.65 ;
            RECT 107.855 1.475 108.285 1.685 ;
            RECT 107.955 0.44 108.115 1.115 ;
            RECT 108.465 0.855 108.625 1.685 ;
            RECT 108.975 0.44 109.135 1.115 ;
            RECT 109.485 0.855 109.645 1.685 ;
            RECT 109.995 0.44 110.155 1.115 ;
            RECT 110.505 0.855 110.665 1.685 ;
            RECT 111.015 0.44 111.175 1.115 ;
            RECT 111.525 0.855 111.685 1.685 ;
            RECT 112.035 0.44 112.195 1.115 ;
            RECT 112.545 0.855 112.705 1.685 ;
            RECT 113.055 0.44 113.215 1.115 ;
            RECT 113.565 0.855 113.725 1.685 ;
            RECT 114.075 0.44 114.235 1.115 ;
            RECT 114.585 0.855 114.745 1.685 ;
            RECT 115.095 0.44 115.255 1.115 ;
            RECT 115.605 0.855 115.765 1.685 ;
            RECT 116.115 0.44 116.275 1.115 ;
            RECT 116.625 0.855 116.785 1.685 ;
            RECT 117.135 0.44 117.295 1.115 ;
            RECT 117.645 0.855 117.805 1.685 ;
            RECT 118.155 0.44 118.315 1.115 ;
            RECT 118.665 0.855 118.825 1.685 ;
            RECT 119.175 0.44 119.335 1.115 ;
            RECT 119.685 0.855 119.845 1.685 ;
            RECT 120.195 0.44 120.355 1.115 ;
            RECT 120.705 0.855 120.865 1.685 ;
            RECT 121.215 0.44 121.375 1.115 ;
            RECT 121.725 0.855 121.885 1.685 ;
            RECT 122.235 0.44 122.395 1.115 ;
            RECT 122.745 0.855 122.905 1.685 ;
            RECT 123.255 0.44 123.415 1.115 ;
            RECT 123.765 0.855 123.925 1.685 ;
            RECT 124.275 0.44 124.435 1.115 ;
            RECT 108.465 1.475 123.925 1.685 ;
            RECT 107.955 0.44 124.435 0.65 ;
            RECT 125.135 1.475 125.565 1.685 ;
            RECT 125.235 0.44 125.395 1.115 ;
            RECT 125.745 0.855 125.905 1.685 ;
            RECT 126.255 0.44 126.415 1.115 ;
            RECT 126.765 0.855 126.925 1.685 ;
            RECT 127.275 0.44 127.435 1.115 ;
            RECT 127.785 0.855 127.945 1.685 ;
            RECT 128.295 0.44 128.455 1.115 ;
            RECT 128.805 0.855 128.965 1.685 ;
            RECT 129.315 0.44 129.475 1.115 ;
            RECT 129.825 0.855 129.985 1.685 ;
            RECT 130.335 0.44 130.495 1.115 ;
            RECT 130.845 0.855 131.005 1.685 ;
            RECT 131.355 0.44 131.515 1.115 ;
            RECT 131.865 0.855 132.025 1.685 ;
            RECT 132.375 0.44 132.535 1.115 ;
            RECT 132.885 0.855 133.045 1.685 ;
            RECT 133.395 0.44 133.555 1.115 ;
            RECT 133.905 0.855 134.065 1.685 ;
            RECT 134.415 0.44 134.575 1.115 ;
            RECT 134.925 0.855 135.085 1.685 ;
            RECT 135.435 0.44 135.595 1.115 ;
            RECT 135.945 0.855 136.105 1.685 ;
            RECT 136.455 0.44 136.615 1.115 ;
            RECT 136.965 0.855 137.125 1.685 ;
            RECT 137.475 0.44 137.635 1.115 ;
            RECT 137.985 0.855 138.145 1.685 ;
            RECT 138.495 0.44 138.655 1.115 ;
            RECT 139.005 0.855 139.165 1.685 ;
            RECT 139.515 0.44 139.675 1.115 ;
            RECT 140.025 0.855 140.185 1.685 ;
            RECT 140.535 0.44 140.695 1.115 ;
            RECT 141.045 0.855 141.205 1.685 ;
            RECT 141.555 0.44 141.715 1.115 ;
            RECT 125.745 1.475 141.205 1.685 ;
            RECT 125.235 0.44 141.715 0.65 ;
            RECT 142.415 1.475 142.845 1.685 ;
            RECT 142.515 0.44 142.675 1.115 ;
            RECT 143.025 0.855 143.185 1.685 ;
            RECT 143.535 0.44 143.695 1.115 ;
            RECT 144.045 0.855 144.205 1.685 ;
            RECT 144.555 0.44 144.715 1.115 ;
            RECT 145.065 0.855 145.225 1.685 ;
            RECT 145.575 0.44 145.735 1.115 ;
            RECT 146.085 0.855 146.245 1.685 ;
            RECT 146.595 0.44 146.755 1.115 ;
            RECT 147.105 0.855 147.265 1.685 ;
            RECT 147.615 0.44 147.775 1.115 ;
            RECT 148.125 0.855 148.285 1.685 ;
            RECT 148.635 0.44 148.795 1.115 ;
            RECT 149.145 0.855 149.305 1.685 ;
            RECT 149.655 0.44 149.815 1.115 ;
            RECT 150.165 0.855 150.325 1.685 ;
            RECT 150.675 0.44 150.835 1.115 ;
            RECT 151.185 0.855 151.345 1.685 ;
            RECT 151.695 0.44 151.855 1.115 ;
            RECT 152.205 0.855 152.365 1.685 ;
            RECT 152.715 0.44 152.875 1.115 ;
            RECT 153.225 0.855 153.385 1.685 ;
            RECT 153.735 0.44 153.895 1.115 ;
            RECT 154.245 0.855 154.405 1.685 ;
            RECT 154.755 0.44 154.915 1.115 ;
            RECT 155.265 0.855 155.425 1.685 ;
            RECT 155.775 0.44 155.935 1.115 ;
            RECT 156.285 0.855 156.445 1.685 ;
            RECT 156.795 0.44 156.955 1.115 ;
            RECT 157.305 0.855 157.465 1.685 ;
            RECT 157.815 0.44 157.975 1.115 ;
            RECT 158.325 0.855 158.485 1.685 ;
            RECT 158.835 0.44 158.995 1.115 ;
            RECT 143.025 1.475 158.485 1.685 ;
            RECT 142.515 0.44 158.995 0.65 ;
            RECT 0.815 5.875 1.245 6.085 ;
            RECT 0.915 6.415 1.075 7.12 ;
            RECT 1.425 5.875 1.585 6.675 ;
            RECT 1.935 6.415 2.095 7.12 ;
            RECT 2.445 5.875 2.605 6.675 ;
            RECT 2.955 6.415 3.115 7.12 ;
            RECT 3.465 5.875 3.625 6.675 ;
            RECT 3.975 6.415 4.135 7.12 ;
            RECT 4.485 5.875 4.645 6.675 ;
            RECT 4.995 6.415 5.155 7.12 ;
            RECT 5.505 5.875 5.665 6.675 ;
            RECT 6.015 6.415 6.175 7.12 ;
            RECT 6.525 5.875 6.685 6.675 ;
            RECT 7.035 6.415 7.195 7.12 ;
            RECT 7.545 5.875 7.705 6.675 ;
            RECT 8.055 6.415 8.215 7.12 ;
            RECT 8.565 5.875 8.725 6.675 ;
            RECT 9.075 6.415 9.235 7.12 ;
            RECT 9.585 5.875 9.745 6.675 ;
            RECT 10.095 6.415 10.255 7.12 ;
            RECT 10.605 5.875 10.765 6.675 ;
            RECT 11.115 6.415 11.275 7.12 ;
            RECT 11.625 5.875 11.785 6.675 ;
            RECT 12.135 6.415 12.295 7.12 ;
            RECT 12.645 5.875 12.805 6.675 ;
            RECT 13.155 6.415 13.315 7.12 ;
            RECT 1.425 5.875 12.805 6.085 ;
            RECT 0.915 6.91 13.315 7.12 ;
            RECT 0.815 5.05 1.245 5.26 ;
            RECT 1.425 4.38 1.585 5.26 ;
            RECT 2.545 4.38 2.705 5.26 ;
            RECT 1.425 5.05 2.705 5.26 ;
            RECT 13.775 5.875 14.205 6.085 ;
            RECT 13.875 6.415 14.035 7.12 ;
            RECT 14.385 5.875 14.545 6.675 ;
            RECT 14.895 6.415 15.055 7.12 ;
            RECT 15.405 5.875 15.565 6.675 ;
            RECT 15.915 6.415 16.075 7.12 ;
            RECT 16.425 5.875 16.585 6.675 ;
            RECT 16.935 6.415 17.095 7.12 ;
            RECT 17.445 5.875 17.605 6.675 ;
            RECT 17.955 6.415 18.115 7.12 ;
            RECT 18.465 5.875 18.625 6.675 ;
            RECT 18.975 6.415 19.135 7.12 ;
            RECT 19.485 5.875 19.645 6.675 ;
            RECT 19.995 6.415 20.155 7.12 ;
            RECT 20.505 5.875 20.665 6.675 ;
            RECT 21.015 6.415 21.175 7.12 ;
            RECT 21.525 5.875 21.685 6.675 ;
            RECT 22.035 6.415 22.195 7.12 ;
            RECT 22.545 5.875 22.705 6.675 ;
            RECT 23.055 6.415 23.215 7.12 ;
            RECT 23.565 5.875 23.725 6.675 ;
            RECT 24.075 6.415 24.235 7.12 ;
            RECT 24.585 5.875 24.745 6.675 ;
            RECT 25.095 6.415 25.255 7.12 ;
            RECT 25.605 5.875 25.765 6.675 ;
            RECT 26.115 6.415 26.275 7.12 ;
            RECT 14.385 5.875 25.765 6.085 ;
            RECT 13.875 6.91 26.275 7.12 ;
            RECT 3.695 5.05 4.125 5.26 ;
            RECT 4.305 4.38 4.465 5.26 ;
            RECT 5.425 4.38 5.585 5.26 ;
            RECT 4.305 5.05 5.585 5.26 ;
            RECT 26.735 5.875 27.165 6.085 ;
            RECT 27.075 6.445 27.235 7.12 ;
            RECT 27.585 5.875 27.745 6.705 ;
            RECT 28.095 6.445 28.255 7.12 ;
            RECT 28.605 5.875 28.765 6.705 ;
            RECT 29.115 6.445 29.275 7.12 ;
            RECT 29.625 5.875 29.785 6.705 ;
            RECT 30.135 6.445 30.295 7.12 ;
            RECT 30.645 5.875 30.805 6.705 ;
            RECT 31.155 6.445 31.315 7.12 ;
            RECT 31.665 5.875 31.825 6.705 ;
            RECT 32.175 6.445 32.335 7.12 ;
            RECT 32.685 5.875 32.845 6.705 ;
            RECT 33.195 6.445 33.355 7.12 ;
            RECT 33.705 5.875 33.865 6.705 ;
            RECT 34.215 6.445 34.375 7.12 ;
            RECT 34.725 5.875 34.885 6.705 ;
            RECT 35.235 6.445 35.395 7.12 ;
            RECT 35.745 5.875 35.905 6.705 ;
            RECT 36.255 6.445 36.415 7.12 ;
            RECT 36.765 5.875 36.925 6.705 ;
            RECT 37.275 6.445 37.435 7.12 ;
            RECT 37.785 5.875 37.945 6.705 ;
            RECT 38.295 6.445 38.455 7.12 ;
            RECT 38.805 5.875 38.965 6.705 ;
            RECT 39.315 6.445 39.475 7.12 ;
            RECT 39.825 5.875 39.985 6.705 ;
            RECT 40.335 6.445 40.495 7.12 ;
            RECT 40.845 5.875 41.005 6.705 ;
            RECT 41.355 6.445 41.515 7.12 ;
            RECT 41.865 5.875 42.025 6.705 ;
            RECT 42.375 6.445 42.535 7.12 ;
            RECT 42.885 5.875 43.045 6.705 ;
            RECT 43.395 6.445 43.555 7.12 ;
            RECT 27.585 5.875 43.045 6.085 ;
            RECT 27.075 6.91 43.555 7.12 ;
            RECT 44.015 5.875 44.445 6.085 ;
            RECT 44.355 6.445 44.515 7.12 ;
            RECT 44.865 5.875 45.025 6.705 ;
            RECT 45.375 6.445 45.535 7.12 ;
            RECT 45.885 5.875 46.045 6.705 ;
            RECT 46.395 6.445 46.555 7.12 ;
            RECT 46.905 5.875 47.065 6.705 ;
            RECT 47.415 6.445 47.575 7.12 ;
            RECT 47.925 5.875 48.085 6.705 ;
            RECT 48.435 6.445 48.595 7.12 ;
            RECT 48.945 5.875 49.105 6.705 ;
            RECT 49.455 6.445 49.615 7.12 ;
            RECT 49.965 5.875 50.125 6.705 ;
            RECT 50.475 6.445 50.635 7.12 ;
            RECT 50.985 5.875 51.145 6.705 ;
            RECT 51.495 6.445 51.655 7.12 ;
            RECT 52.005 5.875 52.165 6.705 ;
            RECT 52.515 6.445 52.675 7.12 ;
            RECT 53.025 5.875 53.185 6.705 ;
            RECT 53.535 6.445 53.695 7.12 ;
            RECT 54.045 5.875 54.205 6.705 ;
            RECT 54.555 6.445 54.715 7.12 ;
            RECT 55.065 5.875 55.225 6.705 ;
            RECT 55.575 6.445 55.735 7.12 ;
            RECT 56.085 5.875 56.245 6.705 ;
            RECT 56.595 6.445 56.755 7.12 ;
            RECT 57.105 5.875 57.265 6.705 ;
            RECT 57.615 6.445 57.775 7.12 ;
            RECT 58.125 5.875 58.285 6.705 ;
            RECT 58.635 6.445 58.795 7.12 ;
            RECT 59.145 5.875 59.305 6.705 ;
            RECT 59.655 6.445 59.815 7.12 ;
            RECT 60.165 5.875 60.325 6.705 ;
            RECT 60.675 6.445 60.835 7.12 ;
            RECT 44.865 5.875 60.325 6.085 ;
            RECT 44.355 6.91 60.835 7.12 ;
            RECT 61.295 5.875 61.725 6.085 ;
            RECT 61.395 6.415 61.555 7.12 ;
            RECT 61.905 5.875 62.065 6.675 ;
            RECT 62.415 6.415 62.575 7.12 ;
            RECT 62.925 5.875 63.085 6.675 ;
            RECT 63.435 6.415 63.595 7.12 ;
            RECT 63.945 5.875 64.105 6.675 ;
            RECT 64.455 6.415 64.615 7.12 ;
            RECT 64.965 5.875 65.125 6.675 ;
            RECT 65.475 6.415 65.635 7.12 ;
            RECT 65.985 5.875 66.145 6.675 ;
            RECT 66.495 6.415 66.655 7.12 ;
            RECT 67.005 5.875 67.165 6.675 ;
            RECT 67.515 6.415 67.675 7.12 ;
            RECT 68.025 5.875 68.185 6.675 ;
            RECT 68.535 6.415 68.695 7.12 ;
            RECT 69.045 5.875 69.205 6.675 ;
            RECT 69.555 6.415 69.715 7.12 ;
            RECT 70.065 5.875 70.225 6.675 ;
            RECT 70.575 6.415 70.735 7.12 ;
            RECT 71.085 5.875 71.245 6.675 ;
            RECT 71.595 6.415 71.755 7.12 ;
            RECT 72.105 5.875 72.265 6.675 ;
            RECT 72.615 6.415 72.775 7.12 ;
            RECT 73.125 5.875 73.285 6.675 ;
            RECT 73.635 6.415 73.795 7.12 ;
            RECT 61.905 5.875 73.285 6.085 ;
            RECT 61.395 6.91 73.795 7.12 ;
            RECT 6.575 5.05 7.005 5.26 ;
            RECT 7.185 4.38 7.345 5.26 ;
            RECT 8.305 4.38 8.465 5.26 ;
            RECT 7.185 5.05 8.465 5.26 ;
            RECT 74.255 5.875 74.685 6.085 ;
            RECT 74.355 6.415 74.515 7.12 ;
            RECT 74.865 5.875 75.025 6.675 ;
            RECT 75.375 6.415 75.535 7.12 ;
            RECT 75.885 5.875 76.045 6.675 ;
            RECT 76.395 6.415 76.555 7.12 ;
            RECT 76.905 5.875 77.065 6.675 ;
            RECT 77.415 6.415 77.575 7.12 ;
            RECT 77.925 5.875 78.085 6.675 ;
            RECT 78.435 6.415 78.595 7.12 ;
            RECT 78.945 5.875 79.105 6.675 ;
            RECT 79.455 6.415 79.615 7.12 ;
            RECT 79.965 5.875 80.125 6.675 ;
            RECT 80.475 6.415 80.635 7.12 ;
            RECT 80.985 5.875 81.145 6.675 ;
            RECT 81.495 6.415 81.655 7.12 ;
            RECT 82.005 5.875 82.165 6.675 ;
            RECT 82.515 6.415 82.675 7.12 ;
            RECT 83.025 5.875 83.185 6.675 ;
            RECT 83.535 6.415 83.695 7.12 ;
            RECT 84.045 5.875 84.205 6.675 ;
            RECT 84.555 6.415 84.715 7.12 ;
            RECT 85.065 5.875 85.225 6.675 ;
            RECT 85.575 6.415 85.735 7.12 ;
            RECT 86.085 5.875 86.245 6.675 ;
            RECT 86.595 6.415 86.755 7.12 ;
            RECT 74.865 5.875 86.245 6.085 ;
            RECT 74.355 6.91 86.755 7.12 ;
            RECT 9.455 5.05 9.885 5.26 ;
            RECT 10.065 4.38 10.225 5.26 ;
            RECT 11.185 4.38 11.345 5.26 ;
            RECT 10.065 5.05 11.345 5.26 ;
            RECT 87.215 5.875 87.645 6.085 ;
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
            RECT 88.065 5.875 103.525 6.085 ;
            RECT 87.555 6.91 104.035 7.12 ;
            RECT 104.495 5.875 104.925 6.085 ;
            RECT 104.835 6.445 104.995 7.12 ;
            RECT 105.345 5.875 105.505 6.705 ;
            RECT 105.855 6.445 106.015 7.12 ;
            RECT 106.365 5.875 106.525 6.705 ;
            RECT 106.875 6.445 107.035 7.12 ;
            RECT 107.385 5.875 107.545 6.705 ;
            RECT 107.895 6.445 108.055 7.12 ;
            RECT 108.405 5.875 108.565 6.705 ;
            RECT 108.915 6.445 109.075 7.12 ;
            RECT 109.425 5.875 109.585 6.705 ;
            RECT 109.935 6.445 110.095 7.12 ;
            RECT 110.445 5.875 110.605 6.705 ;
            RECT 110.955 6.445 111.115 7.12 ;
            RECT 111.465 5.875 111.625 6.705 ;
            RECT 111.975 6.445 112.135 7.12 ;
            RECT 112.485 5.875 112.645 6.705 ;
            RECT 112.995 6.445 113.155 7.12 ;
            RECT 113.505 5.875 113.665 6.705 ;
            RECT 114.015 6.445 114.175 7.12 ;
            RECT 114.525 5.875 114.685 6.705 ;
            RECT 115.035 6.445 115.195 7.12 ;
            RECT 115.545 5.875 115.705 6.705 ;
            RECT 116.055 6.445 116.215 7.12 ;
            RECT 116.565 5.875 116.725 6.705 ;
            RECT 117.075 6.445 117.235 7.12 ;
            RECT 117.585 5.875 117.745 6.705 ;
            RECT 118.095 6.445 118.255 7.12 ;
            RECT 118.605 5.875 118.765 6.705 ;
            RECT 119.115 6.445 119.275 7.12 ;
            RECT 119.625 5.875 119.785 6.705 ;
            RECT 120.135 6.445 120.295 7.12 ;
            RECT 120.645 5.875 120.805 6.705 ;
            RECT 121.155 6.445 121.315 7.12 ;
            RECT 105.345 5.875 120.805 6.085 ;
            RECT 104.835 6.91 121.315 7.12 ;
        LAYER Metal2 ;
            RECT 107.9 1.435 108.1 3.505 ;
            RECT 142.46 1.435 142.66 3.505 ;
            RECT 90.62 1.435 90.82 4.765 ;
            RECT 106.94 0.695 107.14 4.765 ;
            RECT 116.06 4.345 116.26 4.765 ;
            RECT 125.18 0.695 125.38 1.825 ;
            RECT 13.82 4.055 14.02 6.125 ;
            RECT 0.86 5.57 1.06 6.29 ;
            RECT 2.78 1.955 2.98 6.025 ;
            RECT 7.1 1.955 7.3 3.215 ;
            RECT 43.1 5.315 43.3 7.285 ;
            RECT 60.38 5.315 60.58 7.285 ;
            RECT 91.58 1.435 91.78 5.605 ;
            RECT 103.58 6.57 103.78 7.29 ;
            RECT 120.86 6.57 121.06 7.29 ;
            RECT 143.42 1.435 143.62 7.285 ;
            RECT 2.3 4.895 2.5 6.445 ;
            RECT 12.38 4.475 12.58 6.445 ;
            RECT 42.62 4.475 42.82 6.125 ;
            RECT 44.06 5.57 44.26 6.29 ;
            RECT 74.3 4.475 74.5 6.125 ;
            RECT 5.18 3.215 5.38 5.3 ;
            RECT 25.34 5.57 25.54 6.29 ;
            RECT 26.78 5.735 26.98 7.285 ;
            RECT 45.02 5.735 45.22 7.285 ;
            RECT 61.34 5.735 61.54 7.285 ;
            RECT 75.26 3.215 75.46 7.285 ;
            RECT 8.06 3.635 8.26 5.3 ;
            RECT 72.86 3.635 73.06 6.125 ;
            RECT 103.1 5.57 103.3 6.29 ;
            RECT 104.54 1.955 104.74 6.125 ;
            RECT 118.46 1.955 118.66 3.215 ;
            RECT 10.94 4.895 11.14 6.865 ;
            RECT 85.82 5.735 86.02 6.865 ;
            RECT 87.26 5.735 87.46 7.285 ;
            RECT 117.5 4.345 117.7 7.285 ;
            RECT 43.1 1.11 43.3 1.83 ;
            RECT 106.46 0.275 106.66 1.405 ;
            RECT 108.38 0.275 108.58 1.405 ;
            RECT 88.22 1.27 88.42 1.99 ;
            RECT 141.02 0.275 141.22 1.825 ;
            RECT 142.94 0.27 143.14 0.99 ;
            RECT 1.34 0.275 1.54 1.825 ;
            RECT 46.46 0.275 46.66 1.825 ;
            RECT 0.86 2.795 1.06 5.3 ;
            RECT 3.74 2.795 3.94 5.3 ;
            RECT 6.62 2.795 6.82 5.3 ;
            RECT 9.5 2.795 9.7 5.3 ;
            RECT 12.86 6.715 13.06 7.44 ;
            RECT 14.3 2.375 14.5 7.285 ;
            RECT 108.86 1.435 109.06 2.665 ;
            RECT 73.34 6.155 73.54 7.285 ;
            RECT 74.78 6.155 74.98 7.285 ;
            RECT 126.14 1.435 126.34 6.445 ;
        LAYER Metal3 ;
            RECT 107.855 3.26 142.705 3.46 ;
            RECT 106.895 0.74 125.425 0.94 ;
            RECT 90.575 4.52 116.305 4.72 ;
            RECT 7.535 4.1 14.065 4.3 ;
            RECT 2.735 2 7.345 2.2 ;
            RECT 0.815 5.78 3.025 5.98 ;
            RECT 43.055 5.36 91.825 5.56 ;
            RECT 103.535 6.62 121.105 6.82 ;
            RECT 120.815 7.04 143.665 7.24 ;
            RECT 12.335 4.52 74.545 4.72 ;
            RECT 42.575 5.78 44.305 5.98 ;
            RECT 2.255 6.2 12.625 6.4 ;
            RECT 5.135 3.26 75.505 3.46 ;
            RECT 25.295 5.78 27.025 5.98 ;
            RECT 26.735 7.04 75.505 7.24 ;
            RECT 104.495 2 118.705 2.2 ;
            RECT 8.015 3.68 73.105 3.88 ;
            RECT 72.815 4.1 104.785 4.3 ;
            RECT 103.055 5.78 104.785 5.98 ;
            RECT 85.775 5.78 87.505 5.98 ;
            RECT 10.895 6.62 86.065 6.82 ;
            RECT 87.215 7.04 117.745 7.24 ;
            RECT 43.055 1.16 108.625 1.36 ;
            RECT 140.975 0.74 143.185 0.94 ;
            RECT 88.175 1.58 141.265 1.78 ;
            RECT 14.255 2.42 109.105 2.62 ;
            RECT 12.815 7.04 14.545 7.24 ;
            RECT 73.295 6.2 126.385 6.4 ;
    END
END mcml_dff_x4
END LIBRARY

