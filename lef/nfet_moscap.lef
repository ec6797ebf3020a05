# nfet_moscap, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nfet_moscap
  CLASS BLOCK ;
  FOREIGN nfet_moscap 0 0 ;
  ORIGIN 0 0 ;
  SIZE 13.710 BY 14.120 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.240 1.335 1.560 1.625 ;
    END
  END G
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 13.585 0.535 ;
        RECT 0.125 13.585 13.585 13.995 ;
        RECT 0.125 0.535 0.535 13.585 ;
        RECT 13.175 0.535 13.585 13.585 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 13.585 13.995 ;
    LAYER met1 ;
      RECT 0.535 0.535 13.175 13.585 ;
    LAYER met2 ;
      RECT 1.720 12.585 12.410 12.985 ;
  END
END nfet_moscap

END LIBRARY
