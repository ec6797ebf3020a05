# mim_on_nfet, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mim_on_nfet
  CLASS BLOCK ;
  FOREIGN mim_on_nfet 0 0 ;
  ORIGIN 0 0 ;
  SIZE 16.510 BY 18.320 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.640 2.735 2.960 3.025 ;
    END
  END G
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 16.385 0.535 ;
        RECT 0.125 17.785 16.385 18.195 ;
        RECT 0.125 0.535 0.535 17.785 ;
        RECT 15.975 0.535 16.385 17.785 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 16.385 18.195 ;
    LAYER met1 ;
      RECT 0.535 0.535 15.975 17.785 ;
    LAYER met2 ;
      RECT 1.740 2.695 16.365 15.785 ;
    LAYER met3 ;
      RECT 1.725 2.680 16.380 15.785 ;
    LAYER met4 ;
      RECT 1.760 3.440 13.230 12.970 ;
  END
END mim_on_nfet

END LIBRARY
