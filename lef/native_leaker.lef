# native_leaker, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO native_leaker
  CLASS BLOCK ;
  FOREIGN native_leaker 0 0 ;
  ORIGIN 0 0 ;
  SIZE 4.735 BY 7.365 ;
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.740 1.720 2.060 5.970 ;
    END
  END S
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.010 1.720 3.330 5.970 ;
    END
  END D
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 4.610 0.535 ;
        RECT 0.125 6.830 4.610 7.240 ;
        RECT 0.125 0.535 0.535 6.830 ;
        RECT 4.200 0.535 4.610 6.830 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 4.610 7.240 ;
    LAYER met1 ;
      RECT 0.535 0.535 4.200 6.830 ;
  END
END native_leaker

END LIBRARY
