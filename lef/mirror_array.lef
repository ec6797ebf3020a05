# mirror_array, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_array
  CLASS BLOCK ;
  FOREIGN mirror_array 0 0 ;
  ORIGIN 0 0 ;
  SIZE 29.480 BY 64.610 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 29.355 0.535 ;
        RECT 0.125 64.075 29.355 64.485 ;
        RECT 0.125 0.535 0.535 64.075 ;
        RECT 28.945 0.535 29.355 64.075 ;
    END
  END VSS
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 30.055 29.480 30.315 ;
    END
  END IREF
  PIN OUT1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 30.555 29.480 30.815 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 31.055 29.480 31.315 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 31.555 29.480 31.815 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 32.055 29.480 32.315 ;
    END
  END OUT4
  PIN OUT5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 32.555 29.480 32.815 ;
    END
  END OUT5
  PIN OUT6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 33.055 29.480 33.315 ;
    END
  END OUT6
  PIN OUT7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 33.555 29.480 33.815 ;
    END
  END OUT7
  PIN OUT8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 34.055 29.480 34.315 ;
    END
  END OUT8
  PIN NCAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 32.175 0.500 32.435 ;
    END
  END NCAS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 29.355 64.485 ;
    LAYER met1 ;
      RECT 0.535 0.535 28.945 64.075 ;
    LAYER met2 ;
      RECT 0.700 22.245 28.780 42.365 ;
  END
END mirror_array

END LIBRARY
