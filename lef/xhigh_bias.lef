# xhigh_bias, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO xhigh_bias
  CLASS BLOCK ;
  FOREIGN xhigh_bias 0 0 ;
  ORIGIN 0 0 ;
  SIZE 23.350 BY 5.400 ;
  PIN b1x
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.335 1.135 2.655 4.265 ;
    END
  END b1x
  PIN b1t
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 20.465 1.135 20.785 4.265 ;
    END
  END b1t
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 23.225 0.535 ;
        RECT 0.125 4.865 23.225 5.275 ;
        RECT 0.125 0.535 0.535 4.865 ;
        RECT 22.815 0.535 23.225 4.865 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 23.225 5.275 ;
    LAYER met1 ;
      RECT 0.535 0.535 22.815 4.865 ;
  END
END xhigh_bias

END LIBRARY
