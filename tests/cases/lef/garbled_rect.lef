# Case of tests/test_lef_views.py: lef/fill_slice.lef with a Metal2 pin SCK whose RECT has three numbers.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fill_slice
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill_slice 0 0 ;
  SIZE 9.600 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN SCK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 0.140 1.300 ;
    END
  END SCK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.600 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.600 0.220 ;
    END
  END VSS
END fill_slice

END LIBRARY
