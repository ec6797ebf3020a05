# bias_tree, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bias_tree
  CLASS BLOCK ;
  FOREIGN bias_tree 0 0 ;
  ORIGIN 0 0 ;
  SIZE 81.320 BY 232.660 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 1.035 0.000 3.035 0.500 ;
    END
  END VSS
  PIN OUT1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 40.665 0.000 41.265 0.500 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 41.665 0.000 42.265 0.500 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 42.665 0.000 43.265 0.500 ;
    END
  END OUT3
  PIN OUT4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 43.665 0.000 44.265 0.500 ;
    END
  END OUT4
  PIN OUT5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 44.665 0.000 45.265 0.500 ;
    END
  END OUT5
  PIN OUT6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 45.665 0.000 46.265 0.500 ;
    END
  END OUT6
  PIN OUT7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 46.665 0.000 47.265 0.500 ;
    END
  END OUT7
  PIN OUT8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 47.665 0.000 48.265 0.500 ;
    END
  END OUT8
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 73.865 0.000 74.865 0.500 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 81.195 232.535 ;
    LAYER met1 ;
      RECT 0.125 0.125 81.195 232.535 ;
    LAYER met2 ;
      RECT 0.200 0.065 76.965 221.945 ;
    LAYER met3 ;
      RECT 0.535 0.535 80.785 232.125 ;
    LAYER met4 ;
      RECT 7.490 72.900 68.810 107.730 ;
  END
END bias_tree

END LIBRARY
