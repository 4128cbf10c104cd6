# pair_n, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_n
  CLASS BLOCK ;
  FOREIGN pair_n 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.820 BY 16.960 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.280 16.110 6.840 16.410 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.860 9.280 4.260 9.580 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.755 15.030 1.045 15.430 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.075 10.260 7.365 10.660 ;
    END
  END GB
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.000 16.610 5.120 16.910 ;
    END
  END TAIL
  OBS
    LAYER li1 ;
      RECT 1.825 1.050 1.995 1.390 ;
      RECT 6.125 1.050 6.295 1.390 ;
      RECT 2.605 1.560 7.385 1.900 ;
      RECT 1.395 2.245 1.565 5.985 ;
      RECT 2.255 2.245 2.425 5.985 ;
      RECT 3.115 2.245 3.285 5.985 ;
      RECT 3.975 2.245 4.145 5.985 ;
      RECT 4.835 2.245 5.005 5.985 ;
      RECT 5.695 2.245 5.865 5.985 ;
      RECT 6.555 2.245 6.725 5.985 ;
      RECT 0.735 6.330 5.515 6.670 ;
      RECT 2.605 10.290 7.385 10.630 ;
      RECT 1.395 10.975 1.565 14.715 ;
      RECT 2.255 10.975 2.425 14.715 ;
      RECT 3.115 10.975 3.285 14.715 ;
      RECT 3.975 10.975 4.145 14.715 ;
      RECT 4.835 10.975 5.005 14.715 ;
      RECT 5.695 10.975 5.865 14.715 ;
      RECT 6.555 10.975 6.725 14.715 ;
      RECT 0.735 15.060 5.515 15.400 ;
      RECT 1.825 15.570 1.995 15.910 ;
      RECT 6.125 15.570 6.295 15.910 ;
    LAYER met1 ;
      RECT 3.065 0.040 3.335 8.190 ;
      RECT 4.785 0.040 5.055 8.190 ;
      RECT 1.345 0.540 1.615 1.075 ;
      RECT 2.205 0.540 2.475 1.075 ;
      RECT 5.645 0.540 5.915 1.075 ;
      RECT 6.505 0.540 6.775 1.075 ;
      RECT 1.345 1.075 2.475 1.365 ;
      RECT 5.645 1.075 6.775 1.365 ;
      RECT 1.345 1.365 1.615 5.880 ;
      RECT 2.205 1.365 2.475 5.880 ;
      RECT 5.645 1.365 5.915 5.880 ;
      RECT 6.505 1.365 6.775 5.880 ;
      RECT 7.075 1.530 7.365 10.260 ;
      RECT 3.925 2.350 4.195 7.690 ;
      RECT 0.755 6.300 1.045 15.030 ;
      RECT 3.065 8.770 3.335 16.920 ;
      RECT 4.785 8.770 5.055 16.920 ;
      RECT 3.925 9.270 4.195 14.610 ;
      RECT 1.345 11.080 1.615 15.595 ;
      RECT 2.205 11.080 2.475 15.595 ;
      RECT 5.645 11.080 5.915 15.595 ;
      RECT 6.505 11.080 6.775 15.595 ;
      RECT 1.345 15.595 2.475 15.885 ;
      RECT 5.645 15.595 6.775 15.885 ;
      RECT 1.345 15.885 1.615 16.420 ;
      RECT 2.205 15.885 2.475 16.420 ;
      RECT 5.645 15.885 5.915 16.420 ;
      RECT 6.505 15.885 6.775 16.420 ;
    LAYER met2 ;
      RECT 3.000 0.050 8.820 0.350 ;
      RECT 1.280 0.550 8.120 0.850 ;
      RECT 0.000 7.380 4.260 7.680 ;
      RECT 3.000 7.880 8.820 8.180 ;
      RECT 3.000 8.780 8.820 9.080 ;
      RECT 4.260 9.280 8.120 9.580 ;
      RECT 0.000 16.110 1.280 16.410 ;
      RECT 5.120 16.610 8.820 16.910 ;
    LAYER met3 ;
      RECT 8.420 0.000 8.820 16.960 ;
      RECT 7.720 0.500 8.120 9.630 ;
      RECT 0.000 7.330 0.400 16.460 ;
  END
END pair_n

END LIBRARY
