# mirror_bare, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_bare
  CLASS BLOCK ;
  FOREIGN mirror_bare 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.480 BY 8.565 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.580 7.255 1.980 7.555 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.160 7.755 0.560 8.055 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.210 8.255 2.610 8.555 ;
    END
  END OUT2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.000 3.300 0.400 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.275 1.420 0.445 6.180 ;
      RECT 0.985 1.420 1.155 6.180 ;
      RECT 1.695 1.420 1.865 6.180 ;
      RECT 2.325 1.420 2.495 6.180 ;
      RECT 3.035 1.420 3.205 6.180 ;
      RECT 0.180 6.515 3.300 6.855 ;
    LAYER met1 ;
      RECT 0.935 0.400 1.205 6.105 ;
      RECT 2.985 0.400 3.255 6.105 ;
      RECT 0.225 1.495 0.495 8.065 ;
      RECT 1.645 1.495 1.915 7.565 ;
      RECT 2.275 1.495 2.545 8.565 ;
  END
END mirror_bare

END LIBRARY
