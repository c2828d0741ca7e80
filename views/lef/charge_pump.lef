VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO charge_pump
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 233.880 BY 172.950 ;
  PIN ckar_en
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 161.250 111.935 161.450 113.025 ;
    END
  END ckar_en
  PIN clk
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 162.370 80.355 162.570 81.445 ;
    END
  END clk
  PIN man
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 173.010 71.765 173.210 110.785 ;
    END
  END man
  PIN rst_n
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 173.570 96.625 173.770 107.905 ;
    END
  END rst_n
  PIN stg_en
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 174.690 110.975 174.890 112.065 ;
    END
  END stg_en
  PIN vdd
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 97.910 22.205 98.110 145.910 ;
    END
  END vdd
  PIN vout
    DIRECTION INOUT ;
    PORT
      LAYER Metal4 ;
        RECT 103.510 153.205 103.710 154.295 ;
    END
  END vout
  PIN vss
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 105.670 0.250 233.830 0.730 ;
      LAYER Metal1 ;
        RECT 105.670 0.730 106.150 64.450 ;
      LAYER Metal1 ;
        RECT 233.350 0.730 233.830 64.450 ;
      LAYER Metal1 ;
        RECT 105.670 64.450 233.830 64.930 ;
      LAYER Metal4 ;
        RECT 176.370 65.585 176.570 145.910 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 233.880 172.950 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 233.880 172.950 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 233.880 172.950 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 233.880 172.950 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 233.880 172.950 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 233.880 172.950 ;
  END
END charge_pump

END LIBRARY
