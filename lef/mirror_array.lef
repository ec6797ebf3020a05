# mirror_array, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_array
  CLASS BLOCK ;
  FOREIGN mirror_array 0 0 ;
  ORIGIN 0 0 ;
  SIZE 29.480 BY 69.130 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 29.355 0.535 ;
        RECT 0.125 68.595 29.355 69.005 ;
        RECT 0.125 0.535 0.535 68.595 ;
        RECT 28.945 0.535 29.355 68.595 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 30.565 29.480 30.825 ;
        RECT 28.980 31.565 29.480 31.825 ;
        RECT 28.980 32.565 29.480 32.825 ;
        RECT 28.980 33.565 29.480 33.825 ;
        RECT 28.980 34.565 29.480 34.825 ;
        RECT 28.980 35.565 29.480 35.825 ;
        RECT 28.980 36.565 29.480 36.825 ;
        RECT 28.980 37.565 29.480 37.825 ;
        RECT 28.980 38.565 29.480 38.825 ;
    END
  END VDD
  PIN OUT1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 31.065 29.480 31.325 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 32.065 29.480 32.325 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 33.065 29.480 33.325 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 34.065 29.480 34.325 ;
    END
  END OUT4
  PIN OUT5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 35.065 29.480 35.325 ;
    END
  END OUT5
  PIN OUT6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 36.065 29.480 36.325 ;
    END
  END OUT6
  PIN OUT7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 37.065 29.480 37.325 ;
    END
  END OUT7
  PIN OUT8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.980 38.065 29.480 38.325 ;
    END
  END OUT8
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 30.045 0.500 30.345 ;
    END
  END IREF
  PIN NCAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 34.415 0.500 34.715 ;
    END
  END NCAS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 29.355 69.005 ;
    LAYER met1 ;
      RECT 0.535 0.535 28.945 68.595 ;
    LAYER met2 ;
      RECT 2.425 22.250 28.780 46.880 ;
    LAYER met3 ;
      RECT 0.700 30.030 29.315 38.860 ;
  END
END mirror_array

END LIBRARY
