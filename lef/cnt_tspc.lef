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
      RECT 6.620 1.560 6.780 1.920 ;
      RECT 6.820 0.220 6.980 0.920 ;
      RECT 6.960 1.440 7.280 1.660 ;
      RECT 6.960 1.660 8.120 1.680 ;
      RECT 7.100 1.680 8.120 1.820 ;
      RECT 7.100 1.820 7.260 2.960 ;
      RECT 7.540 2.020 8.160 2.260 ;
      RECT 7.540 2.260 7.840 2.300 ;
      RECT 7.560 0.660 7.720 1.100 ;
      RECT 7.560 2.600 7.720 3.560 ;
      RECT 7.960 1.540 8.120 1.660 ;
      RECT 8.260 2.540 8.580 2.780 ;
      RECT 8.300 1.480 8.620 1.520 ;
      RECT 8.300 1.520 11.900 1.640 ;
      RECT 8.300 1.640 8.980 1.680 ;
      RECT 8.300 1.680 8.620 1.720 ;
      RECT 8.340 0.660 8.500 1.080 ;
      RECT 8.340 1.080 9.120 1.240 ;
      RECT 8.340 1.240 8.500 1.260 ;
      RECT 8.340 2.780 8.500 3.160 ;
      RECT 8.680 2.020 9.800 2.100 ;
      RECT 8.680 2.100 9.000 2.260 ;
      RECT 8.760 1.940 9.800 2.020 ;
      RECT 8.800 1.040 9.120 1.080 ;
      RECT 8.800 1.240 9.120 1.280 ;
      RECT 8.820 1.460 8.980 1.480 ;
      RECT 8.820 1.480 11.900 1.520 ;
      RECT 8.820 1.680 8.980 1.740 ;
      RECT 9.220 0.440 9.540 0.680 ;
      RECT 9.300 0.680 9.460 1.260 ;
      RECT 9.300 2.600 9.460 3.560 ;
      RECT 9.640 1.820 9.800 1.940 ;
      RECT 9.640 2.100 9.800 3.140 ;
      RECT 9.640 3.140 10.400 3.300 ;
      RECT 9.820 0.220 9.980 0.920 ;
      RECT 10.080 3.100 10.400 3.140 ;
      RECT 10.080 3.300 10.400 3.340 ;
      RECT 10.180 1.640 10.340 1.840 ;
      RECT 10.500 1.060 10.820 1.300 ;
      RECT 10.520 1.820 10.840 2.060 ;
      RECT 10.580 0.540 10.740 1.060 ;
      RECT 10.580 2.260 10.760 2.420 ;
      RECT 10.580 2.420 10.740 3.220 ;
      RECT 10.600 2.060 10.760 2.260 ;
      RECT 11.220 0.660 11.380 1.480 ;
      RECT 11.220 2.600 11.380 3.560 ;
      RECT 11.240 2.180 11.560 2.420 ;
      RECT 11.320 1.940 11.560 2.180 ;
      RECT 11.400 1.820 11.560 1.940 ;
      RECT 11.660 0.440 11.980 0.680 ;
      RECT 11.740 0.680 11.900 1.260 ;
      RECT 11.740 1.640 11.900 3.220 ;
      RECT 12.080 3.100 12.400 3.340 ;
      RECT 12.140 1.360 12.460 1.560 ;
      RECT 12.140 1.560 13.360 1.600 ;
      RECT 12.160 2.260 13.800 2.420 ;
      RECT 12.160 2.420 12.320 3.100 ;
      RECT 12.220 1.600 13.360 1.720 ;
      RECT 12.340 0.220 12.500 0.760 ;
      RECT 12.560 0.940 12.880 0.980 ;
      RECT 12.560 0.980 13.400 1.140 ;
      RECT 12.560 1.140 12.880 1.180 ;
      RECT 12.560 2.600 12.880 2.640 ;
      RECT 12.560 2.640 13.400 2.800 ;
      RECT 12.560 2.800 12.880 2.840 ;
      RECT 12.680 1.720 12.840 1.840 ;
      RECT 12.700 3.020 12.860 3.560 ;
      RECT 13.040 1.520 13.360 1.560 ;
      RECT 13.040 1.720 13.360 1.760 ;
      RECT 13.240 0.500 13.400 0.980 ;
      RECT 13.240 2.800 13.400 3.280 ;
      RECT 13.480 2.220 13.800 2.260 ;
      RECT 13.480 2.420 13.800 2.460 ;
    LAYER Metal2 ;
      RECT 5.840 2.080 6.040 2.560 ;
      RECT 5.840 2.560 11.500 2.760 ;
      RECT 6.380 0.620 6.580 0.680 ;
      RECT 6.380 0.680 7.220 0.880 ;
      RECT 6.380 0.880 6.580 0.940 ;
      RECT 6.600 1.880 6.800 1.940 ;
      RECT 6.600 1.940 7.680 2.140 ;
      RECT 6.600 2.140 6.800 2.200 ;
      RECT 7.020 0.880 7.220 1.720 ;
      RECT 7.480 1.500 8.560 1.700 ;
      RECT 7.480 1.700 7.680 1.940 ;
      RECT 7.900 1.980 8.100 2.040 ;
      RECT 7.900 2.040 8.940 2.240 ;
      RECT 7.900 2.240 8.100 2.300 ;
      RECT 8.320 2.500 8.520 2.560 ;
      RECT 8.320 2.760 8.520 2.820 ;
      RECT 8.360 1.440 8.560 1.500 ;
      RECT 8.360 1.700 8.560 1.760 ;
      RECT 8.740 1.980 8.940 2.040 ;
      RECT 8.740 2.240 8.940 2.300 ;
      RECT 8.860 1.000 9.060 1.060 ;
      RECT 8.860 1.060 9.360 1.320 ;
      RECT 9.060 1.320 9.360 1.520 ;
      RECT 9.160 1.520 9.360 2.560 ;
      RECT 9.280 0.400 9.480 0.460 ;
      RECT 9.280 0.460 10.340 0.660 ;
      RECT 9.280 0.660 9.480 0.720 ;
      RECT 10.140 0.260 11.180 0.460 ;
      RECT 10.140 3.060 10.340 3.120 ;
      RECT 10.140 3.120 12.340 3.320 ;
      RECT 10.140 3.320 10.340 3.380 ;
      RECT 10.560 1.020 10.760 1.160 ;
      RECT 10.560 1.160 12.400 1.360 ;
      RECT 10.580 1.360 10.780 2.100 ;
      RECT 10.980 0.460 11.920 0.660 ;
      RECT 11.300 2.140 11.500 2.560 ;
      RECT 11.720 0.400 11.920 0.460 ;
      RECT 11.720 0.660 11.920 0.720 ;
      RECT 12.140 3.060 12.340 3.120 ;
      RECT 12.140 3.320 12.340 3.380 ;
      RECT 12.200 1.360 12.400 1.640 ;
      RECT 13.540 2.180 13.580 2.500 ;
  END
END cnt_tspc

END LIBRARY
