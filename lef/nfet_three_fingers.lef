# nfet_three_fingers, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nfet_three_fingers
  CLASS BLOCK ;
  FOREIGN nfet_three_fingers 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.670 BY 5.580 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.620 1.815 1.950 1.985 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.165 4.185 6.135 4.445 ;
    END
  END S
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.535 1.135 8.505 1.395 ;
    END
  END D
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 9.545 0.535 ;
        RECT 0.125 5.045 9.545 5.455 ;
        RECT 0.125 0.535 0.535 5.045 ;
        RECT 9.135 0.535 9.545 5.045 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 9.545 5.455 ;
    LAYER met1 ;
      RECT 0.535 0.535 9.135 5.045 ;
  END
END nfet_three_fingers

END LIBRARY
