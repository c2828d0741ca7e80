VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pump_stage
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 95.500 BY 42.420 ;
  PIN clka
    DIRECTION INOUT ;
    PORT
      LAYER Metal5 ;
        RECT 0.360 0.240 45.000 42.240 ;
    END
  END clka
  PIN clkb
    DIRECTION INOUT ;
    PORT
      LAYER Metal5 ;
        RECT 50.740 0.240 95.380 42.240 ;
    END
  END clkb
  PIN vin
    DIRECTION INOUT ;
    PORT
      LAYER Metal2 ;
        RECT 45.020 6.090 45.420 6.750 ;
      LAYER Metal2 ;
        RECT 49.525 6.695 49.925 6.750 ;
      LAYER Metal2 ;
        RECT 45.020 6.750 49.925 6.895 ;
      LAYER Metal2 ;
        RECT 45.075 6.895 49.925 7.040 ;
      LAYER Metal2 ;
        RECT 49.525 7.040 49.925 7.095 ;
    END
  END vin
  PIN vout
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 45.140 15.475 45.300 19.035 ;
      LAYER Metal1 ;
        RECT 46.160 15.475 46.320 19.035 ;
      LAYER Metal1 ;
        RECT 47.180 15.475 47.340 19.035 ;
      LAYER Metal1 ;
        RECT 48.680 15.475 48.840 19.035 ;
      LAYER Metal1 ;
        RECT 49.700 15.475 49.860 19.035 ;
      LAYER Metal1 ;
        RECT 50.720 15.475 50.880 19.035 ;
      LAYER Metal1 ;
        RECT 44.510 19.035 51.510 19.295 ;
    END
  END vout
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 95.500 42.420 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 95.500 42.420 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 95.500 42.420 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 95.500 42.420 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 95.500 42.420 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 95.500 42.420 ;
  END
END pump_stage

END LIBRARY
