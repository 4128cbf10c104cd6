# mirror_pairs_ptap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_pairs_ptap
  CLASS BLOCK ;
  FOREIGN mirror_pairs_ptap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.000 BY 5.735 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.275 3.890 6.725 4.190 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.905 4.390 6.095 4.690 ;
    END
  END OUT1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.215 1.035 7.785 1.435 ;
    END
  END VSS
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.165 0.165 8.835 0.495 ;
    END
  END VSUB
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 8.835 0.495 ;
      RECT 0.165 0.495 0.495 5.240 ;
      RECT 8.505 0.495 8.835 5.240 ;
      RECT 1.580 1.780 1.750 2.120 ;
      RECT 7.250 1.780 7.420 2.120 ;
      RECT 1.310 2.465 1.480 2.805 ;
      RECT 1.850 2.465 2.020 2.805 ;
      RECT 2.390 2.465 2.560 2.805 ;
      RECT 3.020 2.465 3.190 2.805 ;
      RECT 3.560 2.465 3.730 2.805 ;
      RECT 4.100 2.465 4.270 2.805 ;
      RECT 4.730 2.465 4.900 2.805 ;
      RECT 5.270 2.465 5.440 2.805 ;
      RECT 5.810 2.465 5.980 2.805 ;
      RECT 6.440 2.465 6.610 2.805 ;
      RECT 6.980 2.465 7.150 2.805 ;
      RECT 7.520 2.465 7.690 2.805 ;
      RECT 1.755 3.150 7.245 3.490 ;
      RECT 0.165 5.240 8.835 5.570 ;
    LAYER met1 ;
      RECT 0.165 0.495 0.495 5.240 ;
      RECT 8.505 0.495 8.835 5.240 ;
      RECT 1.260 1.435 2.070 2.095 ;
      RECT 3.510 1.435 3.780 2.780 ;
      RECT 5.220 1.435 5.490 2.780 ;
      RECT 6.930 1.435 7.740 2.095 ;
      RECT 1.260 2.095 1.530 2.780 ;
      RECT 1.800 2.095 2.070 2.780 ;
      RECT 6.930 2.095 7.200 2.780 ;
      RECT 7.470 2.095 7.740 2.780 ;
      RECT 2.340 2.490 2.610 4.200 ;
      RECT 2.970 2.490 3.240 4.700 ;
      RECT 4.050 2.490 4.320 4.700 ;
      RECT 4.680 2.490 4.950 4.200 ;
      RECT 5.760 2.490 6.030 4.700 ;
      RECT 6.390 2.490 6.660 4.200 ;
      RECT 0.165 5.240 8.835 5.570 ;
  END
END mirror_pairs_ptap

END LIBRARY
