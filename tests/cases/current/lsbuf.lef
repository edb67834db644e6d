#==============================================================================
# lsbuf.lef              small LSBUF abstract for the current-density tests
#==============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO oms_lsbuf_integrator
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 7.560 ;
  SYMMETRY X ;
  SITE oms_hv_site ;
  PIN PAD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.000 0.600 19.000 3.400 ;
        RECT 18.000 3.400 19.000 4.160 ;
        RECT 2.000 4.160 19.000 6.960 ;
    END
  END PAD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 20.000 4.000 ;
      LAYER Metal4 ;
        RECT 4.000 2.000 19.000 5.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 20.000 0.220 ;
        RECT 0.000 7.340 20.000 7.780 ;
      LAYER Metal4 ;
        RECT 4.000 0.140 19.000 1.750 ;
        RECT 4.000 5.810 19.000 7.420 ;
    END
  END VSS
END oms_lsbuf_integrator

END LIBRARY
