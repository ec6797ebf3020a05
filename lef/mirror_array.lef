# mirror_array, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_array
  CLASS BLOCK ;
  FOREIGN mirror_array 0 0 ;
  ORIGIN 0 0 ;
  SIZE 29.480 BY 64.450 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 29.355 0.535 ;
        RECT 0.125 63.915 29.355 64.325 ;
        RECT 0.125 0.535 0.535 63.915 ;
        RECT 28.945 0.535 29.355 63.915 ;
    END
  END VSS
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 29.975 29.480 30.235 ;
    END
  END IREF
  PIN OUT1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 30.475 29.480 30.735 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 30.975 29.480 31.235 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 31.475 29.480 31.735 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 31.975 29.480 32.235 ;
    END
  END OUT4
  PIN OUT5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 32.475 29.480 32.735 ;
    END
  END OUT5
  PIN OUT6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 32.975 29.480 33.235 ;
    END
  END OUT6
  PIN OUT7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 33.475 29.480 33.735 ;
    END
  END OUT7
  PIN OUT8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 33.975 29.480 34.235 ;
    END
  END OUT8
  PIN NCAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 32.095 0.500 32.355 ;
    END
  END NCAS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 29.355 64.325 ;
    LAYER met1 ;
      RECT 0.535 0.535 28.945 63.915 ;
    LAYER met2 ;
      RECT 0.700 22.205 28.780 42.245 ;
  END
END mirror_array

END LIBRARY
