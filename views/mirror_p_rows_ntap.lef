# mirror_p_rows_ntap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_p_rows_ntap
  CLASS BLOCK ;
  FOREIGN mirror_p_rows_ntap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.535 BY 9.995 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.300 8.050 7.740 8.350 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.670 8.550 8.440 8.850 ;
    END
  END OUT1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.270 4.795 6.440 5.195 ;
    END
  END VDD
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.220 0.220 9.315 0.550 ;
    END
  END VNW
  OBS
    LAYER li1 ;
      RECT 0.220 0.220 9.315 0.550 ;
      RECT 0.220 0.550 0.550 9.445 ;
      RECT 8.985 0.550 9.315 9.445 ;
      RECT 2.610 2.340 7.010 2.680 ;
      RECT 1.365 2.885 1.535 3.905 ;
      RECT 2.075 2.885 2.245 3.905 ;
      RECT 2.705 2.885 2.875 3.905 ;
      RECT 3.415 2.885 3.585 3.905 ;
      RECT 4.125 2.885 4.295 3.905 ;
      RECT 4.755 2.885 4.925 3.905 ;
      RECT 5.465 2.885 5.635 3.905 ;
      RECT 6.175 2.885 6.345 3.905 ;
      RECT 1.720 4.110 1.890 4.450 ;
      RECT 3.770 4.110 3.940 4.450 ;
      RECT 5.820 4.110 5.990 4.450 ;
      RECT 1.310 4.830 6.400 5.160 ;
      RECT 1.720 5.540 1.890 5.880 ;
      RECT 5.820 5.540 5.990 5.880 ;
      RECT 1.365 6.085 1.535 7.105 ;
      RECT 2.075 6.085 2.245 7.105 ;
      RECT 2.785 6.085 2.955 7.105 ;
      RECT 3.415 6.085 3.585 7.105 ;
      RECT 4.125 6.085 4.295 7.105 ;
      RECT 4.835 6.085 5.005 7.105 ;
      RECT 5.465 6.085 5.635 7.105 ;
      RECT 6.175 6.085 6.345 7.105 ;
      RECT 1.980 7.310 7.010 7.650 ;
      RECT 0.220 9.445 9.315 9.775 ;
    LAYER met1 ;
      RECT 0.220 0.550 0.550 9.445 ;
      RECT 8.985 0.550 9.315 9.445 ;
      RECT 2.655 1.130 2.925 3.900 ;
      RECT 4.705 1.130 4.975 3.900 ;
      RECT 6.710 1.630 6.970 2.670 ;
      RECT 1.315 2.890 1.585 4.135 ;
      RECT 2.025 2.890 2.295 4.135 ;
      RECT 3.365 2.890 3.635 4.135 ;
      RECT 4.075 2.890 4.345 4.135 ;
      RECT 5.415 2.890 5.685 4.135 ;
      RECT 6.125 2.890 6.395 4.135 ;
      RECT 1.315 4.135 2.295 4.795 ;
      RECT 3.365 4.135 4.345 4.795 ;
      RECT 5.415 4.135 6.395 4.795 ;
      RECT 1.315 5.195 2.295 5.855 ;
      RECT 4.075 5.195 4.345 7.100 ;
      RECT 5.415 5.195 6.395 5.855 ;
      RECT 1.315 5.855 1.585 7.100 ;
      RECT 2.025 5.855 2.295 7.100 ;
      RECT 5.415 5.855 5.685 7.100 ;
      RECT 6.125 5.855 6.395 7.100 ;
      RECT 2.735 6.090 3.005 8.860 ;
      RECT 3.365 6.090 3.635 8.360 ;
      RECT 4.785 6.090 5.055 8.860 ;
      RECT 6.710 7.320 6.970 8.360 ;
      RECT 0.220 9.445 9.315 9.775 ;
    LAYER met2 ;
      RECT 2.590 1.140 8.440 1.440 ;
      RECT 6.640 1.640 7.740 1.940 ;
    LAYER met3 ;
      RECT 8.040 1.090 8.440 8.900 ;
      RECT 7.340 1.590 7.740 8.400 ;
  END
END mirror_p_rows_ntap

END LIBRARY
