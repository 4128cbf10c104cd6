# mirror_p_rows, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_p_rows
  CLASS BLOCK ;
  FOREIGN mirror_p_rows 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.350 BY 7.810 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.210 6.960 6.650 7.260 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.580 7.460 7.350 7.760 ;
    END
  END OUT1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 3.705 5.350 4.105 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT 1.520 1.250 5.920 1.590 ;
      RECT 0.275 1.795 0.445 2.815 ;
      RECT 0.985 1.795 1.155 2.815 ;
      RECT 1.615 1.795 1.785 2.815 ;
      RECT 2.325 1.795 2.495 2.815 ;
      RECT 3.035 1.795 3.205 2.815 ;
      RECT 3.665 1.795 3.835 2.815 ;
      RECT 4.375 1.795 4.545 2.815 ;
      RECT 5.085 1.795 5.255 2.815 ;
      RECT 0.630 3.020 0.800 3.360 ;
      RECT 2.680 3.020 2.850 3.360 ;
      RECT 4.730 3.020 4.900 3.360 ;
      RECT 0.220 3.740 5.310 4.070 ;
      RECT 0.630 4.450 0.800 4.790 ;
      RECT 4.730 4.450 4.900 4.790 ;
      RECT 0.275 4.995 0.445 6.015 ;
      RECT 0.985 4.995 1.155 6.015 ;
      RECT 1.695 4.995 1.865 6.015 ;
      RECT 2.325 4.995 2.495 6.015 ;
      RECT 3.035 4.995 3.205 6.015 ;
      RECT 3.745 4.995 3.915 6.015 ;
      RECT 4.375 4.995 4.545 6.015 ;
      RECT 5.085 4.995 5.255 6.015 ;
      RECT 0.890 6.220 5.920 6.560 ;
    LAYER met1 ;
      RECT 1.565 0.040 1.835 2.810 ;
      RECT 3.615 0.040 3.885 2.810 ;
      RECT 5.620 0.540 5.880 1.580 ;
      RECT 0.225 1.800 0.495 3.045 ;
      RECT 0.935 1.800 1.205 3.045 ;
      RECT 2.275 1.800 2.545 3.045 ;
      RECT 2.985 1.800 3.255 3.045 ;
      RECT 4.325 1.800 4.595 3.045 ;
      RECT 5.035 1.800 5.305 3.045 ;
      RECT 0.225 3.045 1.205 3.705 ;
      RECT 2.275 3.045 3.255 3.705 ;
      RECT 4.325 3.045 5.305 3.705 ;
      RECT 0.225 4.105 1.205 4.765 ;
      RECT 2.985 4.105 3.255 6.010 ;
      RECT 4.325 4.105 5.305 4.765 ;
      RECT 0.225 4.765 0.495 6.010 ;
      RECT 0.935 4.765 1.205 6.010 ;
      RECT 4.325 4.765 4.595 6.010 ;
      RECT 5.035 4.765 5.305 6.010 ;
      RECT 1.645 5.000 1.915 7.770 ;
      RECT 2.275 5.000 2.545 7.270 ;
      RECT 3.695 5.000 3.965 7.770 ;
      RECT 5.620 6.230 5.880 7.270 ;
    LAYER met2 ;
      RECT 1.500 0.050 7.350 0.350 ;
      RECT 5.550 0.550 6.650 0.850 ;
    LAYER met3 ;
      RECT 6.950 0.000 7.350 7.810 ;
      RECT 6.250 0.500 6.650 7.310 ;
  END
END mirror_p_rows

END LIBRARY
