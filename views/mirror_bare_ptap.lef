# mirror_bare_ptap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_bare_ptap
  CLASS BLOCK ;
  FOREIGN mirror_bare_ptap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.550 BY 10.635 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.615 8.290 3.015 8.590 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.195 8.790 1.595 9.090 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.245 9.290 3.645 9.590 ;
    END
  END OUT2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.215 1.035 4.335 1.435 ;
    END
  END VSS
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.165 0.165 5.385 0.495 ;
    END
  END VSUB
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 5.385 0.495 ;
      RECT 0.165 0.495 0.495 10.140 ;
      RECT 5.055 0.495 5.385 10.140 ;
      RECT 1.310 2.455 1.480 7.215 ;
      RECT 2.020 2.455 2.190 7.215 ;
      RECT 2.730 2.455 2.900 7.215 ;
      RECT 3.360 2.455 3.530 7.215 ;
      RECT 4.070 2.455 4.240 7.215 ;
      RECT 1.215 7.550 4.335 7.890 ;
      RECT 0.165 10.140 5.385 10.470 ;
    LAYER met1 ;
      RECT 0.165 0.495 0.495 10.140 ;
      RECT 5.055 0.495 5.385 10.140 ;
      RECT 1.970 1.435 2.240 7.140 ;
      RECT 4.020 1.435 4.290 7.140 ;
      RECT 1.260 2.530 1.530 9.100 ;
      RECT 2.680 2.530 2.950 8.600 ;
      RECT 3.310 2.530 3.580 9.600 ;
      RECT 0.165 10.140 5.385 10.470 ;
  END
END mirror_bare_ptap

END LIBRARY
