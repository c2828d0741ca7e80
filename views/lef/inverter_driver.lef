VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inverter_driver
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 2.400 BY 5.040 ;
  PIN in
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.585 1.970 1.355 2.230 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.870 1.095 1.070 3.165 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.380 2.520 0.540 4.080 ;
      LAYER Metal1 ;
        RECT 1.400 2.520 1.560 4.080 ;
      LAYER Metal1 ;
        RECT 0.000 4.080 2.400 4.440 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.150 2.400 0.510 ;
      LAYER Metal1 ;
        RECT 0.380 0.510 0.540 1.490 ;
      LAYER Metal1 ;
        RECT 1.400 0.510 1.560 1.490 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 2.400 5.040 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 2.400 5.040 ;
  END
END inverter_driver

END LIBRARY
