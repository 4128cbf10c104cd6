# mirror_longest, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_longest
  CLASS BLOCK ;
  FOREIGN mirror_longest 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 103.780 BY 10.065 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 41.510 9.255 41.910 9.555 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 40.880 9.755 82.630 10.055 ;
    END
  END OUT1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.000 103.600 0.400 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 10.455 0.745 10.625 1.085 ;
      RECT 93.155 0.745 93.325 1.085 ;
      RECT 0.275 1.400 0.445 8.200 ;
      RECT 20.635 1.400 20.805 8.200 ;
      RECT 40.995 1.400 41.165 8.200 ;
      RECT 41.625 1.400 41.795 8.200 ;
      RECT 61.985 1.400 62.155 8.200 ;
      RECT 82.345 1.400 82.515 8.200 ;
      RECT 82.975 1.400 83.145 8.200 ;
      RECT 103.335 1.400 103.505 8.200 ;
      RECT 20.540 8.515 82.610 8.855 ;
    LAYER met1 ;
      RECT 0.225 0.400 20.855 1.060 ;
      RECT 61.935 0.400 62.205 8.185 ;
      RECT 82.925 0.400 103.555 1.060 ;
      RECT 0.225 1.060 0.495 8.185 ;
      RECT 20.585 1.060 20.855 8.185 ;
      RECT 82.925 1.060 83.195 8.185 ;
      RECT 103.285 1.060 103.555 8.185 ;
      RECT 40.945 1.415 41.215 10.065 ;
      RECT 41.575 1.415 41.845 9.565 ;
      RECT 82.295 1.415 82.565 10.065 ;
  END
END mirror_longest

END LIBRARY
