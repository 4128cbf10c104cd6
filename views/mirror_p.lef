# mirror_p, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_p
  CLASS BLOCK ;
  FOREIGN mirror_p 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.140 BY 6.065 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.230 4.255 4.630 4.555 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.510 4.755 2.910 5.055 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.860 5.255 5.260 5.555 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.880 5.755 2.280 6.055 ;
    END
  END OUT3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.000 6.960 0.400 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT 0.705 0.745 0.875 1.085 ;
      RECT 6.265 0.745 6.435 1.085 ;
      RECT 0.275 1.280 0.445 3.320 ;
      RECT 1.135 1.280 1.305 3.320 ;
      RECT 1.995 1.280 2.165 3.320 ;
      RECT 2.625 1.280 2.795 3.320 ;
      RECT 3.485 1.280 3.655 3.320 ;
      RECT 4.345 1.280 4.515 3.320 ;
      RECT 4.975 1.280 5.145 3.320 ;
      RECT 5.835 1.280 6.005 3.320 ;
      RECT 6.695 1.280 6.865 3.320 ;
      RECT 1.040 3.515 6.100 3.855 ;
    LAYER met1 ;
      RECT 0.225 0.400 1.355 1.060 ;
      RECT 3.435 0.400 3.705 3.345 ;
      RECT 5.785 0.400 6.915 1.060 ;
      RECT 0.225 1.060 0.495 3.345 ;
      RECT 1.085 1.060 1.355 3.345 ;
      RECT 5.785 1.060 6.055 3.345 ;
      RECT 6.645 1.060 6.915 3.345 ;
      RECT 1.945 1.255 2.215 6.065 ;
      RECT 2.575 1.255 2.845 5.065 ;
      RECT 4.295 1.255 4.565 4.565 ;
      RECT 4.925 1.255 5.195 5.565 ;
  END
END mirror_p

END LIBRARY
