# pair_odd_ptap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_odd_ptap
  CLASS BLOCK ;
  FOREIGN pair_odd_ptap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.880 BY 11.870 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.315 9.985 7.865 10.285 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.860 6.735 6.320 7.035 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.790 8.905 2.080 9.305 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.100 7.715 8.390 8.115 ;
    END
  END GB
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.345 10.485 6.835 10.785 ;
    END
  END TAIL
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.165 0.165 10.715 0.495 ;
    END
  END VSUB
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 10.715 0.495 ;
      RECT 0.165 0.495 0.495 11.375 ;
      RECT 10.385 0.495 10.715 11.375 ;
      RECT 2.685 2.085 2.855 2.425 ;
      RECT 7.320 2.085 7.490 2.425 ;
      RECT 3.120 2.595 8.410 2.935 ;
      RECT 2.430 3.190 2.600 3.530 ;
      RECT 2.945 3.190 3.115 3.530 ;
      RECT 3.460 3.190 3.630 3.530 ;
      RECT 3.975 3.190 4.145 3.530 ;
      RECT 4.490 3.190 4.660 3.530 ;
      RECT 5.005 3.190 5.175 3.530 ;
      RECT 5.520 3.190 5.690 3.530 ;
      RECT 6.035 3.190 6.205 3.530 ;
      RECT 6.550 3.190 6.720 3.530 ;
      RECT 7.065 3.190 7.235 3.530 ;
      RECT 7.580 3.190 7.750 3.530 ;
      RECT 1.770 3.785 7.055 4.125 ;
      RECT 3.120 7.745 8.410 8.085 ;
      RECT 2.430 8.340 2.600 8.680 ;
      RECT 2.945 8.340 3.115 8.680 ;
      RECT 3.460 8.340 3.630 8.680 ;
      RECT 3.975 8.340 4.145 8.680 ;
      RECT 4.490 8.340 4.660 8.680 ;
      RECT 5.005 8.340 5.175 8.680 ;
      RECT 5.520 8.340 5.690 8.680 ;
      RECT 6.035 8.340 6.205 8.680 ;
      RECT 6.550 8.340 6.720 8.680 ;
      RECT 7.065 8.340 7.235 8.680 ;
      RECT 7.580 8.340 7.750 8.680 ;
      RECT 1.770 8.935 7.055 9.275 ;
      RECT 2.685 9.445 2.855 9.785 ;
      RECT 7.320 9.445 7.490 9.785 ;
      RECT 0.165 11.375 10.715 11.705 ;
    LAYER met1 ;
      RECT 0.165 0.495 0.495 11.375 ;
      RECT 10.385 0.495 10.715 11.375 ;
      RECT 3.410 1.075 3.680 5.645 ;
      RECT 4.440 1.075 4.710 5.645 ;
      RECT 5.470 1.075 5.740 5.645 ;
      RECT 6.500 1.075 6.770 5.645 ;
      RECT 2.380 1.575 2.650 2.110 ;
      RECT 2.895 1.575 3.165 2.110 ;
      RECT 4.955 1.575 5.225 3.505 ;
      RECT 7.015 1.575 7.285 2.110 ;
      RECT 7.530 1.575 7.800 2.110 ;
      RECT 2.380 2.110 3.165 2.400 ;
      RECT 7.015 2.110 7.800 2.400 ;
      RECT 2.380 2.400 2.650 3.505 ;
      RECT 2.895 2.400 3.165 3.505 ;
      RECT 7.015 2.400 7.285 3.505 ;
      RECT 7.530 2.400 7.800 3.505 ;
      RECT 8.100 2.565 8.390 7.715 ;
      RECT 3.925 3.215 4.195 5.145 ;
      RECT 5.985 3.215 6.255 5.145 ;
      RECT 1.790 3.755 2.080 8.905 ;
      RECT 3.410 6.225 3.680 10.795 ;
      RECT 4.440 6.225 4.710 10.795 ;
      RECT 5.470 6.225 5.740 10.795 ;
      RECT 6.500 6.225 6.770 10.795 ;
      RECT 3.925 6.725 4.195 8.655 ;
      RECT 5.985 6.725 6.255 8.655 ;
      RECT 2.380 8.365 2.650 9.470 ;
      RECT 2.895 8.365 3.165 9.470 ;
      RECT 4.955 8.365 5.225 10.295 ;
      RECT 7.015 8.365 7.285 9.470 ;
      RECT 7.530 8.365 7.800 9.470 ;
      RECT 2.380 9.470 3.165 9.760 ;
      RECT 7.015 9.470 7.800 9.760 ;
      RECT 2.380 9.760 2.650 10.295 ;
      RECT 2.895 9.760 3.165 10.295 ;
      RECT 7.015 9.760 7.285 10.295 ;
      RECT 7.530 9.760 7.800 10.295 ;
      RECT 0.165 11.375 10.715 11.705 ;
    LAYER met2 ;
      RECT 3.345 1.085 9.845 1.385 ;
      RECT 2.315 1.585 9.145 1.885 ;
      RECT 1.035 4.835 6.320 5.135 ;
      RECT 3.345 5.335 9.845 5.635 ;
      RECT 3.345 6.235 9.845 6.535 ;
      RECT 6.320 6.735 9.145 7.035 ;
      RECT 1.035 9.985 2.315 10.285 ;
      RECT 6.835 10.485 9.845 10.785 ;
    LAYER met3 ;
      RECT 9.445 1.035 9.845 10.835 ;
      RECT 8.745 1.535 9.145 7.085 ;
      RECT 1.035 4.785 1.435 10.335 ;
  END
END pair_odd_ptap

END LIBRARY
