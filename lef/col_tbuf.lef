VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO col_tbuf
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN col_tbuf 0 0 ;
  SIZE 13.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.800 0.340 2.900 ;
    END
  END A
  PIN OE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.940 0.140 5.140 3.640 ;
    END
  END OE
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.900 0.140 6.100 3.640 ;
    END
  END Z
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
      RECT 0.140 1.620 0.460 1.660 ;
      RECT 0.140 1.660 1.700 1.820 ;
      RECT 0.140 1.820 0.460 1.860 ;
      RECT 1.280 0.220 1.440 0.920 ;
      RECT 1.280 2.920 1.440 3.560 ;
      RECT 1.540 1.100 2.160 1.300 ;
      RECT 1.540 1.300 1.840 1.420 ;
      RECT 1.540 1.420 1.700 1.660 ;
      RECT 1.540 1.820 1.700 1.940 ;
      RECT 1.800 2.920 2.040 3.080 ;
      RECT 1.800 3.080 1.960 3.180 ;
      RECT 1.840 1.060 2.160 1.100 ;
      RECT 1.880 1.620 2.680 1.780 ;
      RECT 1.880 1.780 2.040 2.920 ;
      RECT 2.340 0.540 2.500 1.000 ;
      RECT 2.340 1.000 2.600 1.160 ;
      RECT 2.360 1.540 2.680 1.620 ;
      RECT 2.360 2.860 2.520 3.560 ;
      RECT 2.440 1.160 2.600 1.540 ;
      RECT 2.660 2.140 2.980 2.380 ;
      RECT 2.675 2.060 2.965 2.140 ;
      RECT 2.860 0.540 3.020 1.680 ;
      RECT 2.860 1.680 4.800 1.840 ;
      RECT 3.200 1.060 3.520 1.100 ;
      RECT 3.200 1.100 4.360 1.260 ;
      RECT 3.200 1.260 3.520 1.300 ;
      RECT 3.400 0.220 3.560 0.820 ;
      RECT 3.400 1.840 3.560 3.140 ;
      RECT 3.920 2.260 4.080 2.600 ;
      RECT 3.920 2.600 4.780 2.760 ;
      RECT 3.920 2.760 4.080 3.220 ;
      RECT 4.200 1.060 4.360 1.100 ;
      RECT 4.200 1.260 4.360 1.340 ;
      RECT 4.260 2.020 4.580 2.060 ;
      RECT 4.260 2.060 5.320 2.220 ;
      RECT 4.260 2.220 4.580 2.260 ;
      RECT 4.460 0.500 4.620 0.600 ;
      RECT 4.460 0.600 4.700 0.760 ;
      RECT 4.460 2.560 4.780 2.600 ;
      RECT 4.460 2.760 4.780 2.800 ;
      RECT 4.540 0.760 4.700 1.100 ;
      RECT 4.540 1.100 5.320 1.260 ;
      RECT 4.640 1.560 4.800 1.680 ;
      RECT 4.680 1.260 5.320 1.340 ;
      RECT 4.980 2.600 5.140 3.560 ;
      RECT 5.000 1.340 5.320 1.440 ;
      RECT 5.020 0.220 5.180 0.920 ;
      RECT 5.160 1.440 5.320 1.580 ;
      RECT 5.160 1.820 5.320 2.060 ;
      RECT 5.540 0.540 5.700 2.460 ;
      RECT 5.540 2.460 5.840 2.580 ;
      RECT 5.540 2.580 6.160 2.820 ;
      RECT 5.540 2.820 5.840 2.940 ;
      RECT 5.540 2.940 5.700 3.220 ;
    LAYER Metal2 ;
      RECT 0.340 1.580 0.400 1.900 ;
      RECT 1.900 1.020 2.100 1.080 ;
      RECT 1.900 1.080 3.460 1.280 ;
      RECT 1.900 1.280 2.100 1.340 ;
      RECT 2.420 1.500 2.620 1.580 ;
      RECT 2.420 1.580 4.520 1.780 ;
      RECT 2.420 1.780 2.620 1.820 ;
      RECT 2.720 2.100 2.920 2.160 ;
      RECT 2.720 2.160 4.100 2.360 ;
      RECT 2.720 2.360 2.920 2.420 ;
      RECT 3.260 1.020 3.460 1.080 ;
      RECT 3.260 1.280 3.460 1.340 ;
      RECT 3.900 2.360 4.100 3.060 ;
      RECT 3.900 3.060 5.140 3.260 ;
      RECT 4.320 1.780 4.520 2.300 ;
      RECT 4.520 2.520 4.940 2.720 ;
      RECT 4.520 2.720 4.720 2.840 ;
      RECT 4.740 1.060 4.940 2.520 ;
      RECT 4.940 2.940 5.140 3.060 ;
      RECT 5.805 2.540 6.195 2.920 ;
  END
END col_tbuf

END LIBRARY
