# cascode, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cascode
  CLASS BLOCK ;
  FOREIGN cascode 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.695 BY 7.150 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.545 6.840 4.385 7.140 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.020 5.760 0.310 6.160 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.265 0.010 2.665 0.310 ;
    END
  END S
  OBS
    LAYER li1 ;
      RECT 0.660 1.705 0.830 5.445 ;
      RECT 1.520 1.705 1.690 5.445 ;
      RECT 2.380 1.705 2.550 5.445 ;
      RECT 3.240 1.705 3.410 5.445 ;
      RECT 4.100 1.705 4.270 5.445 ;
      RECT 0.000 5.790 3.060 6.130 ;
      RECT 1.090 6.300 1.260 6.640 ;
      RECT 3.670 6.300 3.840 6.640 ;
    LAYER met1 ;
      RECT 2.330 0.000 2.600 5.340 ;
      RECT 0.610 1.810 0.880 6.325 ;
      RECT 1.470 1.810 1.740 6.325 ;
      RECT 3.190 1.810 3.460 6.325 ;
      RECT 4.050 1.810 4.320 6.325 ;
      RECT 0.610 6.325 1.740 6.615 ;
      RECT 3.190 6.325 4.320 6.615 ;
      RECT 0.610 6.615 0.880 7.150 ;
      RECT 1.470 6.615 1.740 7.150 ;
      RECT 3.190 6.615 3.460 7.150 ;
      RECT 4.050 6.615 4.320 7.150 ;
  END
END cascode

END LIBRARY
