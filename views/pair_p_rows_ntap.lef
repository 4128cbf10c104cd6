# pair_p_rows_ntap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_p_rows_ntap
  CLASS BLOCK ;
  FOREIGN pair_p_rows_ntap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.260 BY 13.140 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.370 11.200 2.770 11.500 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.790 7.370 4.190 7.670 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.845 10.120 2.135 10.520 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.425 8.350 4.715 8.750 ;
    END
  END GB
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.080 11.700 3.480 12.000 ;
    END
  END TAIL
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.220 0.220 7.040 0.550 ;
    END
  END VNW
  OBS
    LAYER li1 ;
      RECT 0.220 0.220 7.040 0.550 ;
      RECT 0.220 0.550 0.550 12.590 ;
      RECT 6.710 0.550 7.040 12.590 ;
      RECT 2.760 2.650 4.735 2.990 ;
      RECT 2.485 3.195 2.655 4.215 ;
      RECT 3.195 3.195 3.365 4.215 ;
      RECT 3.905 3.195 4.075 4.215 ;
      RECT 1.825 4.420 3.800 4.760 ;
      RECT 2.760 8.380 4.735 8.720 ;
      RECT 2.485 8.925 2.655 9.945 ;
      RECT 3.195 8.925 3.365 9.945 ;
      RECT 3.905 8.925 4.075 9.945 ;
      RECT 1.825 10.150 3.800 10.490 ;
      RECT 0.220 12.590 7.040 12.920 ;
    LAYER met1 ;
      RECT 0.220 0.550 0.550 12.590 ;
      RECT 6.710 0.550 7.040 12.590 ;
      RECT 3.145 1.130 3.415 6.280 ;
      RECT 2.435 1.630 2.705 4.210 ;
      RECT 4.425 2.620 4.715 8.350 ;
      RECT 3.855 3.200 4.125 5.780 ;
      RECT 1.845 4.390 2.135 10.120 ;
      RECT 3.145 6.860 3.415 12.010 ;
      RECT 3.855 7.360 4.125 9.940 ;
      RECT 2.435 8.930 2.705 11.510 ;
      RECT 0.220 12.590 7.040 12.920 ;
    LAYER met2 ;
      RECT 3.080 1.140 6.170 1.440 ;
      RECT 2.370 1.640 5.470 1.940 ;
      RECT 1.090 5.470 4.190 5.770 ;
      RECT 3.080 5.970 6.170 6.270 ;
      RECT 3.080 6.870 6.170 7.170 ;
      RECT 4.190 7.370 5.470 7.670 ;
      RECT 1.090 11.200 2.370 11.500 ;
      RECT 3.480 11.700 6.170 12.000 ;
    LAYER met3 ;
      RECT 5.770 1.090 6.170 12.050 ;
      RECT 5.070 1.590 5.470 7.720 ;
      RECT 1.090 5.420 1.490 11.550 ;
  END
END pair_p_rows_ntap

END LIBRARY
