VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO counter
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 50.960 BY 46.650 ;
  PIN clk
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 44.860 25.820 45.060 45.210 ;
    END
  END clk
  PIN done
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 48.780 0.960 48.980 46.650 ;
    END
  END done
  PIN rst_n
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 49.340 25.340 49.540 44.250 ;
    END
  END rst_n
  PIN vdd
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 49.900 9.550 50.100 44.730 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 50.460 0.000 50.660 37.580 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 50.960 46.650 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 50.960 46.650 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 50.960 46.650 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 50.960 46.650 ;
  END
END counter

END LIBRARY
