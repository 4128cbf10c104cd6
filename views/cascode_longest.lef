# cascode_longest, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cascode_longest
  CLASS BLOCK ;
  FOREIGN cascode_longest 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.580 BY 3.570 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.545 3.260 4.740 3.560 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.020 2.180 0.310 2.580 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.075 0.010 7.270 0.310 ;
    END
  END S
  OBS
    LAYER li1 ;
      RECT 6.350 0.510 6.520 0.850 ;
      RECT 0.660 1.615 0.830 1.955 ;
      RECT 1.925 1.615 2.095 1.955 ;
      RECT 3.190 1.615 3.360 1.955 ;
      RECT 4.455 1.615 4.625 1.955 ;
      RECT 5.720 1.615 5.890 1.955 ;
      RECT 6.985 1.615 7.155 1.955 ;
      RECT 0.000 2.210 5.335 2.550 ;
      RECT 1.290 2.720 1.460 3.060 ;
    LAYER met1 ;
      RECT 3.140 0.000 3.410 1.930 ;
      RECT 5.670 0.000 5.940 0.535 ;
      RECT 6.935 0.000 7.205 0.535 ;
      RECT 5.670 0.535 7.205 0.825 ;
      RECT 5.670 0.825 5.940 1.930 ;
      RECT 6.935 0.825 7.205 1.930 ;
      RECT 0.610 1.640 0.880 2.745 ;
      RECT 1.875 1.640 2.145 2.745 ;
      RECT 4.405 1.640 4.675 3.570 ;
      RECT 0.610 2.745 2.145 3.035 ;
      RECT 0.610 3.035 0.880 3.570 ;
      RECT 1.875 3.035 2.145 3.570 ;
  END
END cascode_longest

END LIBRARY
