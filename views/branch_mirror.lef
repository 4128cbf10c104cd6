# branch_mirror, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO branch_mirror
  CLASS BLOCK ;
  FOREIGN branch_mirror 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 174.760 BY 12.565 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.880 10.255 163.880 10.555 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.600 10.755 153.160 11.055 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 32.320 11.255 142.440 11.555 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 43.040 11.755 131.720 12.055 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 53.760 12.255 121.000 12.555 ;
    END
  END OUT4
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.000 174.580 0.400 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 2.955 0.745 3.125 1.085 ;
      RECT 171.635 0.745 171.805 1.085 ;
      RECT 0.275 1.390 0.445 9.210 ;
      RECT 5.635 1.390 5.805 9.210 ;
      RECT 10.995 1.390 11.165 9.210 ;
      RECT 16.355 1.390 16.525 9.210 ;
      RECT 21.715 1.390 21.885 9.210 ;
      RECT 27.075 1.390 27.245 9.210 ;
      RECT 32.435 1.390 32.605 9.210 ;
      RECT 37.795 1.390 37.965 9.210 ;
      RECT 43.155 1.390 43.325 9.210 ;
      RECT 48.515 1.390 48.685 9.210 ;
      RECT 53.875 1.390 54.045 9.210 ;
      RECT 59.235 1.390 59.405 9.210 ;
      RECT 64.595 1.390 64.765 9.210 ;
      RECT 65.225 1.390 65.395 9.210 ;
      RECT 70.585 1.390 70.755 9.210 ;
      RECT 75.945 1.390 76.115 9.210 ;
      RECT 76.575 1.390 76.745 9.210 ;
      RECT 81.935 1.390 82.105 9.210 ;
      RECT 87.295 1.390 87.465 9.210 ;
      RECT 92.655 1.390 92.825 9.210 ;
      RECT 98.015 1.390 98.185 9.210 ;
      RECT 98.645 1.390 98.815 9.210 ;
      RECT 104.005 1.390 104.175 9.210 ;
      RECT 109.365 1.390 109.535 9.210 ;
      RECT 109.995 1.390 110.165 9.210 ;
      RECT 115.355 1.390 115.525 9.210 ;
      RECT 120.715 1.390 120.885 9.210 ;
      RECT 126.075 1.390 126.245 9.210 ;
      RECT 131.435 1.390 131.605 9.210 ;
      RECT 136.795 1.390 136.965 9.210 ;
      RECT 142.155 1.390 142.325 9.210 ;
      RECT 147.515 1.390 147.685 9.210 ;
      RECT 152.875 1.390 153.045 9.210 ;
      RECT 158.235 1.390 158.405 9.210 ;
      RECT 163.595 1.390 163.765 9.210 ;
      RECT 168.955 1.390 169.125 9.210 ;
      RECT 174.315 1.390 174.485 9.210 ;
      RECT 5.540 9.515 169.220 9.855 ;
    LAYER met1 ;
      RECT 0.225 0.400 5.855 1.060 ;
      RECT 16.305 0.400 16.575 9.225 ;
      RECT 27.025 0.400 27.295 9.225 ;
      RECT 37.745 0.400 38.015 9.225 ;
      RECT 48.465 0.400 48.735 9.225 ;
      RECT 59.185 0.400 59.455 9.225 ;
      RECT 70.535 0.400 70.805 9.225 ;
      RECT 81.885 0.400 82.155 9.225 ;
      RECT 92.605 0.400 92.875 9.225 ;
      RECT 103.955 0.400 104.225 9.225 ;
      RECT 115.305 0.400 115.575 9.225 ;
      RECT 126.025 0.400 126.295 9.225 ;
      RECT 136.745 0.400 137.015 9.225 ;
      RECT 147.465 0.400 147.735 9.225 ;
      RECT 158.185 0.400 158.455 9.225 ;
      RECT 168.905 0.400 174.535 1.060 ;
      RECT 0.225 1.060 0.495 9.225 ;
      RECT 5.585 1.060 5.855 9.225 ;
      RECT 168.905 1.060 169.175 9.225 ;
      RECT 174.265 1.060 174.535 9.225 ;
      RECT 10.945 1.375 11.215 10.565 ;
      RECT 21.665 1.375 21.935 11.065 ;
      RECT 32.385 1.375 32.655 11.565 ;
      RECT 43.105 1.375 43.375 12.065 ;
      RECT 53.825 1.375 54.095 12.565 ;
      RECT 64.545 1.375 64.815 10.565 ;
      RECT 65.175 1.375 65.445 11.065 ;
      RECT 75.895 1.375 76.165 11.565 ;
      RECT 76.525 1.375 76.795 12.065 ;
      RECT 87.245 1.375 87.515 12.565 ;
      RECT 97.965 1.375 98.235 12.065 ;
      RECT 98.595 1.375 98.865 11.565 ;
      RECT 109.315 1.375 109.585 11.065 ;
      RECT 109.945 1.375 110.215 10.565 ;
      RECT 120.665 1.375 120.935 12.565 ;
      RECT 131.385 1.375 131.655 12.065 ;
      RECT 142.105 1.375 142.375 11.565 ;
      RECT 152.825 1.375 153.095 11.065 ;
      RECT 163.545 1.375 163.815 10.565 ;
  END
END branch_mirror

END LIBRARY
