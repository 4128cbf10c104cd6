# branch_mirror_ptap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO branch_mirror_ptap
  CLASS BLOCK ;
  FOREIGN branch_mirror_ptap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 176.830 BY 14.635 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 11.915 11.290 164.915 11.590 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 22.635 11.790 154.195 12.090 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 33.355 12.290 143.475 12.590 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 44.075 12.790 132.755 13.090 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 54.795 13.290 122.035 13.590 ;
    END
  END OUT4
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.215 1.035 175.615 1.435 ;
    END
  END VSS
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.165 0.165 176.665 0.495 ;
    END
  END VSUB
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 176.665 0.495 ;
      RECT 0.165 0.495 0.495 14.140 ;
      RECT 176.335 0.495 176.665 14.140 ;
      RECT 3.990 1.780 4.160 2.120 ;
      RECT 172.670 1.780 172.840 2.120 ;
      RECT 1.310 2.425 1.480 10.245 ;
      RECT 6.670 2.425 6.840 10.245 ;
      RECT 12.030 2.425 12.200 10.245 ;
      RECT 17.390 2.425 17.560 10.245 ;
      RECT 22.750 2.425 22.920 10.245 ;
      RECT 28.110 2.425 28.280 10.245 ;
      RECT 33.470 2.425 33.640 10.245 ;
      RECT 38.830 2.425 39.000 10.245 ;
      RECT 44.190 2.425 44.360 10.245 ;
      RECT 49.550 2.425 49.720 10.245 ;
      RECT 54.910 2.425 55.080 10.245 ;
      RECT 60.270 2.425 60.440 10.245 ;
      RECT 65.630 2.425 65.800 10.245 ;
      RECT 66.260 2.425 66.430 10.245 ;
      RECT 71.620 2.425 71.790 10.245 ;
      RECT 76.980 2.425 77.150 10.245 ;
      RECT 77.610 2.425 77.780 10.245 ;
      RECT 82.970 2.425 83.140 10.245 ;
      RECT 88.330 2.425 88.500 10.245 ;
      RECT 93.690 2.425 93.860 10.245 ;
      RECT 99.050 2.425 99.220 10.245 ;
      RECT 99.680 2.425 99.850 10.245 ;
      RECT 105.040 2.425 105.210 10.245 ;
      RECT 110.400 2.425 110.570 10.245 ;
      RECT 111.030 2.425 111.200 10.245 ;
      RECT 116.390 2.425 116.560 10.245 ;
      RECT 121.750 2.425 121.920 10.245 ;
      RECT 127.110 2.425 127.280 10.245 ;
      RECT 132.470 2.425 132.640 10.245 ;
      RECT 137.830 2.425 138.000 10.245 ;
      RECT 143.190 2.425 143.360 10.245 ;
      RECT 148.550 2.425 148.720 10.245 ;
      RECT 153.910 2.425 154.080 10.245 ;
      RECT 159.270 2.425 159.440 10.245 ;
      RECT 164.630 2.425 164.800 10.245 ;
      RECT 169.990 2.425 170.160 10.245 ;
      RECT 175.350 2.425 175.520 10.245 ;
      RECT 6.575 10.550 170.255 10.890 ;
      RECT 0.165 14.140 176.665 14.470 ;
    LAYER met1 ;
      RECT 0.165 0.495 0.495 14.140 ;
      RECT 176.335 0.495 176.665 14.140 ;
      RECT 1.260 1.435 6.890 2.095 ;
      RECT 17.340 1.435 17.610 10.260 ;
      RECT 28.060 1.435 28.330 10.260 ;
      RECT 38.780 1.435 39.050 10.260 ;
      RECT 49.500 1.435 49.770 10.260 ;
      RECT 60.220 1.435 60.490 10.260 ;
      RECT 71.570 1.435 71.840 10.260 ;
      RECT 82.920 1.435 83.190 10.260 ;
      RECT 93.640 1.435 93.910 10.260 ;
      RECT 104.990 1.435 105.260 10.260 ;
      RECT 116.340 1.435 116.610 10.260 ;
      RECT 127.060 1.435 127.330 10.260 ;
      RECT 137.780 1.435 138.050 10.260 ;
      RECT 148.500 1.435 148.770 10.260 ;
      RECT 159.220 1.435 159.490 10.260 ;
      RECT 169.940 1.435 175.570 2.095 ;
      RECT 1.260 2.095 1.530 10.260 ;
      RECT 6.620 2.095 6.890 10.260 ;
      RECT 169.940 2.095 170.210 10.260 ;
      RECT 175.300 2.095 175.570 10.260 ;
      RECT 11.980 2.410 12.250 11.600 ;
      RECT 22.700 2.410 22.970 12.100 ;
      RECT 33.420 2.410 33.690 12.600 ;
      RECT 44.140 2.410 44.410 13.100 ;
      RECT 54.860 2.410 55.130 13.600 ;
      RECT 65.580 2.410 65.850 11.600 ;
      RECT 66.210 2.410 66.480 12.100 ;
      RECT 76.930 2.410 77.200 12.600 ;
      RECT 77.560 2.410 77.830 13.100 ;
      RECT 88.280 2.410 88.550 13.600 ;
      RECT 99.000 2.410 99.270 13.100 ;
      RECT 99.630 2.410 99.900 12.600 ;
      RECT 110.350 2.410 110.620 12.100 ;
      RECT 110.980 2.410 111.250 11.600 ;
      RECT 121.700 2.410 121.970 13.600 ;
      RECT 132.420 2.410 132.690 13.100 ;
      RECT 143.140 2.410 143.410 12.600 ;
      RECT 153.860 2.410 154.130 12.100 ;
      RECT 164.580 2.410 164.850 11.600 ;
      RECT 0.165 14.140 176.665 14.470 ;
  END
END branch_mirror_ptap

END LIBRARY
