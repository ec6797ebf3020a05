# trim_wide, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO trim_wide
  CLASS BLOCK ;
  FOREIGN trim_wide 0 0 ;
  ORIGIN 0 0 ;
  SIZE 33.100 BY 6.060 ;
  PIN BOTTOM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.245 1.615 1.565 1.905 ;
    END
  END BOTTOM
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 31.535 4.155 31.855 4.445 ;
    END
  END TOP
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 32.975 0.535 ;
        RECT 0.125 5.525 32.975 5.935 ;
        RECT 0.125 0.535 0.535 5.525 ;
        RECT 32.565 0.535 32.975 5.525 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 32.975 5.935 ;
    LAYER met1 ;
      RECT 0.535 0.535 32.565 5.525 ;
  END
END trim_wide

END LIBRARY
