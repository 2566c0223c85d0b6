VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cnt_sh
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cnt_sh 0 0 ;
  SIZE 13.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.580 0.310 13.780 3.470 ;
    END
  END CI
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.310 0.340 3.470 ;
    END
  END D
  PIN SCK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 0.140 1.300 3.640 ;
    END
  END SCK
  PIN LOAD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.500 0.140 3.700 3.640 ;
    END
  END LOAD
  PIN LOADN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.980 0.140 4.180 3.640 ;
    END
  END LOADN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 0.310 0.820 3.470 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.100 0.310 13.300 3.470 ;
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
      RECT 1.470 3.020 1.810 3.290 ;
      RECT 1.480 1.100 1.800 1.340 ;
      RECT 1.560 0.560 1.720 1.100 ;
      RECT 1.580 2.520 1.900 2.760 ;
      RECT 1.740 2.040 1.900 2.520 ;
      RECT 2.000 1.570 2.320 1.810 ;
      RECT 2.080 0.560 2.240 1.570 ;
      RECT 2.080 1.810 2.240 3.280 ;
      RECT 2.520 0.560 2.880 0.820 ;
      RECT 2.540 1.100 2.860 1.340 ;
      RECT 2.540 3.050 2.860 3.290 ;
      RECT 2.620 1.340 2.780 3.050 ;
      RECT 3.435 2.020 3.765 2.300 ;
      RECT 3.980 0.610 4.380 0.810 ;
      RECT 3.980 0.810 4.140 3.020 ;
      RECT 3.980 3.020 4.300 3.230 ;
      RECT 4.060 0.570 4.380 0.610 ;
      RECT 4.140 0.500 4.300 0.570 ;
      RECT 4.140 3.230 4.300 3.280 ;
      RECT 4.320 2.495 4.640 2.785 ;
      RECT 4.680 0.500 4.840 0.550 ;
      RECT 4.680 0.550 5.100 0.760 ;
      RECT 4.680 3.020 5.100 3.230 ;
      RECT 4.680 3.230 4.840 3.280 ;
      RECT 4.840 0.760 5.100 0.920 ;
      RECT 4.840 2.860 5.100 3.020 ;
      RECT 4.860 2.040 5.180 2.280 ;
      RECT 4.940 0.920 5.100 2.040 ;
      RECT 4.940 2.280 5.100 2.860 ;
      RECT 5.320 2.480 5.560 2.800 ;
      RECT 5.360 1.460 5.520 2.480 ;
      RECT 5.660 0.570 5.980 0.810 ;
      RECT 5.740 0.560 5.900 0.570 ;
      RECT 5.740 0.810 5.900 3.280 ;
      RECT 6.080 1.100 6.400 1.340 ;
      RECT 6.080 1.340 6.240 1.580 ;
      RECT 6.260 0.220 6.420 0.920 ;
      RECT 6.260 2.600 6.420 3.560 ;
      RECT 6.800 0.610 6.980 0.820 ;
      RECT 6.800 0.820 6.960 2.560 ;
      RECT 6.800 2.560 7.820 2.720 ;
      RECT 6.800 2.720 6.960 3.280 ;
      RECT 6.820 0.560 6.980 0.610 ;
      RECT 7.155 2.000 7.445 2.320 ;
      RECT 7.500 2.520 7.820 2.560 ;
      RECT 7.500 2.720 7.820 2.760 ;
      RECT 7.840 2.040 8.160 2.280 ;
      RECT 7.880 0.760 8.040 2.040 ;
      RECT 8.240 1.060 8.480 1.380 ;
      RECT 8.280 0.560 8.440 1.060 ;
      RECT 8.720 1.560 9.080 1.820 ;
      RECT 8.820 0.220 8.980 0.920 ;
      RECT 8.820 2.600 8.980 3.560 ;
      RECT 9.240 0.560 9.600 0.820 ;
      RECT 9.260 2.040 9.580 2.280 ;
      RECT 9.340 2.280 9.500 3.280 ;
      RECT 9.800 1.100 10.120 1.340 ;
      RECT 9.880 0.560 10.040 1.100 ;
      RECT 10.060 2.520 10.380 2.760 ;
      RECT 10.140 1.560 10.300 2.520 ;
      RECT 10.320 1.100 10.640 1.340 ;
      RECT 10.400 0.560 10.560 1.100 ;
      RECT 10.840 1.060 11.080 1.380 ;
      RECT 10.880 0.760 11.040 1.060 ;
      RECT 11.260 0.560 11.620 0.820 ;
      RECT 11.360 2.040 11.720 2.240 ;
      RECT 11.360 2.240 11.680 2.280 ;
      RECT 11.360 2.600 11.520 3.560 ;
      RECT 11.560 1.560 11.720 2.040 ;
      RECT 11.820 1.100 12.140 1.340 ;
      RECT 11.900 0.560 12.060 1.100 ;
      RECT 11.900 1.340 12.060 1.720 ;
      RECT 11.900 1.720 13.200 1.880 ;
      RECT 11.900 1.880 12.060 3.280 ;
      RECT 12.380 0.760 12.540 1.100 ;
      RECT 12.380 1.100 12.760 1.140 ;
      RECT 12.380 1.140 13.540 1.300 ;
      RECT 12.440 1.300 12.760 1.340 ;
      RECT 12.860 0.220 13.020 0.920 ;
      RECT 12.860 2.600 13.020 3.560 ;
      RECT 13.040 1.660 13.200 1.720 ;
      RECT 13.040 1.880 13.200 1.940 ;
      RECT 13.380 0.560 13.540 1.140 ;
      RECT 13.380 1.300 13.540 3.280 ;
    LAYER Metal2 ;
      RECT 1.300 0.590 2.800 0.790 ;
      RECT 1.300 3.070 1.740 3.270 ;
      RECT 1.540 1.060 1.740 1.120 ;
      RECT 1.540 1.120 2.800 1.320 ;
      RECT 1.540 1.320 1.740 1.380 ;
      RECT 1.540 3.010 1.740 3.070 ;
      RECT 1.540 3.270 1.740 3.330 ;
      RECT 1.640 2.480 1.840 2.540 ;
      RECT 1.640 2.540 5.540 2.740 ;
      RECT 1.640 2.740 1.840 2.800 ;
      RECT 2.060 1.530 2.260 1.590 ;
      RECT 2.060 1.590 9.000 1.790 ;
      RECT 2.060 1.790 2.260 1.850 ;
      RECT 2.600 0.530 2.800 0.590 ;
      RECT 2.600 0.790 2.800 0.850 ;
      RECT 2.600 1.060 2.800 1.120 ;
      RECT 2.600 1.320 2.800 1.380 ;
      RECT 2.600 3.010 2.800 3.070 ;
      RECT 2.600 3.070 7.480 3.270 ;
      RECT 2.600 3.270 2.800 3.330 ;
      RECT 3.020 0.530 3.220 0.590 ;
      RECT 3.020 0.590 4.320 0.790 ;
      RECT 3.020 0.790 3.220 0.850 ;
      RECT 3.020 1.060 3.220 1.120 ;
      RECT 3.020 1.120 7.480 1.320 ;
      RECT 3.020 1.320 3.220 1.380 ;
      RECT 3.020 2.060 3.700 2.260 ;
      RECT 3.500 2.000 3.700 2.060 ;
      RECT 3.500 2.260 3.700 2.320 ;
      RECT 3.980 2.480 4.580 2.540 ;
      RECT 3.980 2.740 4.580 2.800 ;
      RECT 4.120 0.530 4.320 0.590 ;
      RECT 4.120 0.790 4.320 0.850 ;
      RECT 4.920 2.000 5.120 2.060 ;
      RECT 4.920 2.060 7.400 2.260 ;
      RECT 4.920 2.260 5.120 2.320 ;
      RECT 5.340 2.480 5.540 2.540 ;
      RECT 5.340 2.740 5.540 2.800 ;
      RECT 5.720 0.530 5.920 0.590 ;
      RECT 5.720 0.590 7.480 0.790 ;
      RECT 5.720 0.790 5.920 0.850 ;
      RECT 6.140 1.060 6.340 1.120 ;
      RECT 6.140 1.320 6.340 1.380 ;
      RECT 7.200 2.000 7.400 2.060 ;
      RECT 7.200 2.260 7.400 2.320 ;
      RECT 7.280 0.530 7.480 0.590 ;
      RECT 7.280 0.790 7.480 0.850 ;
      RECT 7.280 1.060 7.480 1.120 ;
      RECT 7.280 1.320 7.480 1.380 ;
      RECT 7.280 3.010 7.480 3.070 ;
      RECT 7.280 3.270 7.480 3.330 ;
      RECT 7.560 2.480 7.760 2.540 ;
      RECT 7.560 2.540 10.320 2.740 ;
      RECT 7.560 2.740 7.760 2.800 ;
      RECT 7.900 2.000 8.100 2.060 ;
      RECT 7.900 2.060 11.620 2.260 ;
      RECT 7.900 2.260 8.100 2.320 ;
      RECT 8.260 1.060 8.460 1.120 ;
      RECT 8.260 1.120 10.060 1.320 ;
      RECT 8.260 1.320 8.460 1.380 ;
      RECT 8.800 1.530 9.000 1.590 ;
      RECT 8.800 1.790 9.000 1.850 ;
      RECT 9.320 0.530 9.520 0.590 ;
      RECT 9.320 0.590 11.540 0.790 ;
      RECT 9.320 0.790 9.520 0.850 ;
      RECT 9.320 2.000 9.520 2.060 ;
      RECT 9.320 2.260 9.520 2.320 ;
      RECT 9.860 1.060 10.060 1.120 ;
      RECT 9.860 1.320 10.060 1.380 ;
      RECT 10.120 2.480 10.320 2.540 ;
      RECT 10.120 2.740 10.320 2.800 ;
      RECT 10.380 1.060 10.580 2.060 ;
      RECT 10.860 1.060 11.060 1.120 ;
      RECT 10.860 1.120 12.080 1.320 ;
      RECT 10.860 1.320 11.060 1.380 ;
      RECT 11.340 0.530 11.540 0.590 ;
      RECT 11.340 0.790 11.540 0.850 ;
      RECT 11.420 2.000 11.620 2.060 ;
      RECT 11.420 2.260 11.620 2.320 ;
      RECT 11.880 1.060 12.080 1.120 ;
      RECT 11.880 1.320 12.080 1.380 ;
      RECT 12.370 1.060 12.830 1.380 ;
    LAYER Metal3 ;
      RECT 0.140 0.530 0.340 0.590 ;
      RECT 0.140 0.590 3.220 0.790 ;
      RECT 0.140 0.790 0.340 0.850 ;
      RECT 0.620 1.060 0.820 1.120 ;
      RECT 0.620 1.120 3.220 1.320 ;
      RECT 0.620 1.320 0.820 1.380 ;
      RECT 3.020 0.530 3.220 0.590 ;
      RECT 3.020 0.790 3.220 0.850 ;
      RECT 3.020 1.060 3.220 1.120 ;
      RECT 3.020 1.320 3.220 1.380 ;
      RECT 7.280 0.530 7.480 0.590 ;
      RECT 7.280 0.590 13.300 0.790 ;
      RECT 7.280 0.790 7.480 0.850 ;
      RECT 7.280 1.060 7.480 1.120 ;
      RECT 7.280 1.120 12.700 1.320 ;
      RECT 7.280 1.320 7.480 1.380 ;
      RECT 7.280 3.010 7.480 3.070 ;
      RECT 7.280 3.070 13.780 3.270 ;
      RECT 7.280 3.270 7.480 3.330 ;
      RECT 12.500 1.060 12.700 1.120 ;
      RECT 12.500 1.320 12.700 1.380 ;
      RECT 13.100 0.530 13.300 0.590 ;
      RECT 13.100 0.790 13.300 0.850 ;
      RECT 13.580 3.010 13.780 3.070 ;
      RECT 13.580 3.270 13.780 3.330 ;
  END
END cnt_sh

END LIBRARY
