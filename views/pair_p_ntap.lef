# pair_p_ntap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_p_ntap
  CLASS BLOCK ;
  FOREIGN pair_p_ntap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.930 BY 10.330 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.635 8.430 6.295 8.730 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.765 1.600 4.165 1.900 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.110 7.350 1.400 7.750 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.530 2.580 6.820 2.980 ;
    END
  END GB
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.055 8.930 4.875 9.230 ;
    END
  END TAIL
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.220 0.220 7.710 0.550 ;
    END
  END VNW
  OBS
    LAYER li1 ;
      RECT 0.220 0.220 7.710 0.550 ;
      RECT 0.220 0.550 0.550 9.780 ;
      RECT 7.380 0.550 7.710 9.780 ;
      RECT 2.735 2.610 6.840 2.950 ;
      RECT 1.750 3.295 1.920 7.035 ;
      RECT 2.460 3.295 2.630 7.035 ;
      RECT 3.170 3.295 3.340 7.035 ;
      RECT 3.880 3.295 4.050 7.035 ;
      RECT 4.590 3.295 4.760 7.035 ;
      RECT 5.300 3.295 5.470 7.035 ;
      RECT 6.010 3.295 6.180 7.035 ;
      RECT 1.090 7.380 5.195 7.720 ;
      RECT 2.105 7.890 2.275 8.230 ;
      RECT 5.655 7.890 5.825 8.230 ;
      RECT 0.220 9.780 7.710 10.110 ;
    LAYER met1 ;
      RECT 0.220 0.550 0.550 9.780 ;
      RECT 7.380 0.550 7.710 9.780 ;
      RECT 3.120 1.090 3.390 9.240 ;
      RECT 4.540 1.090 4.810 9.240 ;
      RECT 3.830 1.590 4.100 6.930 ;
      RECT 1.700 3.400 1.970 7.915 ;
      RECT 2.410 3.400 2.680 7.915 ;
      RECT 5.250 3.400 5.520 7.915 ;
      RECT 5.960 3.400 6.230 7.915 ;
      RECT 1.700 7.915 2.680 8.205 ;
      RECT 5.250 7.915 6.230 8.205 ;
      RECT 1.700 8.205 1.970 8.740 ;
      RECT 2.410 8.205 2.680 8.740 ;
      RECT 5.250 8.205 5.520 8.740 ;
      RECT 5.960 8.205 6.230 8.740 ;
      RECT 0.220 9.780 7.710 10.110 ;
    LAYER met2 ;
      RECT 3.055 1.100 4.875 1.400 ;
  END
END pair_p_ntap

END LIBRARY
