VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO mcml_fill4
    CLASS CORE  ;
    FOREIGN mcml_fill4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.76 BY 7.56 ;
    SYMMETRY X Y ;
    SITE pemsyn_mcml ;
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 5.76 0.22 ;
                RECT 0 7.34 5.76 7.78 ;
                RECT 0.09 1.865 5.67 2.075 ;
                RECT 0.09 0 0.3 2.075 ;
                RECT 5.46 0 5.67 2.075 ;
                RECT 0.09 5.485 5.67 5.695 ;
                RECT 0.09 5.59 0.3 7.665 ;
                RECT 5.46 5.59 5.67 7.665 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 3.56 5.76 4 ;
        END
    END VDD
    PIN VN
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.32 5.76 0.52 ;
        END
    END VN
    PIN VP
        DIRECTION INPUT ;
        USE ANALOG ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal3 ;
                RECT 0 2.84 5.76 3.04 ;
        END
    END VP
END mcml_fill4
END LIBRARY

