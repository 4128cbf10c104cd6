# mirror_ptap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_ptap
  CLASS BLOCK ;
  FOREIGN mirror_ptap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.215 BY 8.135 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.265 5.290 5.665 5.590 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.545 5.790 3.945 6.090 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.895 6.290 6.295 6.590 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.915 6.790 3.315 7.090 ;
    END
  END OUT3
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.215 1.035 7.995 1.435 ;
    END
  END VSS
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.165 0.165 9.050 0.495 ;
    END
  END VSUB
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 9.050 0.495 ;
      RECT 0.165 0.495 0.495 7.640 ;
      RECT 8.720 0.495 9.050 7.640 ;
      RECT 1.740 1.780 1.910 2.120 ;
      RECT 7.300 1.780 7.470 2.120 ;
      RECT 1.310 2.315 1.480 4.355 ;
      RECT 2.170 2.315 2.340 4.355 ;
      RECT 3.030 2.315 3.200 4.355 ;
      RECT 3.660 2.315 3.830 4.355 ;
      RECT 4.520 2.315 4.690 4.355 ;
      RECT 5.380 2.315 5.550 4.355 ;
      RECT 6.010 2.315 6.180 4.355 ;
      RECT 6.870 2.315 7.040 4.355 ;
      RECT 7.730 2.315 7.900 4.355 ;
      RECT 2.075 4.550 7.135 4.890 ;
      RECT 0.165 7.640 9.050 7.970 ;
    LAYER met1 ;
      RECT 0.165 0.495 0.495 7.640 ;
      RECT 8.720 0.495 9.050 7.640 ;
      RECT 1.260 1.435 2.390 2.095 ;
      RECT 4.470 1.435 4.740 4.380 ;
      RECT 6.820 1.435 7.950 2.095 ;
      RECT 1.260 2.095 1.530 4.380 ;
      RECT 2.120 2.095 2.390 4.380 ;
      RECT 6.820 2.095 7.090 4.380 ;
      RECT 7.680 2.095 7.950 4.380 ;
      RECT 2.980 2.290 3.250 7.100 ;
      RECT 3.610 2.290 3.880 6.100 ;
      RECT 5.330 2.290 5.600 5.600 ;
      RECT 5.960 2.290 6.230 6.600 ;
      RECT 0.165 7.640 9.050 7.970 ;
  END
END mirror_ptap

END LIBRARY
