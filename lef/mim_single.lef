# mim_single, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mim_single
  CLASS BLOCK ;
  FOREIGN mim_single 0 0 ;
  ORIGIN 0 0 ;
  SIZE 11.860 BY 10.280 ;
  PIN bottom
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 4.640 0.140 5.640 ;
    END
  END bottom
  PIN top
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 5.605 4.640 6.605 5.640 ;
    END
  END top
  OBS
    LAYER met3 ;
      RECT 0.340 0.000 11.860 10.280 ;
    LAYER met4 ;
      RECT 0.375 0.175 11.835 10.105 ;
  END
END mim_single

END LIBRARY
