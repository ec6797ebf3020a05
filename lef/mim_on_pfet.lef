# mim_on_pfet, written by aqueduct build from the sized block; not edited by hand
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mim_on_pfet
  CLASS BLOCK ;
  FOREIGN mim_on_pfet 0 0 ;
  ORIGIN 0 0 ;
  SIZE 16.620 BY 18.430 ;
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.695 2.790 3.015 3.080 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.180 16.440 0.590 ;
        RECT 0.180 17.840 16.440 18.250 ;
        RECT 0.180 0.590 0.590 17.840 ;
        RECT 16.030 0.590 16.440 17.840 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT 0.180 0.180 16.440 18.250 ;
    LAYER met1 ;
      RECT 0.535 0.535 16.085 17.895 ;
    LAYER met2 ;
      RECT 1.795 2.750 16.420 15.840 ;
    LAYER met3 ;
      RECT 1.780 2.735 16.435 15.840 ;
    LAYER met4 ;
      RECT 1.815 3.495 13.285 13.025 ;
  END
END mim_on_pfet

END LIBRARY
