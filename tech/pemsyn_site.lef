VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
SITE pemsyn_mcml
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 1.44 BY 7.56 ;
END pemsyn_mcml
SITE pemsyn_mcml_r1
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 1.44 BY 3.78 ;
END pemsyn_mcml_r1
END LIBRARY

