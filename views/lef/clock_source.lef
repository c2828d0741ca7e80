VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clock_source
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 247.100 BY 187.690 ;
  PIN clk
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 83.930 141.880 84.130 142.970 ;
    END
  END clk
  PIN en
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 84.490 63.910 84.690 65.000 ;
    END
  END en
  PIN sel
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 111.370 62.470 111.570 141.210 ;
    END
  END sel
  PIN vdd
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 112.490 31.460 112.690 141.690 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 113.050 0.000 113.250 147.620 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 247.100 187.690 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 247.100 187.690 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 247.100 187.690 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 247.100 187.690 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 247.100 187.690 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 247.100 187.690 ;
  END
END clock_source

END LIBRARY
