# mirror_array, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_array
  CLASS BLOCK ;
  FOREIGN mirror_array 0 0 ;
  ORIGIN 0 0 ;
  SIZE 29.480 BY 65.050 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 29.355 0.535 ;
        RECT 0.125 64.515 29.355 64.925 ;
        RECT 0.125 0.535 0.535 64.515 ;
        RECT 28.945 0.535 29.355 64.515 ;
    END
  END VSS
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 30.275 29.480 30.535 ;
    END
  END IREF
  PIN OUT1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 30.775 29.480 31.035 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 31.275 29.480 31.535 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 31.775 29.480 32.035 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 32.275 29.480 32.535 ;
    END
  END OUT4
  PIN OUT5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 32.775 29.480 33.035 ;
    END
  END OUT5
  PIN OUT6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 33.275 29.480 33.535 ;
    END
  END OUT6
  PIN OUT7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 33.775 29.480 34.035 ;
    END
  END OUT7
  PIN OUT8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 34.275 29.480 34.535 ;
    END
  END OUT8
  PIN NCAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 32.395 0.500 32.655 ;
    END
  END NCAS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 29.355 64.925 ;
    LAYER met1 ;
      RECT 0.535 0.535 28.945 64.515 ;
    LAYER met2 ;
      RECT 0.700 22.355 28.780 42.695 ;
  END
END mirror_array

END LIBRARY
