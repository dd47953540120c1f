VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
# the same pin with metal4 obstructed above it too: no router reaches it (metal1..metal4) (tests/lef.test)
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
        RECT 3.500 3.500 4.500 3.850 ;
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
      LAYER met2 ;
        RECT 0.000 0.000 8.000 6.500 ;
      LAYER met3 ;
        RECT 0.000 0.000 8.000 3.000 ;
        RECT 0.000 4.400 8.000 6.500 ;
        RECT 0.000 3.000 3.000 4.400 ;
        RECT 5.000 3.000 8.000 4.400 ;
      LAYER met4 ;
        RECT 0.000 0.000 8.000 6.500 ;
  END
END lefcase
END LIBRARY
