# mirror_p_bare, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_p_bare
  CLASS BLOCK ;
  FOREIGN mirror_p_bare 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.960 BY 16.810 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.160 15.460 10.560 15.760 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.880 15.960 11.260 16.260 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 11.560 16.460 11.960 16.760 ;
    END
  END OUT2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 8.205 9.260 8.605 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT 0.180 1.750 9.830 2.090 ;
      RECT 0.275 2.425 0.445 7.185 ;
      RECT 4.635 2.425 4.805 7.185 ;
      RECT 8.995 2.425 9.165 7.185 ;
      RECT 0.220 8.240 9.220 8.570 ;
      RECT 0.275 9.625 0.445 14.385 ;
      RECT 4.635 9.625 4.805 14.385 ;
      RECT 8.995 9.625 9.165 14.385 ;
      RECT 0.180 14.720 9.830 15.060 ;
    LAYER met1 ;
      RECT 8.945 0.040 9.215 7.110 ;
      RECT 0.225 0.540 0.495 7.110 ;
      RECT 9.530 1.040 9.790 2.080 ;
      RECT 4.585 2.500 4.855 8.205 ;
      RECT 4.585 8.605 4.855 14.310 ;
      RECT 0.225 9.700 0.495 15.770 ;
      RECT 8.945 9.700 9.215 16.270 ;
      RECT 9.530 14.730 9.790 15.770 ;
    LAYER met2 ;
      RECT 8.880 0.050 11.960 0.350 ;
      RECT 0.160 0.550 11.260 0.850 ;
      RECT 9.460 1.050 10.560 1.350 ;
    LAYER met3 ;
      RECT 11.560 0.000 11.960 16.810 ;
      RECT 10.860 0.500 11.260 16.310 ;
      RECT 10.160 1.000 10.560 15.810 ;
  END
END mirror_p_bare

END LIBRARY
