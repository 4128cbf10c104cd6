# mirror_pairs, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_pairs
  CLASS BLOCK ;
  FOREIGN mirror_pairs 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.930 BY 3.665 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.240 2.855 5.690 3.155 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.870 3.355 5.060 3.655 ;
    END
  END OUT1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.000 6.750 0.400 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.545 0.745 0.715 1.085 ;
      RECT 6.215 0.745 6.385 1.085 ;
      RECT 0.275 1.430 0.445 1.770 ;
      RECT 0.815 1.430 0.985 1.770 ;
      RECT 1.355 1.430 1.525 1.770 ;
      RECT 1.985 1.430 2.155 1.770 ;
      RECT 2.525 1.430 2.695 1.770 ;
      RECT 3.065 1.430 3.235 1.770 ;
      RECT 3.695 1.430 3.865 1.770 ;
      RECT 4.235 1.430 4.405 1.770 ;
      RECT 4.775 1.430 4.945 1.770 ;
      RECT 5.405 1.430 5.575 1.770 ;
      RECT 5.945 1.430 6.115 1.770 ;
      RECT 6.485 1.430 6.655 1.770 ;
      RECT 0.720 2.115 6.210 2.455 ;
    LAYER met1 ;
      RECT 0.225 0.400 1.035 1.060 ;
      RECT 2.475 0.400 2.745 1.745 ;
      RECT 4.185 0.400 4.455 1.745 ;
      RECT 5.895 0.400 6.705 1.060 ;
      RECT 0.225 1.060 0.495 1.745 ;
      RECT 0.765 1.060 1.035 1.745 ;
      RECT 5.895 1.060 6.165 1.745 ;
      RECT 6.435 1.060 6.705 1.745 ;
      RECT 1.305 1.455 1.575 3.165 ;
      RECT 1.935 1.455 2.205 3.665 ;
      RECT 3.015 1.455 3.285 3.665 ;
      RECT 3.645 1.455 3.915 3.165 ;
      RECT 4.725 1.455 4.995 3.665 ;
      RECT 5.355 1.455 5.625 3.165 ;
  END
END mirror_pairs

END LIBRARY
