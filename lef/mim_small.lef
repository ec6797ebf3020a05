# mim_small, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mim_small
  CLASS BLOCK ;
  FOREIGN mim_small 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.860 BY 6.280 ;
  PIN bottom
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 2.640 0.140 3.640 ;
    END
  END bottom
  PIN top
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 2.605 2.640 3.605 3.640 ;
    END
  END top
  OBS
    LAYER met3 ;
      RECT 0.340 0.000 5.860 6.280 ;
    LAYER met4 ;
      RECT 0.375 0.175 5.835 6.105 ;
  END
END mim_small

END LIBRARY
