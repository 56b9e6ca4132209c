MACRO x_1
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.100 1.550 0.360 2.530 ;
    END
  END A
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 4.080 4.140 4.320 ;
      LAYER met1 ;
        RECT 0.000 3.840 4.140 4.320 ;
    END
  END VPWR
  OBS
      LAYER met1 ;
        RECT 1.000 1.000 2.000 1.140 ;
  END
END x_1
