VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO coxpump_top
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 495.190 BY 195.660 ;
  PIN ckar_en
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 494.930 192.555 495.130 193.645 ;
    END
  END ckar_en
  PIN en
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 491.010 194.055 491.210 195.145 ;
    END
  END en
  PIN man
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 493.810 191.555 494.010 192.645 ;
    END
  END man
  PIN rst_n
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 493.250 191.055 493.450 192.145 ;
    END
  END rst_n
  PIN sel
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 491.570 194.555 491.770 195.645 ;
    END
  END sel
  PIN stg_en
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 494.370 192.055 494.570 193.145 ;
    END
  END stg_en
  PIN vdd
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 489.890 189.055 490.090 193.345 ;
    END
  END vdd
  PIN vout
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 492.690 190.055 492.890 191.145 ;
    END
  END vout
  PIN vss
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 490.450 189.555 490.650 193.845 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 495.190 195.660 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 495.190 195.660 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 495.190 195.660 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 495.190 195.660 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 495.190 195.660 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 495.190 195.660 ;
  END
END coxpump_top

END LIBRARY
