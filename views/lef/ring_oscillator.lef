VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ring_oscillator
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 157.790 BY 125.180 ;
  PIN en
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 48.000 44.920 48.200 67.700 ;
    END
  END en
  PIN out
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 53.040 70.290 53.240 71.380 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 58.080 20.870 58.280 66.740 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 58.640 0.000 58.840 74.590 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 157.790 125.180 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 157.790 125.180 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 157.790 125.180 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 157.790 125.180 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 157.790 125.180 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 157.790 125.180 ;
  END
END ring_oscillator

END LIBRARY
