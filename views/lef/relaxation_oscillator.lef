VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO relaxation_oscillator
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 172.380 BY 125.180 ;
  PIN en
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 60.350 41.965 60.550 85.315 ;
    END
  END en
  PIN out
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 65.390 87.425 65.590 88.515 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 72.670 25.260 72.870 83.875 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 73.230 0.000 73.430 91.725 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 172.380 125.180 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 172.380 125.180 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 172.380 125.180 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 172.380 125.180 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 172.380 125.180 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 172.380 125.180 ;
  END
END relaxation_oscillator

END LIBRARY
