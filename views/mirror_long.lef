# mirror_long, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_long
  CLASS BLOCK ;
  FOREIGN mirror_long 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 60.500 BY 3.485 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 33.600 2.675 34.000 2.975 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 16.880 3.175 51.350 3.475 ;
    END
  END OUT1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.000 60.320 0.400 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 4.455 0.745 4.625 1.085 ;
      RECT 55.875 0.745 56.045 1.085 ;
      RECT 0.275 1.340 0.445 1.680 ;
      RECT 8.635 1.340 8.805 1.680 ;
      RECT 16.995 1.340 17.165 1.680 ;
      RECT 25.355 1.340 25.525 1.680 ;
      RECT 33.715 1.340 33.885 1.680 ;
      RECT 34.345 1.340 34.515 1.680 ;
      RECT 42.705 1.340 42.875 1.680 ;
      RECT 51.065 1.340 51.235 1.680 ;
      RECT 51.695 1.340 51.865 1.680 ;
      RECT 60.055 1.340 60.225 1.680 ;
      RECT 8.540 1.935 51.330 2.275 ;
    LAYER met1 ;
      RECT 0.225 0.400 8.855 1.060 ;
      RECT 25.305 0.400 25.575 1.655 ;
      RECT 42.655 0.400 42.925 1.655 ;
      RECT 51.645 0.400 60.275 1.060 ;
      RECT 0.225 1.060 0.495 1.655 ;
      RECT 8.585 1.060 8.855 1.655 ;
      RECT 51.645 1.060 51.915 1.655 ;
      RECT 60.005 1.060 60.275 1.655 ;
      RECT 16.945 1.365 17.215 3.485 ;
      RECT 33.665 1.365 33.935 2.985 ;
      RECT 34.295 1.365 34.565 3.485 ;
      RECT 51.015 1.365 51.285 3.485 ;
  END
END mirror_long

END LIBRARY
