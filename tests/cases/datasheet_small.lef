VERSION 5.8 ;
MACRO blk
  CLASS BLOCK ;
  SIZE 40.000 BY 30.000 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 10.000 4.000 14.000 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 20.000 22.000 36.000 30.000 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 1.000 1.000 2.000 2.000 ;
  END
END blk
END LIBRARY
