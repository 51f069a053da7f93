VERSION 5.7 ;
MACRO nildar_3v3
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 300.000 BY 60.000 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 150.000 54.000 300.000 60.000 ;
    END
  END VDD
  PIN TRIM0
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 0.000 20.000 0.500 20.600 ;
    END
  END TRIM0
END nildar_3v3
END LIBRARY
