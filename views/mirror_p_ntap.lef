# mirror_p_ntap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_p_ntap
  CLASS BLOCK ;
  FOREIGN mirror_p_ntap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.325 BY 8.245 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.320 5.345 5.720 5.645 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.600 5.845 4.000 6.145 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.950 6.345 6.350 6.645 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.970 6.845 3.370 7.145 ;
    END
  END OUT3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.270 1.090 8.050 1.490 ;
    END
  END VDD
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.220 0.220 9.105 0.550 ;
    END
  END VNW
  OBS
    LAYER li1 ;
      RECT 0.220 0.220 9.105 0.550 ;
      RECT 0.220 0.550 0.550 7.695 ;
      RECT 8.775 0.550 9.105 7.695 ;
      RECT 1.795 1.835 1.965 2.175 ;
      RECT 7.355 1.835 7.525 2.175 ;
      RECT 1.365 2.370 1.535 4.410 ;
      RECT 2.225 2.370 2.395 4.410 ;
      RECT 3.085 2.370 3.255 4.410 ;
      RECT 3.715 2.370 3.885 4.410 ;
      RECT 4.575 2.370 4.745 4.410 ;
      RECT 5.435 2.370 5.605 4.410 ;
      RECT 6.065 2.370 6.235 4.410 ;
      RECT 6.925 2.370 7.095 4.410 ;
      RECT 7.785 2.370 7.955 4.410 ;
      RECT 2.130 4.605 7.190 4.945 ;
      RECT 0.220 7.695 9.105 8.025 ;
    LAYER met1 ;
      RECT 0.220 0.550 0.550 7.695 ;
      RECT 8.775 0.550 9.105 7.695 ;
      RECT 1.315 1.490 2.445 2.150 ;
      RECT 4.525 1.490 4.795 4.435 ;
      RECT 6.875 1.490 8.005 2.150 ;
      RECT 1.315 2.150 1.585 4.435 ;
      RECT 2.175 2.150 2.445 4.435 ;
      RECT 6.875 2.150 7.145 4.435 ;
      RECT 7.735 2.150 8.005 4.435 ;
      RECT 3.035 2.345 3.305 7.155 ;
      RECT 3.665 2.345 3.935 6.155 ;
      RECT 5.385 2.345 5.655 5.655 ;
      RECT 6.015 2.345 6.285 6.655 ;
      RECT 0.220 7.695 9.105 8.025 ;
  END
END mirror_p_ntap

END LIBRARY
