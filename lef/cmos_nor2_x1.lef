VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmos_nor2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cmos_nor2_x1 0 0 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 1.600 0.625 1.760 ;
        RECT 0.335 1.575 0.625 1.600 ;
        RECT 0.335 1.760 0.625 1.785 ;
        RECT 0.335 1.995 0.625 2.205 ;
        RECT 0.370 1.785 0.530 1.995 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.155 1.585 1.365 ;
        RECT 1.295 1.575 1.585 1.600 ;
        RECT 1.295 1.600 1.600 1.760 ;
        RECT 1.295 1.760 1.585 1.785 ;
        RECT 1.390 1.365 1.550 1.575 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.155 1.105 1.365 ;
        RECT 0.815 1.575 1.105 1.785 ;
        RECT 0.880 0.710 1.040 1.155 ;
        RECT 0.880 1.365 1.040 1.575 ;
        RECT 0.880 1.785 1.040 2.020 ;
        RECT 0.880 2.020 1.550 2.180 ;
        RECT 1.390 2.180 1.550 3.070 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
        RECT 0.370 2.390 0.530 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
        RECT 0.370 0.220 0.530 0.970 ;
        RECT 1.390 0.220 1.550 0.970 ;
    END
  END VSS
END cmos_nor2_x1

END LIBRARY
