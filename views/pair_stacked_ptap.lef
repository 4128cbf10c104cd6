# pair_stacked_ptap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_stacked_ptap
  CLASS BLOCK ;
  FOREIGN pair_stacked_ptap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.435 BY 13.030 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.580 11.145 5.420 11.445 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.580 1.585 5.420 1.885 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.055 10.065 1.345 10.465 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.655 2.565 5.945 2.965 ;
    END
  END GB
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.300 11.645 3.700 11.945 ;
    END
  END TAIL
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.165 0.165 8.270 0.495 ;
    END
  END VSUB
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 8.270 0.495 ;
      RECT 0.165 0.495 0.495 12.535 ;
      RECT 7.940 0.495 8.270 12.535 ;
      RECT 2.125 2.085 2.295 2.425 ;
      RECT 4.705 2.085 4.875 2.425 ;
      RECT 2.905 2.595 5.965 2.935 ;
      RECT 1.695 3.140 1.865 4.160 ;
      RECT 2.555 3.140 2.725 4.160 ;
      RECT 3.415 3.140 3.585 4.160 ;
      RECT 4.275 3.140 4.445 4.160 ;
      RECT 5.135 3.140 5.305 4.160 ;
      RECT 1.695 8.870 1.865 9.890 ;
      RECT 2.555 8.870 2.725 9.890 ;
      RECT 3.415 8.870 3.585 9.890 ;
      RECT 4.275 8.870 4.445 9.890 ;
      RECT 5.135 8.870 5.305 9.890 ;
      RECT 1.035 10.095 4.095 10.435 ;
      RECT 2.125 10.605 2.295 10.945 ;
      RECT 4.705 10.605 4.875 10.945 ;
      RECT 0.165 12.535 8.270 12.865 ;
    LAYER met1 ;
      RECT 0.165 0.495 0.495 12.535 ;
      RECT 7.940 0.495 8.270 12.535 ;
      RECT 3.365 1.075 3.635 6.225 ;
      RECT 1.645 1.575 1.915 2.110 ;
      RECT 2.505 1.575 2.775 2.110 ;
      RECT 4.225 1.575 4.495 2.110 ;
      RECT 5.085 1.575 5.355 2.110 ;
      RECT 1.645 2.110 2.775 2.400 ;
      RECT 4.225 2.110 5.355 2.400 ;
      RECT 1.645 2.400 1.915 4.155 ;
      RECT 2.505 2.400 2.775 4.155 ;
      RECT 4.225 2.400 4.495 4.155 ;
      RECT 5.085 2.400 5.355 4.155 ;
      RECT 3.365 6.805 3.635 11.955 ;
      RECT 1.645 8.875 1.915 10.630 ;
      RECT 2.505 8.875 2.775 10.630 ;
      RECT 4.225 8.875 4.495 10.630 ;
      RECT 5.085 8.875 5.355 10.630 ;
      RECT 1.645 10.630 2.775 10.920 ;
      RECT 4.225 10.630 5.355 10.920 ;
      RECT 1.645 10.920 1.915 11.455 ;
      RECT 2.505 10.920 2.775 11.455 ;
      RECT 4.225 10.920 4.495 11.455 ;
      RECT 5.085 10.920 5.355 11.455 ;
      RECT 0.165 12.535 8.270 12.865 ;
    LAYER met2 ;
      RECT 3.300 1.085 7.400 1.385 ;
      RECT 3.300 5.915 7.400 6.215 ;
      RECT 3.300 6.815 7.400 7.115 ;
      RECT 3.700 11.645 7.400 11.945 ;
    LAYER met3 ;
      RECT 7.000 1.035 7.400 11.995 ;
  END
END pair_stacked_ptap

END LIBRARY
