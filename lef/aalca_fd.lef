# ---------------------------------------------------------------------------
# aalca_fd.lef: abstract of the product cell aalca_fd
# ---------------------------------------------------------------------------
# Written by layout/lef.py from the drawn cell (make lef); not edited by hand.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO aalca_fd
  CLASS BLOCK ;
  FOREIGN aalca_fd ;
  ORIGIN 158.690 118.500 ;
  SIZE 275.940 BY 137.750 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT -158.690 -35.000 117.250 -33.000 ;
        RECT -158.690 -114.500 117.250 -112.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT -158.690 -39.000 117.250 -37.000 ;
        RECT -158.690 -118.500 117.250 -116.500 ;
    END
  END VSS
  PIN VINP
    DIRECTION INPUT ;
    PORT
      LAYER Metal5 ;
        RECT 57.420 16.705 59.420 19.250 ;
    END
  END VINP
  PIN VINN
    DIRECTION INPUT ;
    PORT
      LAYER Metal5 ;
        RECT -59.420 16.705 -57.420 19.250 ;
    END
  END VINN
  PIN VCM
    DIRECTION INPUT ;
    PORT
      LAYER Metal4 ;
        RECT 99.610 -118.500 100.110 -87.320 ;
    END
  END VCM
  PIN VOUTP
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal5 ;
        RECT 78.920 -32.800 117.250 -32.200 ;
        RECT -45.470 -32.750 78.920 -32.250 ;
        RECT -45.470 -69.920 -44.970 -32.750 ;
    END
  END VOUTP
  PIN VOUTN
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal3 ;
        RECT -158.690 -36.250 45.470 -35.750 ;
    END
  END VOUTN
  PIN RST
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT -117.250 18.750 116.750 19.250 ;
        RECT 116.750 -23.250 117.250 19.250 ;
        RECT -117.250 -23.250 -116.750 18.750 ;
        RECT -116.750 -23.200 -73.920 -22.800 ;
        RECT 73.920 -23.200 116.750 -22.800 ;
    END
  END RST
  PIN MODE
    DIRECTION INPUT ;
    PORT
      LAYER Metal3 ;
        RECT -119.390 -118.500 -118.790 -82.200 ;
    END
  END MODE
  OBS
    LAYER Metal1 ;
      RECT -158.690 -118.500 117.250 19.250 ;
    LAYER Metal2 ;
      RECT -158.690 -23.460 -117.460 19.250 ;
      RECT -116.540 -22.590 116.540 18.540 ;
      RECT -73.710 -23.410 73.710 -22.590 ;
      RECT -116.540 -23.460 116.540 -23.410 ;
      RECT -158.690 -118.500 117.250 -23.460 ;
    LAYER Metal3 ;
      RECT -158.690 -35.540 45.680 19.250 ;
      RECT 45.680 -118.500 117.250 19.250 ;
      RECT -158.690 -81.990 45.680 -36.460 ;
      RECT -158.690 -118.500 -119.600 -81.990 ;
      RECT -118.580 -118.500 45.680 -81.990 ;
    LAYER Metal4 ;
      RECT -158.690 -87.110 100.320 19.250 ;
      RECT 100.320 -118.500 117.250 19.250 ;
      RECT -158.690 -118.500 99.400 -87.110 ;
    LAYER Metal5 ;
      RECT -158.690 16.495 -59.630 19.250 ;
      RECT -57.210 16.495 57.210 19.250 ;
      RECT 59.630 -31.990 117.250 19.250 ;
      RECT -158.690 -31.990 59.630 16.495 ;
      RECT -158.690 -32.040 78.710 -31.990 ;
      RECT -158.690 -70.130 -45.680 -32.040 ;
      RECT -44.760 -70.130 78.710 -32.960 ;
      RECT 78.710 -70.130 117.250 -33.010 ;
      RECT -158.690 -118.500 117.250 -70.130 ;
    LAYER TopMetal1 ;
      RECT -158.690 -31.360 117.250 19.250 ;
      RECT -158.690 -110.860 117.250 -40.640 ;
  END
END aalca_fd

END LIBRARY
