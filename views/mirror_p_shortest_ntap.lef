# mirror_p_shortest_ntap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_p_shortest_ntap
  CLASS BLOCK ;
  FOREIGN mirror_p_shortest_ntap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.370 BY 5.665 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.300 3.765 3.700 4.065 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.670 4.265 3.070 4.565 ;
    END
  END OUT1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.270 1.090 5.100 1.490 ;
    END
  END VDD
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.220 0.220 6.150 0.550 ;
    END
  END VNW
  OBS
    LAYER li1 ;
      RECT 0.220 0.220 6.150 0.550 ;
      RECT 0.220 0.550 0.550 5.115 ;
      RECT 5.820 0.550 6.150 5.115 ;
      RECT 1.720 1.835 1.890 2.175 ;
      RECT 4.480 1.835 4.650 2.175 ;
      RECT 1.365 2.430 1.535 2.770 ;
      RECT 2.075 2.430 2.245 2.770 ;
      RECT 2.785 2.430 2.955 2.770 ;
      RECT 3.415 2.430 3.585 2.770 ;
      RECT 4.125 2.430 4.295 2.770 ;
      RECT 4.835 2.430 5.005 2.770 ;
      RECT 1.980 3.025 4.390 3.365 ;
      RECT 0.220 5.115 6.150 5.445 ;
    LAYER met1 ;
      RECT 0.220 0.550 0.550 5.115 ;
      RECT 5.820 0.550 6.150 5.115 ;
      RECT 1.315 1.490 2.295 2.150 ;
      RECT 4.075 1.490 5.055 2.150 ;
      RECT 1.315 2.150 1.585 2.745 ;
      RECT 2.025 2.150 2.295 2.745 ;
      RECT 4.075 2.150 4.345 2.745 ;
      RECT 4.785 2.150 5.055 2.745 ;
      RECT 2.735 2.455 3.005 4.575 ;
      RECT 3.365 2.455 3.635 4.075 ;
      RECT 0.220 5.115 6.150 5.445 ;
  END
END mirror_p_shortest_ntap

END LIBRARY
