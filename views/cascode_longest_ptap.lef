# cascode_longest_ptap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cascode_longest_ptap
  CLASS BLOCK ;
  FOREIGN cascode_longest_ptap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.650 BY 5.645 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.580 4.295 5.775 4.595 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.055 3.215 1.345 3.615 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.110 1.045 8.305 1.345 ;
    END
  END S
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.165 0.165 9.485 0.495 ;
    END
  END VSUB
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 9.485 0.495 ;
      RECT 0.165 0.495 0.495 5.150 ;
      RECT 9.155 0.495 9.485 5.150 ;
      RECT 7.385 1.545 7.555 1.885 ;
      RECT 1.695 2.650 1.865 2.990 ;
      RECT 2.960 2.650 3.130 2.990 ;
      RECT 4.225 2.650 4.395 2.990 ;
      RECT 5.490 2.650 5.660 2.990 ;
      RECT 6.755 2.650 6.925 2.990 ;
      RECT 8.020 2.650 8.190 2.990 ;
      RECT 1.035 3.245 6.370 3.585 ;
      RECT 2.325 3.755 2.495 4.095 ;
      RECT 0.165 5.150 9.485 5.480 ;
    LAYER met1 ;
      RECT 0.165 0.495 0.495 5.150 ;
      RECT 9.155 0.495 9.485 5.150 ;
      RECT 4.175 1.035 4.445 2.965 ;
      RECT 6.705 1.035 6.975 1.570 ;
      RECT 7.970 1.035 8.240 1.570 ;
      RECT 6.705 1.570 8.240 1.860 ;
      RECT 6.705 1.860 6.975 2.965 ;
      RECT 7.970 1.860 8.240 2.965 ;
      RECT 1.645 2.675 1.915 3.780 ;
      RECT 2.910 2.675 3.180 3.780 ;
      RECT 5.440 2.675 5.710 4.605 ;
      RECT 1.645 3.780 3.180 4.070 ;
      RECT 1.645 4.070 1.915 4.605 ;
      RECT 2.910 4.070 3.180 4.605 ;
      RECT 0.165 5.150 9.485 5.480 ;
  END
END cascode_longest_ptap

END LIBRARY
