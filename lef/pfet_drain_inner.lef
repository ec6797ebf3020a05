# pfet_drain_inner, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pfet_drain_inner
  CLASS BLOCK ;
  FOREIGN pfet_drain_inner 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.190 BY 6.230 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.295 1.390 1.615 1.680 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.775 1.865 2.095 3.855 ;
    END
  END S
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.145 1.865 3.465 3.855 ;
    END
  END D
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 6.010 0.590 ;
        RECT 0.180 5.640 6.010 6.050 ;
        RECT 0.180 0.590 0.590 5.640 ;
        RECT 5.600 0.590 6.010 5.640 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 6.010 6.050 ;
    LAYER met1 ;
      RECT 0.535 0.535 5.655 5.695 ;
    LAYER met2 ;
      RECT 1.775 4.640 4.835 5.040 ;
  END
END pfet_drain_inner

END LIBRARY
