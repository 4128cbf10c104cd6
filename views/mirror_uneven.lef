# mirror_uneven, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_uneven
  CLASS BLOCK ;
  FOREIGN mirror_uneven 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.490 BY 4.565 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.380 3.255 6.110 3.555 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.860 3.755 4.260 4.055 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.010 4.255 5.480 4.555 ;
    END
  END OUT2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.000 7.310 0.400 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.580 0.745 0.750 1.085 ;
      RECT 6.740 0.745 6.910 1.085 ;
      RECT 0.275 1.290 0.445 2.310 ;
      RECT 0.885 1.290 1.055 2.310 ;
      RECT 1.495 1.290 1.665 2.310 ;
      RECT 2.125 1.290 2.295 2.310 ;
      RECT 2.735 1.290 2.905 2.310 ;
      RECT 3.345 1.290 3.515 2.310 ;
      RECT 3.975 1.290 4.145 2.310 ;
      RECT 4.585 1.290 4.755 2.310 ;
      RECT 5.195 1.290 5.365 2.310 ;
      RECT 5.825 1.290 5.995 2.310 ;
      RECT 6.435 1.290 6.605 2.310 ;
      RECT 7.045 1.290 7.215 2.310 ;
      RECT 0.790 2.515 6.700 2.855 ;
    LAYER met1 ;
      RECT 0.225 0.400 1.105 1.060 ;
      RECT 2.685 0.400 2.955 2.305 ;
      RECT 4.535 0.400 4.805 2.305 ;
      RECT 6.385 0.400 7.265 1.060 ;
      RECT 0.225 1.060 0.495 2.305 ;
      RECT 0.835 1.060 1.105 2.305 ;
      RECT 6.385 1.060 6.655 2.305 ;
      RECT 6.995 1.060 7.265 2.305 ;
      RECT 1.445 1.295 1.715 3.565 ;
      RECT 2.075 1.295 2.345 4.565 ;
      RECT 3.295 1.295 3.565 4.565 ;
      RECT 3.925 1.295 4.195 4.065 ;
      RECT 5.145 1.295 5.415 4.565 ;
      RECT 5.775 1.295 6.045 3.565 ;
  END
END mirror_uneven

END LIBRARY
