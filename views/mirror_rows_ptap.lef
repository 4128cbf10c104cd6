# mirror_rows_ptap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_rows_ptap
  CLASS BLOCK ;
  FOREIGN mirror_rows_ptap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.620 BY 10.880 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.265 8.495 7.185 8.795 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.045 8.995 7.885 9.295 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.415 9.495 8.585 9.795 ;
    END
  END OUT2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.215 5.240 5.885 5.640 ;
    END
  END VSS
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.165 0.165 9.455 0.495 ;
    END
  END VSUB
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 9.455 0.495 ;
      RECT 0.165 0.495 0.495 10.385 ;
      RECT 9.125 0.495 9.455 10.385 ;
      RECT 2.770 2.785 6.455 3.125 ;
      RECT 1.625 3.330 1.795 4.350 ;
      RECT 2.235 3.330 2.405 4.350 ;
      RECT 2.865 3.330 3.035 4.350 ;
      RECT 3.475 3.330 3.645 4.350 ;
      RECT 4.085 3.330 4.255 4.350 ;
      RECT 4.695 3.330 4.865 4.350 ;
      RECT 5.305 3.330 5.475 4.350 ;
      RECT 1.930 4.555 2.100 4.895 ;
      RECT 5.000 4.555 5.170 4.895 ;
      RECT 1.255 5.275 5.845 5.605 ;
      RECT 1.615 5.985 1.785 6.325 ;
      RECT 5.315 5.985 5.485 6.325 ;
      RECT 1.310 6.530 1.480 7.550 ;
      RECT 1.920 6.530 2.090 7.550 ;
      RECT 2.530 6.530 2.700 7.550 ;
      RECT 3.160 6.530 3.330 7.550 ;
      RECT 3.770 6.530 3.940 7.550 ;
      RECT 4.380 6.530 4.550 7.550 ;
      RECT 5.010 6.530 5.180 7.550 ;
      RECT 5.620 6.530 5.790 7.550 ;
      RECT 1.825 7.755 6.455 8.095 ;
      RECT 0.165 10.385 9.455 10.715 ;
    LAYER met1 ;
      RECT 0.165 0.495 0.495 10.385 ;
      RECT 9.125 0.495 9.455 10.385 ;
      RECT 4.035 1.075 4.305 4.345 ;
      RECT 2.815 2.075 3.085 4.345 ;
      RECT 6.155 2.075 6.415 3.115 ;
      RECT 1.575 3.335 1.845 4.580 ;
      RECT 2.185 3.335 2.455 4.580 ;
      RECT 3.425 3.335 3.695 5.240 ;
      RECT 4.645 3.335 4.915 4.580 ;
      RECT 5.255 3.335 5.525 4.580 ;
      RECT 1.575 4.580 2.455 5.240 ;
      RECT 4.645 4.580 5.525 5.240 ;
      RECT 1.260 5.640 2.140 6.300 ;
      RECT 3.720 5.640 3.990 7.545 ;
      RECT 4.960 5.640 5.840 6.300 ;
      RECT 1.260 6.300 1.530 7.545 ;
      RECT 1.870 6.300 2.140 7.545 ;
      RECT 4.960 6.300 5.230 7.545 ;
      RECT 5.570 6.300 5.840 7.545 ;
      RECT 2.480 6.535 2.750 9.805 ;
      RECT 3.110 6.535 3.380 9.305 ;
      RECT 4.330 6.535 4.600 8.805 ;
      RECT 6.155 7.765 6.415 8.805 ;
      RECT 0.165 10.385 9.455 10.715 ;
    LAYER met2 ;
      RECT 3.970 1.085 8.585 1.385 ;
      RECT 7.485 1.585 7.885 1.885 ;
      RECT 2.750 2.085 7.185 2.385 ;
    LAYER met3 ;
      RECT 8.185 1.035 8.585 9.845 ;
      RECT 7.485 1.535 7.885 9.345 ;
      RECT 6.785 2.035 7.185 8.845 ;
  END
END mirror_rows_ptap

END LIBRARY
