# cascode_ptap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cascode_ptap
  CLASS BLOCK ;
  FOREIGN cascode_ptap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.765 BY 9.220 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.580 7.875 5.420 8.175 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.055 6.795 1.345 7.195 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.300 1.045 3.700 1.345 ;
    END
  END S
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.165 0.165 6.600 0.495 ;
    END
  END VSUB
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 6.600 0.495 ;
      RECT 0.165 0.495 0.495 8.725 ;
      RECT 6.270 0.495 6.600 8.725 ;
      RECT 1.695 2.740 1.865 6.480 ;
      RECT 2.555 2.740 2.725 6.480 ;
      RECT 3.415 2.740 3.585 6.480 ;
      RECT 4.275 2.740 4.445 6.480 ;
      RECT 5.135 2.740 5.305 6.480 ;
      RECT 1.035 6.825 4.095 7.165 ;
      RECT 2.125 7.335 2.295 7.675 ;
      RECT 4.705 7.335 4.875 7.675 ;
      RECT 0.165 8.725 6.600 9.055 ;
    LAYER met1 ;
      RECT 0.165 0.495 0.495 8.725 ;
      RECT 6.270 0.495 6.600 8.725 ;
      RECT 3.365 1.035 3.635 6.375 ;
      RECT 1.645 2.845 1.915 7.360 ;
      RECT 2.505 2.845 2.775 7.360 ;
      RECT 4.225 2.845 4.495 7.360 ;
      RECT 5.085 2.845 5.355 7.360 ;
      RECT 1.645 7.360 2.775 7.650 ;
      RECT 4.225 7.360 5.355 7.650 ;
      RECT 1.645 7.650 1.915 8.185 ;
      RECT 2.505 7.650 2.775 8.185 ;
      RECT 4.225 7.650 4.495 8.185 ;
      RECT 5.085 7.650 5.355 8.185 ;
      RECT 0.165 8.725 6.600 9.055 ;
  END
END cascode_ptap

END LIBRARY
