VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO x_1
  CLASS BLOCK ;
  FOREIGN x_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.630 1.370 0.750 2.530 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.480 1.370 1.740 2.530 ;
    END
  END B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.400 0.350 2.660 3.730 ;
    END
  END Z
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  OBS
      LAYER met2 ;
        RECT 1.200 1.090 1.340 2.810 ;
        RECT 1.880 1.090 2.020 2.810 ;
        RECT 1.200 2.670 2.020 2.810 ;
        RECT 1.200 1.090 2.020 1.230 ;
      LAYER met3 ;
        RECT 1.200 1.090 2.020 2.810 ;
  END
END x_1
END LIBRARY
