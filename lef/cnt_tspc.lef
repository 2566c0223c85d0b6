VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cnt_tspc
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cnt_tspc 0 0 ;
  SIZE 13.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.580 0.800 13.780 2.900 ;
    END
  END CI
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.620 0.500 12.820 3.280 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.100 0.800 13.300 2.900 ;
    END
  END QN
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
      RECT 4.500 0.500 4.660 0.600 ;
      RECT 4.500 0.600 5.780 0.760 ;
      RECT 5.240 1.360 5.400 1.480 ;
      RECT 5.240 1.480 6.020 1.640 ;
      RECT 5.620 0.760 5.780 1.100 ;
      RECT 5.620 1.100 7.720 1.260 ;
      RECT 5.780 2.120 6.100 2.360 ;
      RECT 5.860 1.640 6.020 2.120 ;
      RECT 5.960 0.600 6.120 0.700 ;
      RECT 5.960 0.700 6.640 0.860 ;
      RECT 6.260 2.540 6.420 2.960 ;
      RECT 6.260 2.960 7.260 3.120 ;
      RECT 6.260 3.120 6.420 3.160 ;
      RECT 6.320 0.660 6.640 0.700 ;
      RECT 6.320 0.860 6.640 0.900 ;
      RECT 6.540 1.920 6.860 2.160 ;
      RECT 6.620 1.460 6.780 1.920 ;
      RECT 6.820 0.220 6.980 0.920 ;
      RECT 6.960 1.440 7.280 1.480 ;
      RECT 6.960 1.480 8.120 1.640 ;
      RECT 6.960 1.640 7.280 1.680 ;
      RECT 7.100 1.680 7.260 2.960 ;
      RECT 7.540 1.940 10.300 2.100 ;
      RECT 7.540 2.100 7.700 2.300 ;
      RECT 7.560 0.540 7.720 1.100 ;
      RECT 7.560 2.600 7.720 3.560 ;
      RECT 7.960 1.360 8.120 1.480 ;
      RECT 8.260 2.540 8.580 2.780 ;
      RECT 8.300 1.520 8.620 1.760 ;
      RECT 8.340 0.540 8.500 1.000 ;
      RECT 8.340 1.000 8.540 1.160 ;
      RECT 8.340 2.780 8.500 3.160 ;
      RECT 8.380 1.160 8.540 1.520 ;
      RECT 8.740 0.900 9.060 1.140 ;
      RECT 8.820 1.140 8.980 1.340 ;
      RECT 8.820 1.340 10.300 1.500 ;
      RECT 8.820 1.500 8.980 1.740 ;
      RECT 9.220 0.440 9.540 0.680 ;
      RECT 9.300 0.680 9.460 1.160 ;
      RECT 9.300 2.600 9.460 3.560 ;
      RECT 9.640 1.820 9.800 1.940 ;
      RECT 9.800 1.500 10.300 1.520 ;
      RECT 9.820 0.220 9.980 0.920 ;
      RECT 9.980 1.520 10.300 1.760 ;
      RECT 10.060 3.100 10.380 3.340 ;
      RECT 10.140 1.300 10.300 1.340 ;
      RECT 10.140 2.100 10.300 3.100 ;
      RECT 10.480 1.140 10.800 1.380 ;
      RECT 10.560 0.540 10.720 1.140 ;
      RECT 10.560 1.380 10.720 3.220 ;
      RECT 11.000 0.440 11.320 0.680 ;
      RECT 11.080 0.680 11.240 1.160 ;
      RECT 11.080 2.600 11.240 3.560 ;
      RECT 11.120 2.180 11.440 2.420 ;
      RECT 11.200 1.940 11.420 2.100 ;
      RECT 11.200 2.100 11.440 2.180 ;
      RECT 11.260 1.820 11.420 1.940 ;
      RECT 11.600 1.740 11.920 1.980 ;
      RECT 11.620 0.540 11.780 1.000 ;
      RECT 11.620 1.000 11.840 1.160 ;
      RECT 11.620 1.980 11.780 3.220 ;
      RECT 11.680 1.160 11.840 1.740 ;
      RECT 11.960 3.100 12.280 3.340 ;
      RECT 12.040 2.260 13.800 2.420 ;
      RECT 12.040 2.420 12.200 3.100 ;
      RECT 12.060 1.260 12.380 1.500 ;
      RECT 12.140 1.500 12.560 1.560 ;
      RECT 12.140 1.560 13.360 1.720 ;
      RECT 12.560 0.940 12.880 0.980 ;
      RECT 12.560 0.980 13.260 1.140 ;
      RECT 12.560 1.140 12.880 1.180 ;
      RECT 12.560 1.720 12.720 1.840 ;
      RECT 12.560 2.600 12.880 2.640 ;
      RECT 12.560 2.640 13.260 2.800 ;
      RECT 12.560 2.800 12.880 2.840 ;
      RECT 12.580 0.220 12.740 0.760 ;
      RECT 12.580 3.020 12.740 3.560 ;
      RECT 13.040 1.520 13.360 1.560 ;
      RECT 13.040 1.720 13.360 1.760 ;
      RECT 13.100 0.500 13.260 0.980 ;
      RECT 13.100 2.800 13.260 3.280 ;
      RECT 13.480 2.220 13.800 2.260 ;
      RECT 13.480 2.420 13.800 2.460 ;
    LAYER Metal2 ;
      RECT 5.840 2.080 6.040 2.560 ;
      RECT 5.840 2.560 11.380 2.760 ;
      RECT 6.380 0.620 6.580 0.680 ;
      RECT 6.380 0.680 7.220 0.880 ;
      RECT 6.380 0.880 6.580 0.940 ;
      RECT 6.600 1.880 6.800 1.940 ;
      RECT 6.600 1.940 7.640 2.140 ;
      RECT 6.600 2.140 6.800 2.200 ;
      RECT 7.020 0.880 7.220 1.720 ;
      RECT 7.440 0.920 9.000 1.120 ;
      RECT 7.440 1.120 7.640 1.940 ;
      RECT 8.320 2.500 8.560 2.560 ;
      RECT 8.320 2.760 8.520 2.820 ;
      RECT 8.360 1.480 8.560 2.500 ;
      RECT 8.800 0.860 9.000 0.920 ;
      RECT 8.800 1.120 9.000 1.180 ;
      RECT 9.280 0.400 9.480 0.460 ;
      RECT 9.280 0.460 10.320 0.660 ;
      RECT 9.280 0.660 9.480 0.720 ;
      RECT 10.040 1.480 10.240 1.720 ;
      RECT 10.040 1.720 11.860 1.920 ;
      RECT 10.120 0.260 11.160 0.400 ;
      RECT 10.120 0.400 11.260 0.460 ;
      RECT 10.120 3.060 10.320 3.120 ;
      RECT 10.120 3.120 12.220 3.320 ;
      RECT 10.120 3.320 10.320 3.380 ;
      RECT 10.540 1.100 10.740 1.280 ;
      RECT 10.540 1.280 12.320 1.480 ;
      RECT 10.960 0.460 11.260 0.660 ;
      RECT 11.060 0.660 11.260 0.720 ;
      RECT 11.180 2.140 11.380 2.560 ;
      RECT 11.660 1.700 11.860 1.720 ;
      RECT 11.660 1.920 11.860 2.020 ;
      RECT 12.020 3.060 12.220 3.120 ;
      RECT 12.020 3.320 12.220 3.380 ;
      RECT 12.120 1.220 12.320 1.280 ;
      RECT 12.120 1.480 12.320 1.540 ;
      RECT 13.540 2.180 13.580 2.500 ;
  END
END cnt_tspc

END LIBRARY
