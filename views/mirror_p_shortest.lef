# mirror_p_shortest, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_p_shortest
  CLASS BLOCK ;
  FOREIGN mirror_p_shortest 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.190 BY 3.485 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.210 2.675 2.610 2.975 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.580 3.175 1.980 3.475 ;
    END
  END OUT1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.000 4.010 0.400 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT 0.630 0.745 0.800 1.085 ;
      RECT 3.390 0.745 3.560 1.085 ;
      RECT 0.275 1.340 0.445 1.680 ;
      RECT 0.985 1.340 1.155 1.680 ;
      RECT 1.695 1.340 1.865 1.680 ;
      RECT 2.325 1.340 2.495 1.680 ;
      RECT 3.035 1.340 3.205 1.680 ;
      RECT 3.745 1.340 3.915 1.680 ;
      RECT 0.890 1.935 3.300 2.275 ;
    LAYER met1 ;
      RECT 0.225 0.400 1.205 1.060 ;
      RECT 2.985 0.400 3.965 1.060 ;
      RECT 0.225 1.060 0.495 1.655 ;
      RECT 0.935 1.060 1.205 1.655 ;
      RECT 2.985 1.060 3.255 1.655 ;
      RECT 3.695 1.060 3.965 1.655 ;
      RECT 1.645 1.365 1.915 3.485 ;
      RECT 2.275 1.365 2.545 2.985 ;
  END
END mirror_p_shortest

END LIBRARY
