VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap_slice
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN tap_slice 0 0 ;
  SIZE 13.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 13.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 13.920 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.640 0.220 0.800 1.420 ;
      RECT 0.640 1.990 0.800 3.560 ;
      RECT 1.600 0.220 1.760 1.420 ;
      RECT 1.600 1.990 1.760 3.560 ;
      RECT 2.560 0.220 2.720 1.420 ;
      RECT 2.560 1.990 2.720 3.560 ;
      RECT 3.520 0.220 3.680 1.420 ;
      RECT 3.520 1.990 3.680 3.560 ;
      RECT 4.480 0.220 4.640 1.420 ;
      RECT 4.480 1.990 4.640 3.560 ;
      RECT 5.440 0.220 5.600 1.420 ;
      RECT 5.440 1.990 5.600 3.560 ;
      RECT 6.400 0.220 6.560 1.420 ;
      RECT 6.400 1.990 6.560 3.560 ;
      RECT 7.360 0.220 7.520 1.420 ;
      RECT 7.360 1.990 7.520 3.560 ;
      RECT 8.320 0.220 8.480 1.420 ;
      RECT 8.320 1.990 8.480 3.560 ;
      RECT 9.280 0.220 9.440 1.420 ;
      RECT 9.280 1.990 9.440 3.560 ;
      RECT 10.240 0.220 10.400 1.420 ;
      RECT 10.240 1.990 10.400 3.560 ;
      RECT 11.200 0.220 11.360 1.420 ;
      RECT 11.200 1.990 11.360 3.560 ;
      RECT 12.160 0.220 12.320 1.420 ;
      RECT 12.160 1.990 12.320 3.560 ;
  END
END tap_slice

END LIBRARY
