VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cnt_tspc
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cnt_tspc 0 0 ;
  SIZE 9.600 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.260 0.800 9.460 2.900 ;
    END
  END CI
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.300 0.500 8.500 3.280 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.780 0.800 8.980 2.900 ;
    END
  END QN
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
  OBS
    LAYER Metal1 ;
      RECT 0.180 0.500 0.340 0.600 ;
      RECT 0.180 0.600 1.460 0.760 ;
      RECT 0.920 1.360 1.080 1.480 ;
      RECT 0.920 1.480 1.700 1.640 ;
      RECT 1.300 0.760 1.460 1.100 ;
      RECT 1.300 1.100 3.400 1.260 ;
      RECT 1.460 2.120 1.780 2.360 ;
      RECT 1.540 1.640 1.700 2.120 ;
      RECT 1.640 0.600 1.800 0.700 ;
      RECT 1.640 0.700 2.320 0.860 ;
      RECT 1.940 2.540 2.100 2.960 ;
      RECT 1.940 2.960 2.940 3.120 ;
      RECT 1.940 3.120 2.100 3.160 ;
      RECT 2.000 0.660 2.320 0.700 ;
      RECT 2.000 0.860 2.320 0.900 ;
      RECT 2.220 1.920 2.540 2.160 ;
      RECT 2.300 1.460 2.460 1.920 ;
      RECT 2.500 0.220 2.660 0.920 ;
      RECT 2.640 1.440 2.960 1.480 ;
      RECT 2.640 1.480 3.800 1.640 ;
      RECT 2.640 1.640 2.960 1.680 ;
      RECT 2.780 1.680 2.940 2.960 ;
      RECT 3.220 1.940 5.980 2.100 ;
      RECT 3.220 2.100 3.380 2.300 ;
      RECT 3.240 0.540 3.400 1.100 ;
      RECT 3.240 2.600 3.400 3.560 ;
      RECT 3.640 1.360 3.800 1.480 ;
      RECT 3.940 2.540 4.260 2.780 ;
      RECT 3.980 1.520 4.300 1.760 ;
      RECT 4.020 0.540 4.180 1.000 ;
      RECT 4.020 1.000 4.220 1.160 ;
      RECT 4.020 2.780 4.180 3.160 ;
      RECT 4.060 1.160 4.220 1.520 ;
      RECT 4.420 0.900 4.740 1.140 ;
      RECT 4.500 1.140 4.660 1.340 ;
      RECT 4.500 1.340 5.980 1.500 ;
      RECT 4.500 1.500 4.660 1.740 ;
      RECT 4.900 0.440 5.220 0.680 ;
      RECT 4.980 0.680 5.140 1.160 ;
      RECT 4.980 2.600 5.140 3.560 ;
      RECT 5.320 1.820 5.480 1.940 ;
      RECT 5.480 1.500 5.980 1.520 ;
      RECT 5.500 0.220 5.660 0.920 ;
      RECT 5.660 1.520 5.980 1.760 ;
      RECT 5.740 3.100 6.060 3.340 ;
      RECT 5.820 1.300 5.980 1.340 ;
      RECT 5.820 2.100 5.980 3.100 ;
      RECT 6.160 1.140 6.480 1.380 ;
      RECT 6.240 0.540 6.400 1.140 ;
      RECT 6.240 1.380 6.400 3.220 ;
      RECT 6.680 0.440 7.000 0.680 ;
      RECT 6.760 0.680 6.920 1.160 ;
      RECT 6.760 2.600 6.920 3.560 ;
      RECT 6.800 2.180 7.120 2.420 ;
      RECT 6.880 1.940 7.100 2.100 ;
      RECT 6.880 2.100 7.120 2.180 ;
      RECT 6.940 1.820 7.100 1.940 ;
      RECT 7.280 1.740 7.600 1.980 ;
      RECT 7.300 0.540 7.460 1.000 ;
      RECT 7.300 1.000 7.520 1.160 ;
      RECT 7.300 1.980 7.460 3.220 ;
      RECT 7.360 1.160 7.520 1.740 ;
      RECT 7.640 3.100 7.960 3.340 ;
      RECT 7.720 2.260 9.480 2.420 ;
      RECT 7.720 2.420 7.880 3.100 ;
      RECT 7.740 1.260 8.060 1.500 ;
      RECT 7.820 1.500 8.240 1.560 ;
      RECT 7.820 1.560 9.040 1.720 ;
      RECT 8.240 0.940 8.560 0.980 ;
      RECT 8.240 0.980 8.940 1.140 ;
      RECT 8.240 1.140 8.560 1.180 ;
      RECT 8.240 1.720 8.400 1.840 ;
      RECT 8.240 2.600 8.560 2.640 ;
      RECT 8.240 2.640 8.940 2.800 ;
      RECT 8.240 2.800 8.560 2.840 ;
      RECT 8.260 0.220 8.420 0.760 ;
      RECT 8.260 3.020 8.420 3.560 ;
      RECT 8.720 1.520 9.040 1.560 ;
      RECT 8.720 1.720 9.040 1.760 ;
      RECT 8.780 0.500 8.940 0.980 ;
      RECT 8.780 2.800 8.940 3.280 ;
      RECT 9.160 2.220 9.480 2.260 ;
      RECT 9.160 2.420 9.480 2.460 ;
    LAYER Metal2 ;
      RECT 1.520 2.080 1.720 2.560 ;
      RECT 1.520 2.560 7.060 2.760 ;
      RECT 2.060 0.620 2.260 0.680 ;
      RECT 2.060 0.680 2.900 0.880 ;
      RECT 2.060 0.880 2.260 0.940 ;
      RECT 2.280 1.880 2.480 1.940 ;
      RECT 2.280 1.940 3.320 2.140 ;
      RECT 2.280 2.140 2.480 2.200 ;
      RECT 2.700 0.880 2.900 1.720 ;
      RECT 3.120 0.920 4.680 1.120 ;
      RECT 3.120 1.120 3.320 1.940 ;
      RECT 4.000 2.500 4.240 2.560 ;
      RECT 4.000 2.760 4.200 2.820 ;
      RECT 4.040 1.480 4.240 2.500 ;
      RECT 4.480 0.860 4.680 0.920 ;
      RECT 4.480 1.120 4.680 1.180 ;
      RECT 4.960 0.400 5.160 0.460 ;
      RECT 4.960 0.460 6.000 0.660 ;
      RECT 4.960 0.660 5.160 0.720 ;
      RECT 5.720 1.480 5.920 1.720 ;
      RECT 5.720 1.720 7.540 1.920 ;
      RECT 5.800 0.260 6.840 0.400 ;
      RECT 5.800 0.400 6.940 0.460 ;
      RECT 5.800 3.060 6.000 3.120 ;
      RECT 5.800 3.120 7.900 3.320 ;
      RECT 5.800 3.320 6.000 3.380 ;
      RECT 6.220 1.100 6.420 1.280 ;
      RECT 6.220 1.280 8.000 1.480 ;
      RECT 6.640 0.460 6.940 0.660 ;
      RECT 6.740 0.660 6.940 0.720 ;
      RECT 6.860 2.140 7.060 2.560 ;
      RECT 7.340 1.700 7.540 1.720 ;
      RECT 7.340 1.920 7.540 2.020 ;
      RECT 7.700 3.060 7.900 3.120 ;
      RECT 7.700 3.320 7.900 3.380 ;
      RECT 7.800 1.220 8.000 1.280 ;
      RECT 7.800 1.480 8.000 1.540 ;
      RECT 9.220 2.180 9.260 2.500 ;
  END
END cnt_tspc

END LIBRARY
