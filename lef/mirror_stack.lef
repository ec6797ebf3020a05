# mirror_stack, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_stack
  CLASS BLOCK ;
  FOREIGN mirror_stack 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.910 BY 7.790 ;
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.215 1.225 2.225 1.395 ;
    END
  END S
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.215 6.395 2.225 6.565 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 3.370 2.775 3.620 ;
    END
  END G
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 5.920 2.775 6.170 ;
    END
  END C
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 3.785 0.535 ;
        RECT 0.125 7.255 3.785 7.665 ;
        RECT 0.125 0.535 0.535 7.255 ;
        RECT 3.375 0.535 3.785 7.255 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 3.785 7.665 ;
    LAYER met1 ;
      RECT 0.535 0.535 3.375 7.255 ;
  END
END mirror_stack

END LIBRARY
