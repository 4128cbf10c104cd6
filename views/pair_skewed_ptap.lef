# pair_skewed_ptap, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_skewed_ptap
  CLASS BLOCK ;
  FOREIGN pair_skewed_ptap 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.850 BY 7.220 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.580 5.375 4.440 5.675 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.410 1.545 6.270 1.845 ;
    END
  END DB
  PIN GA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.055 4.295 1.345 4.695 ;
    END
  END GA
  PIN GB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.505 2.525 6.795 2.925 ;
    END
  END GB
  PIN TAIL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.800 5.875 5.050 6.175 ;
    END
  END TAIL
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.165 0.165 7.685 0.495 ;
    END
  END VSUB
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 7.685 0.495 ;
      RECT 0.165 0.495 0.495 6.725 ;
      RECT 7.355 0.495 7.685 6.725 ;
      RECT 5.680 2.045 5.850 2.385 ;
      RECT 2.530 2.555 6.815 2.895 ;
      RECT 1.695 3.100 1.865 4.120 ;
      RECT 2.305 3.100 2.475 4.120 ;
      RECT 2.915 3.100 3.085 4.120 ;
      RECT 3.525 3.100 3.695 4.120 ;
      RECT 4.155 3.100 4.325 4.120 ;
      RECT 4.765 3.100 4.935 4.120 ;
      RECT 5.375 3.100 5.545 4.120 ;
      RECT 5.985 3.100 6.155 4.120 ;
      RECT 1.035 4.325 5.320 4.665 ;
      RECT 2.000 4.835 2.170 5.175 ;
      RECT 0.165 6.725 7.685 7.055 ;
    LAYER met1 ;
      RECT 0.165 0.495 0.495 6.725 ;
      RECT 7.355 0.495 7.685 6.725 ;
      RECT 2.865 1.035 3.135 6.185 ;
      RECT 4.715 1.035 4.985 6.185 ;
      RECT 3.475 1.535 3.745 4.115 ;
      RECT 5.325 1.535 5.595 2.070 ;
      RECT 5.935 1.535 6.205 2.070 ;
      RECT 5.325 2.070 6.205 2.360 ;
      RECT 5.325 2.360 5.595 4.115 ;
      RECT 5.935 2.360 6.205 4.115 ;
      RECT 1.645 3.105 1.915 4.860 ;
      RECT 2.255 3.105 2.525 4.860 ;
      RECT 4.105 3.105 4.375 5.685 ;
      RECT 1.645 4.860 2.525 5.150 ;
      RECT 1.645 5.150 1.915 5.685 ;
      RECT 2.255 5.150 2.525 5.685 ;
      RECT 0.165 6.725 7.685 7.055 ;
    LAYER met2 ;
      RECT 2.800 1.045 5.050 1.345 ;
  END
END pair_skewed_ptap

END LIBRARY
