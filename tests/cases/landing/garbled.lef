# Hand-written case of the landing test: the RECT of pin A has three numbers.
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
        RECT 0.375 0.315 0.585 ;
    END
  END A
END landing_one

END LIBRARY
