# pair_p_rows, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_p_rows
  CLASS BLOCK ;
  FOREIGN pair_p_rows 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.080 BY 10.960 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.280 10.110 1.680 10.410 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.700 6.280 3.100 6.580 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.755 9.030 1.045 9.430 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.335 7.260 3.625 7.660 ;
    END
  END GB
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.990 10.610 2.390 10.910 ;
    END
  END TAIL
  OBS
    LAYER li1 ;
      RECT 1.670 1.560 3.645 1.900 ;
      RECT 1.395 2.105 1.565 3.125 ;
      RECT 2.105 2.105 2.275 3.125 ;
      RECT 2.815 2.105 2.985 3.125 ;
      RECT 0.735 3.330 2.710 3.670 ;
      RECT 1.670 7.290 3.645 7.630 ;
      RECT 1.395 7.835 1.565 8.855 ;
      RECT 2.105 7.835 2.275 8.855 ;
      RECT 2.815 7.835 2.985 8.855 ;
      RECT 0.735 9.060 2.710 9.400 ;
    LAYER met1 ;
      RECT 2.055 0.040 2.325 5.190 ;
      RECT 1.345 0.540 1.615 3.120 ;
      RECT 3.335 1.530 3.625 7.260 ;
      RECT 2.765 2.110 3.035 4.690 ;
      RECT 0.755 3.300 1.045 9.030 ;
      RECT 2.055 5.770 2.325 10.920 ;
      RECT 2.765 6.270 3.035 8.850 ;
      RECT 1.345 7.840 1.615 10.420 ;
    LAYER met2 ;
      RECT 1.990 0.050 5.080 0.350 ;
      RECT 1.280 0.550 4.380 0.850 ;
      RECT 0.000 4.380 3.100 4.680 ;
      RECT 1.990 4.880 5.080 5.180 ;
      RECT 1.990 5.780 5.080 6.080 ;
      RECT 3.100 6.280 4.380 6.580 ;
      RECT 0.000 10.110 1.280 10.410 ;
      RECT 2.390 10.610 5.080 10.910 ;
    LAYER met3 ;
      RECT 4.680 0.000 5.080 10.960 ;
      RECT 3.980 0.500 4.380 6.630 ;
      RECT 0.000 4.330 0.400 10.460 ;
  END
END pair_p_rows

END LIBRARY
