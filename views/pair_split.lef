# pair_split, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_split
  CLASS BLOCK ;
  FOREIGN pair_split 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.280 BY 6.150 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.545 5.340 5.025 5.640 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.255 0.510 9.735 0.810 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.020 4.260 0.310 4.660 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.970 1.490 10.260 1.890 ;
    END
  END GB
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.265 5.840 7.015 6.140 ;
    END
  END TAIL
  OBS
    LAYER li1 ;
      RECT 8.770 1.010 8.940 1.350 ;
      RECT 2.620 1.520 10.280 1.860 ;
      RECT 0.660 2.055 0.830 4.095 ;
      RECT 2.020 2.055 2.190 4.095 ;
      RECT 3.380 2.055 3.550 4.095 ;
      RECT 4.740 2.055 4.910 4.095 ;
      RECT 5.370 2.055 5.540 4.095 ;
      RECT 6.730 2.055 6.900 4.095 ;
      RECT 8.090 2.055 8.260 4.095 ;
      RECT 9.450 2.055 9.620 4.095 ;
      RECT 0.000 4.290 7.660 4.630 ;
      RECT 1.340 4.800 1.510 5.140 ;
    LAYER met1 ;
      RECT 3.330 0.000 3.600 6.150 ;
      RECT 6.680 0.000 6.950 6.150 ;
      RECT 5.320 0.500 5.590 4.120 ;
      RECT 8.040 0.500 8.310 1.035 ;
      RECT 9.400 0.500 9.670 1.035 ;
      RECT 8.040 1.035 9.670 1.325 ;
      RECT 8.040 1.325 8.310 4.120 ;
      RECT 9.400 1.325 9.670 4.120 ;
      RECT 0.610 2.030 0.880 4.825 ;
      RECT 1.970 2.030 2.240 4.825 ;
      RECT 4.690 2.030 4.960 5.650 ;
      RECT 0.610 4.825 2.240 5.115 ;
      RECT 0.610 5.115 0.880 5.650 ;
      RECT 1.970 5.115 2.240 5.650 ;
    LAYER met2 ;
      RECT 3.265 0.010 7.015 0.310 ;
  END
END pair_split

END LIBRARY
