VERSION 5.7 ;
MACRO other
  CLASS BLOCK ;
  SIZE 1.000 BY 1.000 ;
  PIN A
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END A
END other
MACRO block
  CLASS BLOCK ;
  FOREIGN block ;
  ORIGIN 0.000 0.000 ;
  SIZE 200.000 BY 40.000 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 100.000 34.000 180.000 40.000 ;
    END
  END VDD
  PIN VSS
    PORT
      LAYER met4 ;
        RECT 20.000 0.000 180.000 6.000 ;
      LAYER met3 ;
        RECT 90.000 0.000 100.000 6.000 ;
    END
  END VSS
  PIN TRIM0
    PORT
      LAYER met2 ;
        RECT 0.000 20.000 0.500 20.600 ;
    END
  END TRIM0
  OBS
      LAYER met3 ;
        RECT 