# Hand-written case of the landing test: pin A covers two track crossings and pin B one.
VERSION 5.7 ;

MACRO landing_two
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 2.52 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.735 1.065 0.945 ;
    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.575 1.545 1.785 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.3 1.92 2.74 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
END landing_two

END LIBRARY
