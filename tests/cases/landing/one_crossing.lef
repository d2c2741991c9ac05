# Hand-written case of the landing test: pin A covers one track crossing, (0.48, 0.42).
VERSION 5.7 ;

MACRO landing_one
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 1.26 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.315 0.585 0.525 ;
    END
  END A
END landing_one

END LIBRARY
