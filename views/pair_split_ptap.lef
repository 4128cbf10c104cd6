# pair_split_ptap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_split_ptap
  CLASS BLOCK ;
  FOREIGN pair_split_ptap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.350 BY 8.220 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.580 6.375 6.060 6.675 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.290 1.545 10.770 1.845 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.055 5.295 1.345 5.695 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.005 2.525 11.295 2.925 ;
    END
  END GB
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.300 6.875 8.050 7.175 ;
    END
  END TAIL
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.165 0.165 12.185 0.495 ;
    END
  END VSUB
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 12.185 0.495 ;
      RECT 0.165 0.495 0.495 7.725 ;
      RECT 11.855 0.495 12.185 7.725 ;
      RECT 9.805 2.045 9.975 2.385 ;
      RECT 3.655 2.555 11.315 2.895 ;
      RECT 1.695 3.090 1.865 5.130 ;
      RECT 3.055 3.090 3.225 5.130 ;
      RECT 4.415 3.090 4.585 5.130 ;
      RECT 5.775 3.090 5.945 5.130 ;
      RECT 6.405 3.090 6.575 5.130 ;
      RECT 7.765 3.090 7.935 5.130 ;
      RECT 9.125 3.090 9.295 5.130 ;
      RECT 10.485 3.090 10.655 5.130 ;
      RECT 1.035 5.325 8.695 5.665 ;
      RECT 2.375 5.835 2.545 6.175 ;
      RECT 0.165 7.725 12.185 8.055 ;
    LAYER met1 ;
      RECT 0.165 0.495 0.495 7.725 ;
      RECT 11.855 0.495 12.185 7.725 ;
      RECT 4.365 1.035 4.635 7.185 ;
      RECT 7.715 1.035 7.985 7.185 ;
      RECT 6.355 1.535 6.625 5.155 ;
      RECT 9.075 1.535 9.345 2.070 ;
      RECT 10.435 1.535 10.705 2.070 ;
      RECT 9.075 2.070 10.705 2.360 ;
      RECT 9.075 2.360 9.345 5.155 ;
      RECT 10.435 2.360 10.705 5.155 ;
      RECT 1.645 3.065 1.915 5.860 ;
      RECT 3.005 3.065 3.275 5.860 ;
      RECT 5.725 3.065 5.995 6.685 ;
      RECT 1.645 5.860 3.275 6.150 ;
      RECT 1.645 6.150 1.915 6.685 ;
      RECT 3.005 6.150 3.275 6.685 ;
      RECT 0.165 7.725 12.185 8.055 ;
    LAYER met2 ;
      RECT 4.300 1.045 8.050 1.345 ;
  END
END pair_split_ptap

END LIBRARY
