# trim_narrow, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO trim_narrow
  CLASS BLOCK ;
  FOREIGN trim_narrow 0 0 ;
  ORIGIN 0 0 ;
  SIZE 23.100 BY 5.700 ;
  PIN BOTTOM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.245 1.325 1.565 1.615 ;
    END
  END BOTTOM
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 21.535 4.085 21.855 4.375 ;
    END
  END TOP
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 22.975 0.535 ;
        RECT 0.125 5.165 22.975 5.575 ;
        RECT 0.125 0.535 0.535 5.165 ;
        RECT 22.565 0.535 22.975 5.165 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 22.975 5.575 ;
    LAYER met1 ;
      RECT 0.535 0.535 22.565 5.165 ;
  END
END trim_narrow

END LIBRARY
