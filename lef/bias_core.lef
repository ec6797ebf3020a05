# bias_core, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bias_core
  CLASS BLOCK ;
  FOREIGN bias_core 0 0 ;
  ORIGIN 0 0 ;
  SIZE 87.190 BY 172.925 ;
  PIN IREF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 58.965 172.425 59.365 172.925 ;
    END
  END IREF
  PIN NCAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 59.765 172.425 60.165 172.925 ;
    END
  END NCAS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 74.165 172.425 74.565 172.925 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 74.965 172.425 75.365 172.925 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 87.065 172.800 ;
    LAYER met1 ;
      RECT 0.125 0.125 87.065 172.800 ;
    LAYER met2 ;
      RECT 3.625 1.555 83.365 172.780 ;
    LAYER met3 ;
      RECT 0.535 0.535 86.655 172.390 ;
    LAYER met4 ;
      RECT 6.000 2.480 60.230 46.790 ;
  END
END bias_core

END LIBRARY
