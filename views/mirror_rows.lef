# mirror_rows, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_rows
  CLASS BLOCK ;
  FOREIGN mirror_rows 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.550 BY 8.810 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.230 7.460 6.150 7.760 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.010 7.960 6.850 8.260 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.380 8.460 7.550 8.760 ;
    END
  END OUT2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 4.205 4.850 4.605 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 2.050 1.750 5.420 2.090 ;
      RECT 0.905 2.295 1.075 3.315 ;
      RECT 1.515 2.295 1.685 3.315 ;
      RECT 2.145 2.295 2.315 3.315 ;
      RECT 2.755 2.295 2.925 3.315 ;
      RECT 3.365 2.295 3.535 3.315 ;
      RECT 3.975 2.295 4.145 3.315 ;
      RECT 4.585 2.295 4.755 3.315 ;
      RECT 1.210 3.520 1.380 3.860 ;
      RECT 4.280 3.520 4.450 3.860 ;
      RECT 0.220 4.240 4.810 4.570 ;
      RECT 0.580 4.950 0.750 5.290 ;
      RECT 4.280 4.950 4.450 5.290 ;
      RECT 0.275 5.495 0.445 6.515 ;
      RECT 0.885 5.495 1.055 6.515 ;
      RECT 1.495 5.495 1.665 6.515 ;
      RECT 2.125 5.495 2.295 6.515 ;
      RECT 2.735 5.495 2.905 6.515 ;
      RECT 3.345 5.495 3.515 6.515 ;
      RECT 3.975 5.495 4.145 6.515 ;
      RECT 4.585 5.495 4.755 6.515 ;
      RECT 0.790 6.720 5.420 7.060 ;
    LAYER met1 ;
      RECT 3.315 0.040 3.585 3.310 ;
      RECT 2.095 1.040 2.365 3.310 ;
      RECT 5.120 1.040 5.380 2.080 ;
      RECT 0.855 2.300 1.125 3.545 ;
      RECT 1.465 2.300 1.735 3.545 ;
      RECT 2.705 2.300 2.975 4.205 ;
      RECT 3.925 2.300 4.195 3.545 ;
      RECT 4.535 2.300 4.805 3.545 ;
      RECT 0.855 3.545 1.735 4.205 ;
      RECT 3.925 3.545 4.805 4.205 ;
      RECT 0.225 4.605 1.105 5.265 ;
      RECT 2.685 4.605 2.955 6.510 ;
      RECT 3.925 4.605 4.805 5.265 ;
      RECT 0.225 5.265 0.495 6.510 ;
      RECT 0.835 5.265 1.105 6.510 ;
      RECT 3.925 5.265 4.195 6.510 ;
      RECT 4.535 5.265 4.805 6.510 ;
      RECT 1.445 5.500 1.715 8.770 ;
      RECT 2.075 5.500 2.345 8.270 ;
      RECT 3.295 5.500 3.565 7.770 ;
      RECT 5.120 6.730 5.380 7.770 ;
    LAYER met2 ;
      RECT 3.250 0.050 7.550 0.350 ;
      RECT 6.450 0.550 6.850 0.850 ;
      RECT 2.030 1.050 6.150 1.350 ;
    LAYER met3 ;
      RECT 7.150 0.000 7.550 8.810 ;
      RECT 6.450 0.500 6.850 8.310 ;
      RECT 5.750 1.000 6.150 7.810 ;
  END
END mirror_rows

END LIBRARY
