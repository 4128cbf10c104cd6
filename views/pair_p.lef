# pair_p, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_p
  CLASS BLOCK ;
  FOREIGN pair_p 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.750 BY 8.150 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.545 7.340 5.205 7.640 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.675 0.510 3.075 0.810 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.020 6.260 0.310 6.660 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.440 1.490 5.730 1.890 ;
    END
  END GB
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.965 7.840 3.785 8.140 ;
    END
  END TAIL
  OBS
    LAYER li1 ;
      RECT 1.645 1.520 5.750 1.860 ;
      RECT 0.660 2.205 0.830 5.945 ;
      RECT 1.370 2.205 1.540 5.945 ;
      RECT 2.080 2.205 2.250 5.945 ;
      RECT 2.790 2.205 2.960 5.945 ;
      RECT 3.500 2.205 3.670 5.945 ;
      RECT 4.210 2.205 4.380 5.945 ;
      RECT 4.920 2.205 5.090 5.945 ;
      RECT 0.000 6.290 4.105 6.630 ;
      RECT 1.015 6.800 1.185 7.140 ;
      RECT 4.565 6.800 4.735 7.140 ;
    LAYER met1 ;
      RECT 2.030 0.000 2.300 8.150 ;
      RECT 3.450 0.000 3.720 8.150 ;
      RECT 2.740 0.500 3.010 5.840 ;
      RECT 0.610 2.310 0.880 6.825 ;
      RECT 1.320 2.310 1.590 6.825 ;
      RECT 4.160 2.310 4.430 6.825 ;
      RECT 4.870 2.310 5.140 6.825 ;
      RECT 0.610 6.825 1.590 7.115 ;
      RECT 4.160 6.825 5.140 7.115 ;
      RECT 0.610 7.115 0.880 7.650 ;
      RECT 1.320 7.115 1.590 7.650 ;
      RECT 4.160 7.115 4.430 7.650 ;
      RECT 4.870 7.115 5.140 7.650 ;
    LAYER met2 ;
      RECT 1.965 0.010 3.785 0.310 ;
  END
END pair_p

END LIBRARY
