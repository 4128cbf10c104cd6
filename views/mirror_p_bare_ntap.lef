# mirror_p_bare_ntap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_p_bare_ntap
  CLASS BLOCK ;
  FOREIGN mirror_p_bare_ntap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.140 BY 18.990 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.250 16.550 11.650 16.850 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.970 17.050 12.350 17.350 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.650 17.550 13.050 17.850 ;
    END
  END OUT2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.270 9.295 10.350 9.695 ;
    END
  END VDD
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.220 0.220 13.920 0.550 ;
    END
  END VNW
  OBS
    LAYER li1 ;
      RECT 0.220 0.220 13.920 0.550 ;
      RECT 0.220 0.550 0.550 18.440 ;
      RECT 13.590 0.550 13.920 18.440 ;
      RECT 1.270 2.840 10.920 3.180 ;
      RECT 1.365 3.515 1.535 8.275 ;
      RECT 5.725 3.515 5.895 8.275 ;
      RECT 10.085 3.515 10.255 8.275 ;
      RECT 1.310 9.330 10.310 9.660 ;
      RECT 1.365 10.715 1.535 15.475 ;
      RECT 5.725 10.715 5.895 15.475 ;
      RECT 10.085 10.715 10.255 15.475 ;
      RECT 1.270 15.810 10.920 16.150 ;
      RECT 0.220 18.440 13.920 18.770 ;
    LAYER met1 ;
      RECT 0.220 0.550 0.550 18.440 ;
      RECT 13.590 0.550 13.920 18.440 ;
      RECT 10.035 1.130 10.305 8.200 ;
      RECT 1.315 1.630 1.585 8.200 ;
      RECT 10.620 2.130 10.880 3.170 ;
      RECT 5.675 3.590 5.945 9.295 ;
      RECT 5.675 9.695 5.945 15.400 ;
      RECT 1.315 10.790 1.585 16.860 ;
      RECT 10.035 10.790 10.305 17.360 ;
      RECT 10.620 15.820 10.880 16.860 ;
      RECT 0.220 18.440 13.920 18.770 ;
    LAYER met2 ;
      RECT 9.970 1.140 13.050 1.440 ;
      RECT 1.250 1.640 12.350 1.940 ;
      RECT 10.550 2.140 11.650 2.440 ;
    LAYER met3 ;
      RECT 12.650 1.090 13.050 17.900 ;
      RECT 11.950 1.590 12.350 17.400 ;
      RECT 11.250 2.090 11.650 16.900 ;
  END
END mirror_p_bare_ntap

END LIBRARY
