VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO tiny
  CLASS BLOCK ;
  FOREIGN tiny ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 10.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 1.000 9.000 3.000 10.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 5.000 9.000 7.000 10.000 ;
    END
  END vss
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER met2 ;
        RECT 1.000 0.000 1.500 1.000 ;
    END
  END a
  PIN b[0]
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 19.000 2.000 20.000 2.500 ;
    END
  END b[0]
  PIN b[1]
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 19.000 4.000 20.000 4.500 ;
    END
  END b[1]
  PIN y
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 5.000 0.000 5.500 1.000 ;
    END
  END y
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 20.000 10.000 ;
  END
END tiny
END LIBRARY
