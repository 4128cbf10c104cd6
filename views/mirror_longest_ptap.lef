# mirror_longest_ptap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_longest_ptap
  CLASS BLOCK ;
  FOREIGN mirror_longest_ptap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 105.850 BY 12.135 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 42.545 10.290 42.945 10.590 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 41.915 10.790 83.665 11.090 ;
    END
  END OUT1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.215 1.035 104.635 1.435 ;
    END
  END VSS
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.165 0.165 105.685 0.495 ;
    END
  END VSUB
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 105.685 0.495 ;
      RECT 0.165 0.495 0.495 11.640 ;
      RECT 105.355 0.495 105.685 11.640 ;
      RECT 11.490 1.780 11.660 2.120 ;
      RECT 94.190 1.780 94.360 2.120 ;
      RECT 1.310 2.435 1.480 9.235 ;
      RECT 21.670 2.435 21.840 9.235 ;
      RECT 42.030 2.435 42.200 9.235 ;
      RECT 42.660 2.435 42.830 9.235 ;
      RECT 63.020 2.435 63.190 9.235 ;
      RECT 83.380 2.435 83.550 9.235 ;
      RECT 84.010 2.435 84.180 9.235 ;
      RECT 104.370 2.435 104.540 9.235 ;
      RECT 21.575 9.550 83.645 9.890 ;
      RECT 0.165 11.640 105.685 11.970 ;
    LAYER met1 ;
      RECT 0.165 0.495 0.495 11.640 ;
      RECT 105.355 0.495 105.685 11.640 ;
      RECT 1.260 1.435 21.890 2.095 ;
      RECT 62.970 1.435 63.240 9.220 ;
      RECT 83.960 1.435 104.590 2.095 ;
      RECT 1.260 2.095 1.530 9.220 ;
      RECT 21.620 2.095 21.890 9.220 ;
      RECT 83.960 2.095 84.230 9.220 ;
      RECT 104.320 2.095 104.590 9.220 ;
      RECT 41.980 2.450 42.250 11.100 ;
      RECT 42.610 2.450 42.880 10.600 ;
      RECT 83.330 2.450 83.600 11.100 ;
      RECT 0.165 11.640 105.685 11.970 ;
  END
END mirror_longest_ptap

END LIBRARY
