# bias_core, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bias_core
  CLASS BLOCK ;
  FOREIGN bias_core 0 0 ;
  ORIGIN 0 0 ;
  SIZE 79.560 BY 161.720 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 5.875 0.000 6.275 0.500 ;
    END
  END VSS
  PIN IREF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.675 0.000 7.075 0.500 ;
    END
  END IREF
  PIN NCAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.275 0.000 8.675 0.500 ;
    END
  END NCAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 73.285 0.000 73.685 0.500 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 79.435 161.595 ;
    LAYER met1 ;
      RECT 0.125 0.125 79.435 161.595 ;
    LAYER met2 ;
      RECT 3.275 1.205 76.085 151.885 ;
    LAYER met3 ;
      RECT 0.535 0.535 79.025 161.185 ;
    LAYER met4 ;
      RECT 6.610 2.840 67.930 37.670 ;
  END
END bias_core

END LIBRARY
