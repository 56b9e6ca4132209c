MACRO x_1
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.100 1.550 0.360 2.530 ;
      LAYER met2 ;
        RECT 0.100 1.550 0.360 2.530 ;
    END
  END A
END x_1
