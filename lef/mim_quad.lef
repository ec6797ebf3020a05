# mim_quad, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mim_quad
  CLASS BLOCK ;
  FOREIGN mim_quad 0 0 ;
  ORIGIN 0 0 ;
  SIZE 22.700 BY 21.120 ;
  PIN bottom
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 10.060 0.140 11.060 ;
    END
  END bottom
  PIN top
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 11.025 10.060 12.025 11.060 ;
    END
  END top
  OBS
    LAYER met3 ;
      RECT 0.340 0.000 22.700 21.120 ;
    LAYER met4 ;
      RECT 0.375 0.195 22.675 20.925 ;
  END
END mim_quad

END LIBRARY
