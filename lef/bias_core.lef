# bias_core, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bias_core
  CLASS BLOCK ;
  FOREIGN bias_core 0 0 ;
  ORIGIN 0 0 ;
  SIZE 89.700 BY 168.035 ;
  PIN IREF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 61.475 167.535 61.875 168.035 ;
    END
  END IREF
  PIN NCAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 62.275 167.535 62.675 168.035 ;
    END
  END NCAS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 76.675 167.535 77.075 168.035 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 77.475 167.535 77.875 168.035 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 89.575 167.910 ;
    LAYER met1 ;
      RECT 0.125 0.125 89.575 167.910 ;
    LAYER met2 ;
      RECT 3.625 1.555 85.875 167.890 ;
    LAYER met3 ;
      RECT 0.535 0.535 89.165 167.500 ;
    LAYER met4 ;
      RECT 6.000 2.480 61.940 35.010 ;
  END
END bias_core

END LIBRARY
