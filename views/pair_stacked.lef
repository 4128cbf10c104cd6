# pair_stacked, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_stacked
  CLASS BLOCK ;
  FOREIGN pair_stacked 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.365 BY 10.960 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.545 10.110 4.385 10.410 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.545 0.550 4.385 0.850 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.020 9.030 0.310 9.430 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.620 1.530 4.910 1.930 ;
    END
  END GB
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.265 10.610 2.665 10.910 ;
    END
  END TAIL
  OBS
    LAYER li1 ;
      RECT 1.090 1.050 1.260 1.390 ;
      RECT 3.670 1.050 3.840 1.390 ;
      RECT 1.870 1.560 4.930 1.900 ;
      RECT 0.660 2.105 0.830 3.125 ;
      RECT 1.520 2.105 1.690 3.125 ;
      RECT 2.380 2.105 2.550 3.125 ;
      RECT 3.240 2.105 3.410 3.125 ;
      RECT 4.100 2.105 4.270 3.125 ;
      RECT 0.660 7.835 0.830 8.855 ;
      RECT 1.520 7.835 1.690 8.855 ;
      RECT 2.380 7.835 2.550 8.855 ;
      RECT 3.240 7.835 3.410 8.855 ;
      RECT 4.100 7.835 4.270 8.855 ;
      RECT 0.000 9.060 3.060 9.400 ;
      RECT 1.090 9.570 1.260 9.910 ;
      RECT 3.670 9.570 3.840 9.910 ;
    LAYER met1 ;
      RECT 2.330 0.040 2.600 5.190 ;
      RECT 0.610 0.540 0.880 1.075 ;
      RECT 1.470 0.540 1.740 1.075 ;
      RECT 3.190 0.540 3.460 1.075 ;
      RECT 4.050 0.540 4.320 1.075 ;
      RECT 0.610 1.075 1.740 1.365 ;
      RECT 3.190 1.075 4.320 1.365 ;
      RECT 0.610 1.365 0.880 3.120 ;
      RECT 1.470 1.365 1.740 3.120 ;
      RECT 3.190 1.365 3.460 3.120 ;
      RECT 4.050 1.365 4.320 3.120 ;
      RECT 2.330 5.770 2.600 10.920 ;
      RECT 0.610 7.840 0.880 9.595 ;
      RECT 1.470 7.840 1.740 9.595 ;
      RECT 3.190 7.840 3.460 9.595 ;
      RECT 4.050 7.840 4.320 9.595 ;
      RECT 0.610 9.595 1.740 9.885 ;
      RECT 3.190 9.595 4.320 9.885 ;
      RECT 0.610 9.885 0.880 10.420 ;
      RECT 1.470 9.885 1.740 10.420 ;
      RECT 3.190 9.885 3.460 10.420 ;
      RECT 4.050 9.885 4.320 10.420 ;
    LAYER met2 ;
      RECT 2.265 0.050 6.365 0.350 ;
      RECT 2.265 4.880 6.365 5.180 ;
      RECT 2.265 5.780 6.365 6.080 ;
      RECT 2.665 10.610 6.365 10.910 ;
    LAYER met3 ;
      RECT 5.965 0.000 6.365 10.960 ;
  END
END pair_stacked

END LIBRARY
