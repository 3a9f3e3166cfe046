VERSION 5.7 ;
MACRO block
  CLASS BLOCK ;
  SIZE 10.000 BY 10.000 ;
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.000 0.000 5.000 1.000 ;
    END
  END inp
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met5 ;
        RECT 0.000 9.000 10.000 10.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met5 ;
        RECT 0.000 0.000 10.000 1.000 ;
    END
  END vss
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 10.000 10.000 ;
      LAYER met2 ;
        RECT 0.000 0.000 10.000 10.000 ;
      LAYER met3 ;
        RECT 0.000 1.500 10.000 10.000 ;
        RECT 0.000 0.000 3.500 1.500 ;
        RECT 5.500 0.000 10.000 1.500 ;
      LAYER met4 ;
        RECT 0.000 0.000 10.000 10.000 ;
      LAYER met5 ;
        RECT 0.000 1.500 10.000 8.500 ;
  END
END block
END LIBRARY
