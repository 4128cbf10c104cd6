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
      RECT 1.735 1.750 5.420 2.090 ;
      RECT 0.590 2.295 0.760 3.315 ;
      RECT 1.200 2.295 1.370 3.315 ;
      RECT 1.830 2.295 2.000 3.315 ;
      RECT 2.440 2.295 2.610 3.315 ;
      RECT 3.050 2.295 3.220 3.315 ;
      RECT 3.660 2.295 3.830 3.315 ;
      RECT 4.270 2.295 4.440 3.315 ;
      RECT 0.895 3.520 1.065 3.860 ;
      RECT 3.965 3.520 4.135 3.860 ;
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
      RECT 3.000 0.040 3.270 3.310 ;
      RECT 1.780 1.040 2.050 3.310 ;
      RECT 5.120 1.040 5.380 2.080 ;
      RECT 0.540 2.300 0.810 3.545 ;
      RECT 1.150 2.300 1.420 3.545 ;
      RECT 2.390 2.300 2.660 4.205 ;
      RECT 3.610 2.300 3.880 3.545 ;
      RECT 4.220 2.300 4.490 3.545 ;
      RECT 0.540 3.545 1.420 4.205 ;
      RECT 3.610 3.545 4.490 4.205 ;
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
      RECT 2.935 0.050 7.550 0.350 ;
      RECT 6.450 0.550 6.850 0.850 ;
      RECT 1.715 1.050 6.150 1.350 ;
    LAYER met3 ;
      RECT 7.150 0.000 7.550 8.810 ;
      RECT 6.450 0.500 6.850 8.310 ;
      RECT 5.750 1.000 6.150 7.810 ;
  END
END mirror_rows

END LIBRARY
