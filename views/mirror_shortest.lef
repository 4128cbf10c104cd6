# mirror_shortest, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_shortest
  CLASS BLOCK ;
  FOREIGN mirror_shortest 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.390 BY 3.485 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.810 2.675 2.210 2.975 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.180 3.175 1.580 3.475 ;
    END
  END OUT1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.000 3.210 0.400 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.530 0.745 0.700 1.085 ;
      RECT 2.690 0.745 2.860 1.085 ;
      RECT 0.275 1.340 0.445 1.680 ;
      RECT 0.785 1.340 0.955 1.680 ;
      RECT 1.295 1.340 1.465 1.680 ;
      RECT 1.925 1.340 2.095 1.680 ;
      RECT 2.435 1.340 2.605 1.680 ;
      RECT 2.945 1.340 3.115 1.680 ;
      RECT 0.690 1.935 2.700 2.275 ;
    LAYER met1 ;
      RECT 0.225 0.400 1.005 1.060 ;
      RECT 2.385 0.400 3.165 1.060 ;
      RECT 0.225 1.060 0.495 1.655 ;
      RECT 0.735 1.060 1.005 1.655 ;
      RECT 2.385 1.060 2.655 1.655 ;
      RECT 2.895 1.060 3.165 1.655 ;
      RECT 1.245 1.365 1.515 3.485 ;
      RECT 1.875 1.365 2.145 2.985 ;
  END
END mirror_shortest

END LIBRARY
