# xhigh_core, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xhigh_core
  CLASS BLOCK ;
  FOREIGN xhigh_core 0 0 ;
  ORIGIN 0 0 ;
  SIZE 20.870 BY 7.560 ;
  PIN s2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.335 1.135 2.655 6.425 ;
    END
  END s2
  PIN r1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 17.985 1.135 18.305 6.425 ;
    END
  END r1
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 20.745 0.535 ;
        RECT 0.125 7.025 20.745 7.435 ;
        RECT 0.125 0.535 0.535 7.025 ;
        RECT 20.335 0.535 20.745 7.025 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 20.745 7.435 ;
    LAYER met1 ;
      RECT 0.535 0.535 20.335 7.025 ;
  END
END xhigh_core

END LIBRARY
