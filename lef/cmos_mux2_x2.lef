VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmos_mux2_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cmos_mux2_x2 0 0 ;
  SIZE 5.280 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.775 1.600 1.585 1.760 ;
        RECT 0.815 1.575 1.105 1.600 ;
        RECT 0.815 1.760 1.105 1.785 ;
        RECT 1.295 1.575 1.585 1.600 ;
        RECT 1.295 1.760 1.585 1.785 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.215 1.575 3.505 1.600 ;
        RECT 3.215 1.600 3.995 1.760 ;
        RECT 3.215 1.760 3.505 1.785 ;
        RECT 3.695 1.575 3.985 1.600 ;
        RECT 3.695 1.760 3.985 1.785 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.725 2.020 2.210 2.180 ;
        RECT 0.815 1.995 1.105 2.020 ;
        RECT 0.815 2.180 1.105 2.205 ;
        RECT 2.050 1.600 2.770 1.760 ;
        RECT 2.050 1.760 2.545 1.785 ;
        RECT 2.050 1.785 2.210 2.020 ;
        RECT 2.255 1.575 2.545 1.600 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.175 1.575 4.505 1.785 ;
        RECT 4.175 2.415 4.505 2.625 ;
        RECT 4.175 2.835 4.505 3.045 ;
        RECT 4.345 0.710 4.505 1.575 ;
        RECT 4.345 1.785 4.505 2.415 ;
        RECT 4.345 2.625 4.505 2.835 ;
        RECT 4.345 3.045 4.505 3.070 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.280 4.000 ;
        RECT 0.775 2.810 0.935 3.560 ;
        RECT 1.795 2.810 1.955 3.560 ;
        RECT 3.835 2.810 3.995 3.560 ;
        RECT 4.855 2.810 5.015 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.280 0.220 ;
        RECT 0.775 0.220 0.935 0.970 ;
        RECT 1.285 0.220 1.445 0.970 ;
        RECT 3.325 0.220 3.485 0.970 ;
        RECT 3.835 0.220 3.995 0.970 ;
        RECT 4.855 0.220 5.015 0.970 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.265 0.710 0.425 1.180 ;
      RECT 0.265 1.180 2.260 1.340 ;
      RECT 0.265 1.340 0.425 3.070 ;
      RECT 1.285 2.390 1.445 2.440 ;
      RECT 1.285 2.440 2.465 2.600 ;
      RECT 1.285 2.600 1.445 3.070 ;
      RECT 2.305 0.710 2.465 0.760 ;
      RECT 2.305 0.760 2.720 0.970 ;
      RECT 2.305 2.390 2.465 2.440 ;
      RECT 2.305 2.600 2.465 2.860 ;
      RECT 2.305 2.860 3.485 3.020 ;
      RECT 2.305 3.020 2.465 3.070 ;
      RECT 2.560 0.970 2.720 1.180 ;
      RECT 2.560 1.180 4.045 1.340 ;
      RECT 2.815 2.020 4.045 2.180 ;
      RECT 2.815 2.180 2.975 2.650 ;
      RECT 3.325 2.390 3.485 2.860 ;
      RECT 3.325 3.020 3.485 3.070 ;
  END
END cmos_mux2_x2

END LIBRARY
