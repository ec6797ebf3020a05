# native_beside_lvt, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO native_beside_lvt
  CLASS BLOCK ;
  FOREIGN native_beside_lvt 0 0 ;
  ORIGIN 0 0 ;
  SIZE 7.490 BY 7.365 ;
  PIN NS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.740 1.720 2.060 5.970 ;
    END
  END NS
  PIN ND
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.010 1.720 3.330 5.970 ;
    END
  END ND
  PIN LG
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.615 1.815 4.945 1.985 ;
    END
  END LG
  PIN LS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.230 3.685 6.200 3.945 ;
    END
  END LS
  PIN LD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.100 1.135 5.330 1.395 ;
    END
  END LD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 7.365 0.535 ;
        RECT 0.125 6.830 7.365 7.240 ;
        RECT 0.125 0.535 0.535 6.830 ;
        RECT 6.955 0.535 7.365 6.830 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 7.365 7.240 ;
    LAYER met1 ;
      RECT 0.535 0.535 6.955 6.830 ;
  END
END native_beside_lvt

END LIBRARY
