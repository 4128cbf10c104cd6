# mirror_shortest_ptap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_shortest_ptap
  CLASS BLOCK ;
  FOREIGN mirror_shortest_ptap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.460 BY 5.555 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.845 3.710 3.245 4.010 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.215 4.210 2.615 4.510 ;
    END
  END OUT1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.215 1.035 4.245 1.435 ;
    END
  END VSS
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.165 0.165 5.295 0.495 ;
    END
  END VSUB
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 5.295 0.495 ;
      RECT 0.165 0.495 0.495 5.060 ;
      RECT 4.965 0.495 5.295 5.060 ;
      RECT 1.565 1.780 1.735 2.120 ;
      RECT 3.725 1.780 3.895 2.120 ;
      RECT 1.310 2.375 1.480 2.715 ;
      RECT 1.820 2.375 1.990 2.715 ;
      RECT 2.330 2.375 2.500 2.715 ;
      RECT 2.960 2.375 3.130 2.715 ;
      RECT 3.470 2.375 3.640 2.715 ;
      RECT 3.980 2.375 4.150 2.715 ;
      RECT 1.725 2.970 3.735 3.310 ;
      RECT 0.165 5.060 5.295 5.390 ;
    LAYER met1 ;
      RECT 0.165 0.495 0.495 5.060 ;
      RECT 4.965 0.495 5.295 5.060 ;
      RECT 1.260 1.435 2.040 2.095 ;
      RECT 3.420 1.435 4.200 2.095 ;
      RECT 1.260 2.095 1.530 2.690 ;
      RECT 1.770 2.095 2.040 2.690 ;
      RECT 3.420 2.095 3.690 2.690 ;
      RECT 3.930 2.095 4.200 2.690 ;
      RECT 2.280 2.400 2.550 4.520 ;
      RECT 2.910 2.400 3.180 4.020 ;
      RECT 0.165 5.060 5.295 5.390 ;
  END
END mirror_shortest_ptap

END LIBRARY
