# bias_mirror, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias_mirror
  CLASS BLOCK ;
  FOREIGN bias_mirror 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 89.410 BY 33.810 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 20.880 31.460 86.610 31.760 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 42.860 31.960 87.310 32.260 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 42.230 32.460 88.010 32.760 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 63.580 32.960 88.710 33.260 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.510 33.460 89.410 33.760 ;
    END
  END OUT4
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 16.705 85.310 17.105 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 10.540 2.750 85.880 3.090 ;
      RECT 0.275 3.435 0.445 15.675 ;
      RECT 10.635 3.435 10.805 15.675 ;
      RECT 20.995 3.435 21.165 15.675 ;
      RECT 21.625 3.435 21.795 15.675 ;
      RECT 31.985 3.435 32.155 15.675 ;
      RECT 42.345 3.435 42.515 15.675 ;
      RECT 42.975 3.435 43.145 15.675 ;
      RECT 53.335 3.435 53.505 15.675 ;
      RECT 63.695 3.435 63.865 15.675 ;
      RECT 64.325 3.435 64.495 15.675 ;
      RECT 74.685 3.435 74.855 15.675 ;
      RECT 85.045 3.435 85.215 15.675 ;
      RECT 5.455 16.020 5.625 16.360 ;
      RECT 79.865 16.020 80.035 16.360 ;
      RECT 0.220 16.740 85.270 17.070 ;
      RECT 5.455 17.450 5.625 17.790 ;
      RECT 79.865 17.450 80.035 17.790 ;
      RECT 0.275 18.135 0.445 30.375 ;
      RECT 10.635 18.135 10.805 30.375 ;
      RECT 20.995 18.135 21.165 30.375 ;
      RECT 21.625 18.135 21.795 30.375 ;
      RECT 31.985 18.135 32.155 30.375 ;
      RECT 42.345 18.135 42.515 30.375 ;
      RECT 42.975 18.135 43.145 30.375 ;
      RECT 53.335 18.135 53.505 30.375 ;
      RECT 63.695 18.135 63.865 30.375 ;
      RECT 64.325 18.135 64.495 30.375 ;
      RECT 74.685 18.135 74.855 30.375 ;
      RECT 85.045 18.135 85.215 30.375 ;
      RECT 10.540 30.720 85.880 31.060 ;
    LAYER met1 ;
      RECT 63.645 0.040 63.915 15.640 ;
      RECT 21.575 0.540 21.845 15.640 ;
      RECT 42.925 1.040 43.195 15.640 ;
      RECT 42.295 1.540 42.565 15.640 ;
      RECT 20.945 2.040 21.215 15.640 ;
      RECT 64.275 2.040 64.545 15.640 ;
      RECT 85.580 2.040 85.840 3.080 ;
      RECT 0.225 3.470 0.495 16.045 ;
      RECT 10.585 3.470 10.855 16.045 ;
      RECT 31.935 3.470 32.205 16.705 ;
      RECT 53.285 3.470 53.555 16.705 ;
      RECT 74.635 3.470 74.905 16.045 ;
      RECT 84.995 3.470 85.265 16.045 ;
      RECT 0.225 16.045 10.855 16.705 ;
      RECT 74.635 16.045 85.265 16.705 ;
      RECT 0.225 17.105 10.855 17.765 ;
      RECT 31.935 17.105 32.205 30.340 ;
      RECT 53.285 17.105 53.555 30.340 ;
      RECT 74.635 17.105 85.265 17.765 ;
      RECT 0.225 17.765 0.495 30.340 ;
      RECT 10.585 17.765 10.855 30.340 ;
      RECT 74.635 17.765 74.905 30.340 ;
      RECT 84.995 17.765 85.265 30.340 ;
      RECT 20.945 18.170 21.215 31.770 ;
      RECT 21.575 18.170 21.845 33.770 ;
      RECT 42.295 18.170 42.565 32.770 ;
      RECT 42.925 18.170 43.195 32.270 ;
      RECT 63.645 18.170 63.915 33.270 ;
      RECT 64.275 18.170 64.545 31.770 ;
      RECT 85.580 30.730 85.840 31.770 ;
    LAYER met2 ;
      RECT 63.580 0.050 89.410 0.350 ;
      RECT 21.510 0.550 88.710 0.850 ;
      RECT 42.860 1.050 88.010 1.350 ;
      RECT 42.230 1.550 87.310 1.850 ;
      RECT 20.880 2.050 86.610 2.350 ;
    LAYER met3 ;
      RECT 89.010 0.000 89.410 33.810 ;
      RECT 88.310 0.500 88.710 33.310 ;
      RECT 87.610 1.000 88.010 32.810 ;
      RECT 86.910 1.500 87.310 32.310 ;
      RECT 86.210 2.000 86.610 31.810 ;
  END
END bias_mirror

END LIBRARY
