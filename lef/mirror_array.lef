# mirror_array, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_array
  CLASS BLOCK ;
  FOREIGN mirror_array 0 0 ;
  ORIGIN 0 0 ;
  SIZE 29.480 BY 64.630 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 29.355 0.535 ;
        RECT 0.125 64.095 29.355 64.505 ;
        RECT 0.125 0.535 0.535 64.095 ;
        RECT 28.945 0.535 29.355 64.095 ;
    END
  END VSS
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 30.065 29.480 30.325 ;
    END
  END IREF
  PIN OUT1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 30.565 29.480 30.825 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 31.065 29.480 31.325 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 31.565 29.480 31.825 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 32.065 29.480 32.325 ;
    END
  END OUT4
  PIN OUT5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 32.565 29.480 32.825 ;
    END
  END OUT5
  PIN OUT6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 33.065 29.480 33.325 ;
    END
  END OUT6
  PIN OUT7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 33.565 29.480 33.825 ;
    END
  END OUT7
  PIN OUT8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 34.065 29.480 34.325 ;
    END
  END OUT8
  PIN NCAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 32.185 0.500 32.445 ;
    END
  END NCAS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 29.355 64.505 ;
    LAYER met1 ;
      RECT 0.535 0.535 28.945 64.095 ;
    LAYER met2 ;
      RECT 0.700 22.250 28.780 42.380 ;
  END
END mirror_array

END LIBRARY
