# bias_core, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bias_core
  CLASS BLOCK ;
  FOREIGN bias_core 0 0 ;
  ORIGIN 0 0 ;
  SIZE 87.190 BY 164.455 ;
  PIN IREF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 58.965 163.955 59.365 164.455 ;
    END
  END IREF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 59.765 163.955 60.165 164.455 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 60.565 163.955 60.965 164.455 ;
    END
  END VSS
  PIN NCAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 61.365 163.955 61.765 164.455 ;
    END
  END NCAS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 87.065 164.330 ;
    LAYER met1 ;
      RECT 0.125 0.125 87.065 164.330 ;
    LAYER met2 ;
      RECT 3.625 1.555 83.365 164.310 ;
    LAYER met3 ;
      RECT 0.535 0.535 86.655 163.920 ;
    LAYER met4 ;
      RECT 6.000 2.480 61.830 46.790 ;
  END
END bias_core

END LIBRARY
