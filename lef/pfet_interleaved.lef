# pfet_interleaved, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pfet_interleaved
  CLASS BLOCK ;
  FOREIGN pfet_interleaved 0 0 ;
  ORIGIN 0 0 ;
  SIZE 11.250 BY 5.630 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.780 1.390 5.100 1.680 ;
    END
  END G
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.095 1.875 4.415 2.845 ;
    END
  END A
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.835 1.875 7.155 2.845 ;
    END
  END C
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 11.070 0.590 ;
        RECT 0.180 5.040 11.070 5.450 ;
        RECT 0.180 0.590 0.590 5.040 ;
        RECT 10.660 0.590 11.070 5.040 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 11.070 5.450 ;
    LAYER met1 ;
      RECT 0.535 0.535 10.715 5.095 ;
    LAYER met2 ;
      RECT 1.355 4.040 9.895 4.440 ;
  END
END pfet_interleaved

END LIBRARY
