VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
# a metal3 pin 0.295 um wide, one grid step under the minimum: fails the width check (tests/lef.test)
MACRO lefcase
  CLASS BLOCK ;
  FOREIGN lefcase ;
  ORIGIN 0 0 ;
  SIZE 8.000 BY 8.000 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 3.000 1.000 3.295 ;
    END
  END a
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 7.000 8.000 7.600 ;
    END
  END vdd
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 8.000 6.500 ;
  END
END lefcase
END LIBRARY
