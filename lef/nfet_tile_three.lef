# nfet_tile_three, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nfet_tile_three
  CLASS BLOCK ;
  FOREIGN nfet_tile_three 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.450 BY 6.220 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.240 1.335 1.560 1.625 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.720 1.900 2.040 3.210 ;
    END
  END S
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.090 1.900 4.410 3.210 ;
    END
  END D
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 10.325 0.535 ;
        RECT 0.125 5.685 10.325 6.095 ;
        RECT 0.125 0.535 0.535 5.685 ;
        RECT 9.915 0.535 10.325 5.685 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 10.325 6.095 ;
    LAYER met1 ;
      RECT 0.535 0.535 9.915 5.685 ;
    LAYER met2 ;
      RECT 1.720 4.085 9.150 5.085 ;
  END
END nfet_tile_three

END LIBRARY
