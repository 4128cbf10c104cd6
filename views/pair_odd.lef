# pair_odd, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_odd
  CLASS BLOCK ;
  FOREIGN pair_odd 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.810 BY 9.800 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.280 8.950 6.830 9.250 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.825 5.700 5.285 6.000 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.755 7.870 1.045 8.270 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.065 6.680 7.355 7.080 ;
    END
  END GB
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.310 9.450 5.800 9.750 ;
    END
  END TAIL
  OBS
    LAYER li1 ;
      RECT 1.650 1.050 1.820 1.390 ;
      RECT 6.285 1.050 6.455 1.390 ;
      RECT 2.085 1.560 7.375 1.900 ;
      RECT 1.395 2.155 1.565 2.495 ;
      RECT 1.910 2.155 2.080 2.495 ;
      RECT 2.425 2.155 2.595 2.495 ;
      RECT 2.940 2.155 3.110 2.495 ;
      RECT 3.455 2.155 3.625 2.495 ;
      RECT 3.970 2.155 4.140 2.495 ;
      RECT 4.485 2.155 4.655 2.495 ;
      RECT 5.000 2.155 5.170 2.495 ;
      RECT 5.515 2.155 5.685 2.495 ;
      RECT 6.030 2.155 6.200 2.495 ;
      RECT 6.545 2.155 6.715 2.495 ;
      RECT 0.735 2.750 6.020 3.090 ;
      RECT 2.085 6.710 7.375 7.050 ;
      RECT 1.395 7.305 1.565 7.645 ;
      RECT 1.910 7.305 2.080 7.645 ;
      RECT 2.425 7.305 2.595 7.645 ;
      RECT 2.940 7.305 3.110 7.645 ;
      RECT 3.455 7.305 3.625 7.645 ;
      RECT 3.970 7.305 4.140 7.645 ;
      RECT 4.485 7.305 4.655 7.645 ;
      RECT 5.000 7.305 5.170 7.645 ;
      RECT 5.515 7.305 5.685 7.645 ;
      RECT 6.030 7.305 6.200 7.645 ;
      RECT 6.545 7.305 6.715 7.645 ;
      RECT 0.735 7.900 6.020 8.240 ;
      RECT 1.650 8.410 1.820 8.750 ;
      RECT 6.285 8.410 6.455 8.750 ;
    LAYER met1 ;
      RECT 2.375 0.040 2.645 4.610 ;
      RECT 3.405 0.040 3.675 4.610 ;
      RECT 4.435 0.040 4.705 4.610 ;
      RECT 5.465 0.040 5.735 4.610 ;
      RECT 1.345 0.540 1.615 1.075 ;
      RECT 1.860 0.540 2.130 1.075 ;
      RECT 3.920 0.540 4.190 2.470 ;
      RECT 5.980 0.540 6.250 1.075 ;
      RECT 6.495 0.540 6.765 1.075 ;
      RECT 1.345 1.075 2.130 1.365 ;
      RECT 5.980 1.075 6.765 1.365 ;
      RECT 1.345 1.365 1.615 2.470 ;
      RECT 1.860 1.365 2.130 2.470 ;
      RECT 5.980 1.365 6.250 2.470 ;
      RECT 6.495 1.365 6.765 2.470 ;
      RECT 7.065 1.530 7.355 6.680 ;
      RECT 2.890 2.180 3.160 4.110 ;
      RECT 4.950 2.180 5.220 4.110 ;
      RECT 0.755 2.720 1.045 7.870 ;
      RECT 2.375 5.190 2.645 9.760 ;
      RECT 3.405 5.190 3.675 9.760 ;
      RECT 4.435 5.190 4.705 9.760 ;
      RECT 5.465 5.190 5.735 9.760 ;
      RECT 2.890 5.690 3.160 7.620 ;
      RECT 4.950 5.690 5.220 7.620 ;
      RECT 1.345 7.330 1.615 8.435 ;
      RECT 1.860 7.330 2.130 8.435 ;
      RECT 3.920 7.330 4.190 9.260 ;
      RECT 5.980 7.330 6.250 8.435 ;
      RECT 6.495 7.330 6.765 8.435 ;
      RECT 1.345 8.435 2.130 8.725 ;
      RECT 5.980 8.435 6.765 8.725 ;
      RECT 1.345 8.725 1.615 9.260 ;
      RECT 1.860 8.725 2.130 9.260 ;
      RECT 5.980 8.725 6.250 9.260 ;
      RECT 6.495 8.725 6.765 9.260 ;
    LAYER met2 ;
      RECT 2.310 0.050 8.810 0.350 ;
      RECT 1.280 0.550 8.110 0.850 ;
      RECT 0.000 3.800 5.285 4.100 ;
      RECT 2.310 4.300 8.810 4.600 ;
      RECT 2.310 5.200 8.810 5.500 ;
      RECT 5.285 5.700 8.110 6.000 ;
      RECT 0.000 8.950 1.280 9.250 ;
      RECT 5.800 9.450 8.810 9.750 ;
    LAYER met3 ;
      RECT 8.410 0.000 8.810 9.800 ;
      RECT 7.710 0.500 8.110 6.050 ;
      RECT 0.000 3.750 0.400 9.300 ;
  END
END pair_odd

END LIBRARY
