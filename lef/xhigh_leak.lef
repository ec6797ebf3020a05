# xhigh_leak, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xhigh_leak
  CLASS BLOCK ;
  FOREIGN xhigh_leak 0 0 ;
  ORIGIN 0 0 ;
  SIZE 40.990 BY 6.060 ;
  PIN ls
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.105 1.135 2.425 4.925 ;
    END
  END ls
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 40.865 0.535 ;
        RECT 0.125 5.525 40.865 5.935 ;
        RECT 0.125 0.535 0.535 5.525 ;
        RECT 40.455 0.535 40.865 5.525 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 40.865 5.935 ;
    LAYER met1 ;
      RECT 0.535 0.535 40.455 5.525 ;
  END
END xhigh_leak

END LIBRARY
