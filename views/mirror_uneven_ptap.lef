# mirror_uneven_ptap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_uneven_ptap
  CLASS BLOCK ;
  FOREIGN mirror_uneven_ptap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.560 BY 6.635 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.415 4.290 7.145 4.590 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.895 4.790 5.295 5.090 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.045 5.290 6.515 5.590 ;
    END
  END OUT2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.215 1.035 8.345 1.435 ;
    END
  END VSS
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.165 0.165 9.395 0.495 ;
    END
  END VSUB
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 9.395 0.495 ;
      RECT 0.165 0.495 0.495 6.140 ;
      RECT 9.065 0.495 9.395 6.140 ;
      RECT 1.615 1.780 1.785 2.120 ;
      RECT 7.775 1.780 7.945 2.120 ;
      RECT 1.310 2.325 1.480 3.345 ;
      RECT 1.920 2.325 2.090 3.345 ;
      RECT 2.530 2.325 2.700 3.345 ;
      RECT 3.160 2.325 3.330 3.345 ;
      RECT 3.770 2.325 3.940 3.345 ;
      RECT 4.380 2.325 4.550 3.345 ;
      RECT 5.010 2.325 5.180 3.345 ;
      RECT 5.620 2.325 5.790 3.345 ;
      RECT 6.230 2.325 6.400 3.345 ;
      RECT 6.860 2.325 7.030 3.345 ;
      RECT 7.470 2.325 7.640 3.345 ;
      RECT 8.080 2.325 8.250 3.345 ;
      RECT 1.825 3.550 7.735 3.890 ;
      RECT 0.165 6.140 9.395 6.470 ;
    LAYER met1 ;
      RECT 0.165 0.495 0.495 6.140 ;
      RECT 9.065 0.495 9.395 6.140 ;
      RECT 1.260 1.435 2.140 2.095 ;
      RECT 3.720 1.435 3.990 3.340 ;
      RECT 5.570 1.435 5.840 3.340 ;
      RECT 7.420 1.435 8.300 2.095 ;
      RECT 1.260 2.095 1.530 3.340 ;
      RECT 1.870 2.095 2.140 3.340 ;
      RECT 7.420 2.095 7.690 3.340 ;
      RECT 8.030 2.095 8.300 3.340 ;
      RECT 2.480 2.330 2.750 4.600 ;
      RECT 3.110 2.330 3.380 5.600 ;
      RECT 4.330 2.330 4.600 5.600 ;
      RECT 4.960 2.330 5.230 5.100 ;
      RECT 6.180 2.330 6.450 5.600 ;
      RECT 6.810 2.330 7.080 4.600 ;
      RECT 0.165 6.140 9.395 6.470 ;
  END
END mirror_uneven_ptap

END LIBRARY
