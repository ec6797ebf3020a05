# nfet_two_fingers, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nfet_two_fingers
  CLASS BLOCK ;
  FOREIGN nfet_two_fingers 0 0 ;
  ORIGIN 0 0 ;
  SIZE 4.300 BY 5.080 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.550 1.815 1.880 1.985 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.165 3.685 3.135 3.945 ;
    END
  END S
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.035 1.135 2.265 1.395 ;
    END
  END D
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 4.175 0.535 ;
        RECT 0.125 4.545 4.175 4.955 ;
        RECT 0.125 0.535 0.535 4.545 ;
        RECT 3.765 0.535 4.175 4.545 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 4.175 4.955 ;
    LAYER met1 ;
      RECT 0.535 0.535 3.765 4.545 ;
  END
END nfet_two_fingers

END LIBRARY
