# bias_mirror_ptap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias_mirror_ptap
  CLASS BLOCK ;
  FOREIGN bias_mirror_ptap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 91.480 BY 35.880 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.915 32.495 87.645 32.795 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 43.895 32.995 88.345 33.295 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 43.265 33.495 89.045 33.795 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 64.615 33.995 89.745 34.295 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 22.545 34.495 90.445 34.795 ;
    END
  END OUT4
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.215 17.740 86.345 18.140 ;
    END
  END VSS
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.165 0.165 91.315 0.495 ;
    END
  END VSUB
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 91.315 0.495 ;
      RECT 0.165 0.495 0.495 35.385 ;
      RECT 90.985 0.495 91.315 35.385 ;
      RECT 11.575 3.785 86.915 4.125 ;
      RECT 1.310 4.470 1.480 16.710 ;
      RECT 11.670 4.470 11.840 16.710 ;
      RECT 22.030 4.470 22.200 16.710 ;
      RECT 22.660 4.470 22.830 16.710 ;
      RECT 33.020 4.470 33.190 16.710 ;
      RECT 43.380 4.470 43.550 16.710 ;
      RECT 44.010 4.470 44.180 16.710 ;
      RECT 54.370 4.470 54.540 16.710 ;
      RECT 64.730 4.470 64.900 16.710 ;
      RECT 65.360 4.470 65.530 16.710 ;
      RECT 75.720 4.470 75.890 16.710 ;
      RECT 86.080 4.470 86.250 16.710 ;
      RECT 6.490 17.055 6.660 17.395 ;
      RECT 80.900 17.055 81.070 17.395 ;
      RECT 1.255 17.775 86.305 18.105 ;
      RECT 6.490 18.485 6.660 18.825 ;
      RECT 80.900 18.485 81.070 18.825 ;
      RECT 1.310 19.170 1.480 31.410 ;
      RECT 11.670 19.170 11.840 31.410 ;
      RECT 22.030 19.170 22.200 31.410 ;
      RECT 22.660 19.170 22.830 31.410 ;
      RECT 33.020 19.170 33.190 31.410 ;
      RECT 43.380 19.170 43.550 31.410 ;
      RECT 44.010 19.170 44.180 31.410 ;
      RECT 54.370 19.170 54.540 31.410 ;
      RECT 64.730 19.170 64.900 31.410 ;
      RECT 65.360 19.170 65.530 31.410 ;
      RECT 75.720 19.170 75.890 31.410 ;
      RECT 86.080 19.170 86.250 31.410 ;
      RECT 11.575 31.755 86.915 32.095 ;
      RECT 0.165 35.385 91.315 35.715 ;
    LAYER met1 ;
      RECT 0.165 0.495 0.495 35.385 ;
      RECT 90.985 0.495 91.315 35.385 ;
      RECT 64.680 1.075 64.950 16.675 ;
      RECT 22.610 1.575 22.880 16.675 ;
      RECT 43.960 2.075 44.230 16.675 ;
      RECT 43.330 2.575 43.600 16.675 ;
      RECT 21.980 3.075 22.250 16.675 ;
      RECT 65.310 3.075 65.580 16.675 ;
      RECT 86.615 3.075 86.875 4.115 ;
      RECT 1.260 4.505 1.530 17.080 ;
      RECT 11.620 4.505 11.890 17.080 ;
      RECT 32.970 4.505 33.240 17.740 ;
      RECT 54.320 4.505 54.590 17.740 ;
      RECT 75.670 4.505 75.940 17.080 ;
      RECT 86.030 4.505 86.300 17.080 ;
      RECT 1.260 17.080 11.890 17.740 ;
      RECT 75.670 17.080 86.300 17.740 ;
      RECT 1.260 18.140 11.890 18.800 ;
      RECT 32.970 18.140 33.240 31.375 ;
      RECT 54.320 18.140 54.590 31.375 ;
      RECT 75.670 18.140 86.300 18.800 ;
      RECT 1.260 18.800 1.530 31.375 ;
      RECT 11.620 18.800 11.890 31.375 ;
      RECT 75.670 18.800 75.940 31.375 ;
      RECT 86.030 18.800 86.300 31.375 ;
      RECT 21.980 19.205 22.250 32.805 ;
      RECT 22.610 19.205 22.880 34.805 ;
      RECT 43.330 19.205 43.600 33.805 ;
      RECT 43.960 19.205 44.230 33.305 ;
      RECT 64.680 19.205 64.950 34.305 ;
      RECT 65.310 19.205 65.580 32.805 ;
      RECT 86.615 31.765 86.875 32.805 ;
      RECT 0.165 35.385 91.315 35.715 ;
    LAYER met2 ;
      RECT 64.615 1.085 90.445 1.385 ;
      RECT 22.545 1.585 89.745 1.885 ;
      RECT 43.895 2.085 89.045 2.385 ;
      RECT 43.265 2.585 88.345 2.885 ;
      RECT 21.915 3.085 87.645 3.385 ;
    LAYER met3 ;
      RECT 90.045 1.035 90.445 34.845 ;
      RECT 89.345 1.535 89.745 34.345 ;
      RECT 88.645 2.035 89.045 33.845 ;
      RECT 87.945 2.535 88.345 33.345 ;
      RECT 87.245 3.035 87.645 32.845 ;
  END
END bias_mirror_ptap

END LIBRARY
