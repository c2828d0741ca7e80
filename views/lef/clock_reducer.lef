VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clock_reducer
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 129.120 BY 65.520 ;
  PIN ck
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 50.820 11.465 51.020 12.555 ;
    END
  END ck
  PIN ckar_en
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 51.380 14.345 51.580 15.435 ;
    END
  END ckar_en
  PIN vck
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 62.020 31.320 62.220 49.595 ;
    END
  END vck
  PIN vdd
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 62.580 12.425 62.780 48.635 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.480 0.420 128.640 0.900 ;
      LAYER Metal1 ;
        RECT 0.480 0.900 0.960 64.620 ;
      LAYER Metal1 ;
        RECT 128.160 0.900 128.640 64.620 ;
      LAYER Metal1 ;
        RECT 0.480 64.620 128.640 65.100 ;
      LAYER Metal4 ;
        RECT 63.140 2.875 63.340 30.650 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 129.120 65.520 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 129.120 65.520 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 129.120 65.520 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 129.120 65.520 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 129.120 65.520 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 129.120 65.520 ;
  END
END clock_reducer

END LIBRARY
