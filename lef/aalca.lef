# ---------------------------------------------------------------------------
# aalca.lef: abstract of the product cell aalca
# ---------------------------------------------------------------------------
# Written by layout/lef.py from the drawn cell (make lef); not edited by hand.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO aalca
  CLASS BLOCK ;
  FOREIGN aalca ;
  ORIGIN 57.325 148.700 ;
  SIZE 114.745 BY 166.405 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT -57.325 -35.000 57.420 -33.000 ;
        RECT -57.325 -105.000 57.420 -103.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT -57.325 -39.000 57.420 -37.000 ;
        RECT -57.325 -109.000 57.420 -107.000 ;
    END
  END VSS
  PIN VIN
    DIRECTION INPUT ;
    PORT
      LAYER Metal5 ;
        RECT -1.000 16.705 1.000 17.705 ;
    END
  END VIN
  PIN VREF
    DIRECTION INPUT ;
    PORT
      LAYER Metal5 ;
        RECT -18.750 -78.820 -18.250 -71.570 ;
        RECT -57.325 -78.820 -18.750 -78.220 ;
    END
  END VREF
  PIN VOUT
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal5 ;
        RECT -57.325 -64.820 -49.420 -64.220 ;
    END
  END VOUT
  PIN RST
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT -57.325 -23.200 -15.500 -22.800 ;
    END
  END RST
  PIN MODE
    DIRECTION INPUT ;
    PORT
      LAYER Metal3 ;
        RECT -14.300 -148.700 -13.700 -147.700 ;
    END
  END MODE
  OBS
    LAYER Metal1 ;
      RECT -57.325 -148.700 57.420 17.705 ;
    LAYER Metal2 ;
      RECT -57.325 -22.590 57.420 17.705 ;
      RECT -15.290 -148.700 57.420 -22.590 ;
      RECT -57.325 -148.700 -15.290 -23.410 ;
    LAYER Metal3 ;
      RECT -57.325 -147.490 -13.490 17.705 ;
      RECT -13.490 -148.700 57.420 17.705 ;
      RECT -57.325 -148.700 -14.510 -147.490 ;
    LAYER Metal4 ;
      RECT -57.325 -148.700 57.420 17.705 ;
    LAYER Metal5 ;
      RECT -57.325 16.495 -1.210 17.705 ;
      RECT 1.210 -65.030 57.420 17.705 ;
      RECT -57.325 -64.010 -49.210 16.495 ;
      RECT -49.210 -65.030 1.210 16.495 ;
      RECT -57.325 -71.360 57.420 -65.030 ;
      RECT -57.325 -78.010 -18.960 -71.360 ;
      RECT -18.040 -148.700 57.420 -71.360 ;
      RECT -57.325 -148.700 -18.040 -79.030 ;
    LAYER TopMetal1 ;
      RECT -57.325 -31.360 57.420 17.705 ;
      RECT -57.325 -101.360 57.420 -40.640 ;
      RECT -57.325 -148.700 57.420 -110.640 ;
  END
END aalca

END LIBRARY
