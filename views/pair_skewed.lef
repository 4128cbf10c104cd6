# pair_skewed, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_skewed
  CLASS BLOCK ;
  FOREIGN pair_skewed 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.780 BY 5.150 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.545 4.340 3.405 4.640 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.375 0.510 5.235 0.810 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.020 3.260 0.310 3.660 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.470 1.490 5.760 1.890 ;
    END
  END GB
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.765 4.840 4.015 5.140 ;
    END
  END TAIL
  OBS
    LAYER li1 ;
      RECT 4.645 1.010 4.815 1.350 ;
      RECT 1.495 1.520 5.780 1.860 ;
      RECT 0.660 2.065 0.830 3.085 ;
      RECT 1.270 2.065 1.440 3.085 ;
      RECT 1.880 2.065 2.050 3.085 ;
      RECT 2.490 2.065 2.660 3.085 ;
      RECT 3.120 2.065 3.290 3.085 ;
      RECT 3.730 2.065 3.900 3.085 ;
      RECT 4.340 2.065 4.510 3.085 ;
      RECT 4.950 2.065 5.120 3.085 ;
      RECT 0.000 3.290 4.285 3.630 ;
      RECT 0.965 3.800 1.135 4.140 ;
    LAYER met1 ;
      RECT 1.830 0.000 2.100 5.150 ;
      RECT 3.680 0.000 3.950 5.150 ;
      RECT 2.440 0.500 2.710 3.080 ;
      RECT 4.290 0.500 4.560 1.035 ;
      RECT 4.900 0.500 5.170 1.035 ;
      RECT 4.290 1.035 5.170 1.325 ;
      RECT 4.290 1.325 4.560 3.080 ;
      RECT 4.900 1.325 5.170 3.080 ;
      RECT 0.610 2.070 0.880 3.825 ;
      RECT 1.220 2.070 1.490 3.825 ;
      RECT 3.070 2.070 3.340 4.650 ;
      RECT 0.610 3.825 1.490 4.115 ;
      RECT 0.610 4.115 0.880 4.650 ;
      RECT 1.220 4.115 1.490 4.650 ;
    LAYER met2 ;
      RECT 1.765 0.010 4.015 0.310 ;
  END
END pair_skewed

END LIBRARY
