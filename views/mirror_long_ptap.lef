# mirror_long_ptap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_long_ptap
  CLASS BLOCK ;
  FOREIGN mirror_long_ptap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 62.570 BY 5.555 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 34.635 3.710 35.035 4.010 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 17.915 4.210 52.385 4.510 ;
    END
  END OUT1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.215 1.035 61.355 1.435 ;
    END
  END VSS
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.165 0.165 62.405 0.495 ;
    END
  END VSUB
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 62.405 0.495 ;
      RECT 0.165 0.495 0.495 5.060 ;
      RECT 62.075 0.495 62.405 5.060 ;
      RECT 5.490 1.780 5.660 2.120 ;
      RECT 56.910 1.780 57.080 2.120 ;
      RECT 1.310 2.375 1.480 2.715 ;
      RECT 9.670 2.375 9.840 2.715 ;
      RECT 18.030 2.375 18.200 2.715 ;
      RECT 26.390 2.375 26.560 2.715 ;
      RECT 34.750 2.375 34.920 2.715 ;
      RECT 35.380 2.375 35.550 2.715 ;
      RECT 43.740 2.375 43.910 2.715 ;
      RECT 52.100 2.375 52.270 2.715 ;
      RECT 52.730 2.375 52.900 2.715 ;
      RECT 61.090 2.375 61.260 2.715 ;
      RECT 9.575 2.970 52.365 3.310 ;
      RECT 0.165 5.060 62.405 5.390 ;
    LAYER met1 ;
      RECT 0.165 0.495 0.495 5.060 ;
      RECT 62.075 0.495 62.405 5.060 ;
      RECT 1.260 1.435 9.890 2.095 ;
      RECT 26.340 1.435 26.610 2.690 ;
      RECT 43.690 1.435 43.960 2.690 ;
      RECT 52.680 1.435 61.310 2.095 ;
      RECT 1.260 2.095 1.530 2.690 ;
      RECT 9.620 2.095 9.890 2.690 ;
      RECT 52.680 2.095 52.950 2.690 ;
      RECT 61.040 2.095 61.310 2.690 ;
      RECT 17.980 2.400 18.250 4.520 ;
      RECT 34.700 2.400 34.970 4.020 ;
      RECT 35.330 2.400 35.600 4.520 ;
      RECT 52.050 2.400 52.320 4.520 ;
      RECT 0.165 5.060 62.405 5.390 ;
  END
END mirror_long_ptap

END LIBRARY
