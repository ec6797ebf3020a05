# native_short, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO native_short
  CLASS BLOCK ;
  FOREIGN native_short 0 0 ;
  ORIGIN 0 0 ;
  SIZE 4.335 BY 3.585 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.260 1.275 1.580 1.565 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.740 1.810 2.060 2.100 ;
    END
  END S
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.610 1.810 2.930 2.100 ;
    END
  END D
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 4.210 0.535 ;
        RECT 0.125 3.050 4.210 3.460 ;
        RECT 0.125 0.535 0.535 3.050 ;
        RECT 3.800 0.535 4.210 3.050 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 4.210 3.460 ;
    LAYER met1 ;
      RECT 0.535 0.535 3.800 3.050 ;
  END
END native_short

END LIBRARY
