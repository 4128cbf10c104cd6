# pair_n_ptap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_n_ptap
  CLASS BLOCK ;
  FOREIGN pair_n_ptap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.890 BY 19.030 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.315 17.145 7.875 17.445 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.895 10.315 5.295 10.615 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.790 16.065 2.080 16.465 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.110 11.295 8.400 11.695 ;
    END
  END GB
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.035 17.645 6.155 17.945 ;
    END
  END TAIL
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.165 0.165 10.725 0.495 ;
    END
  END VSUB
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 10.725 0.495 ;
      RECT 0.165 0.495 0.495 18.535 ;
      RECT 10.395 0.495 10.725 18.535 ;
      RECT 2.860 2.085 3.030 2.425 ;
      RECT 7.160 2.085 7.330 2.425 ;
      RECT 3.640 2.595 8.420 2.935 ;
      RECT 2.430 3.280 2.600 7.020 ;
      RECT 3.290 3.280 3.460 7.020 ;
      RECT 4.150 3.280 4.320 7.020 ;
      RECT 5.010 3.280 5.180 7.020 ;
      RECT 5.870 3.280 6.040 7.020 ;
      RECT 6.730 3.280 6.900 7.020 ;
      RECT 7.590 3.280 7.760 7.020 ;
      RECT 1.770 7.365 6.550 7.705 ;
      RECT 3.640 11.325 8.420 11.665 ;
      RECT 2.430 12.010 2.600 15.750 ;
      RECT 3.290 12.010 3.460 15.750 ;
      RECT 4.150 12.010 4.320 15.750 ;
      RECT 5.010 12.010 5.180 15.750 ;
      RECT 5.870 12.010 6.040 15.750 ;
      RECT 6.730 12.010 6.900 15.750 ;
      RECT 7.590 12.010 7.760 15.750 ;
      RECT 1.770 16.095 6.550 16.435 ;
      RECT 2.860 16.605 3.030 16.945 ;
      RECT 7.160 16.605 7.330 16.945 ;
      RECT 0.165 18.535 10.725 18.865 ;
    LAYER met1 ;
      RECT 0.165 0.495 0.495 18.535 ;
      RECT 10.395 0.495 10.725 18.535 ;
      RECT 4.100 1.075 4.370 9.225 ;
      RECT 5.820 1.075 6.090 9.225 ;
      RECT 2.380 1.575 2.650 2.110 ;
      RECT 3.240 1.575 3.510 2.110 ;
      RECT 6.680 1.575 6.950 2.110 ;
      RECT 7.540 1.575 7.810 2.110 ;
      RECT 2.380 2.110 3.510 2.400 ;
      RECT 6.680 2.110 7.810 2.400 ;
      RECT 2.380 2.400 2.650 6.915 ;
      RECT 3.240 2.400 3.510 6.915 ;
      RECT 6.680 2.400 6.950 6.915 ;
      RECT 7.540 2.400 7.810 6.915 ;
      RECT 8.110 2.565 8.400 11.295 ;
      RECT 4.960 3.385 5.230 8.725 ;
      RECT 1.790 7.335 2.080 16.065 ;
      RECT 4.100 9.805 4.370 17.955 ;
      RECT 5.820 9.805 6.090 17.955 ;
      RECT 4.960 10.305 5.230 15.645 ;
      RECT 2.380 12.115 2.650 16.630 ;
      RECT 3.240 12.115 3.510 16.630 ;
      RECT 6.680 12.115 6.950 16.630 ;
      RECT 7.540 12.115 7.810 16.630 ;
      RECT 2.380 16.630 3.510 16.920 ;
      RECT 6.680 16.630 7.810 16.920 ;
      RECT 2.380 16.920 2.650 17.455 ;
      RECT 3.240 16.920 3.510 17.455 ;
      RECT 6.680 16.920 6.950 17.455 ;
      RECT 7.540 16.920 7.810 17.455 ;
      RECT 0.165 18.535 10.725 18.865 ;
    LAYER met2 ;
      RECT 4.035 1.085 9.855 1.385 ;
      RECT 2.315 1.585 9.155 1.885 ;
      RECT 1.035 8.415 5.295 8.715 ;
      RECT 4.035 8.915 9.855 9.215 ;
      RECT 4.035 9.815 9.855 10.115 ;
      RECT 5.295 10.315 9.155 10.615 ;
      RECT 1.035 17.145 2.315 17.445 ;
      RECT 6.155 17.645 9.855 17.945 ;
    LAYER met3 ;
      RECT 9.455 1.035 9.855 17.995 ;
      RECT 8.755 1.535 9.155 10.665 ;
      RECT 1.035 8.365 1.435 17.495 ;
  END
END pair_n_ptap

END LIBRARY
