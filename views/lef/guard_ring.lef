VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO guard_ring
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 7.200 BY 9.240 ;
  PIN in
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 2.985 4.070 3.755 4.330 ;
    END
  END in
  PIN out
    DIRECTION INOUT ;
    PORT
      LAYER Metal2 ;
        RECT 3.270 3.195 3.470 5.265 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 2.780 4.620 2.940 6.180 ;
      LAYER Metal1 ;
        RECT 3.800 4.620 3.960 6.180 ;
      LAYER Metal1 ;
        RECT 2.400 6.180 4.800 6.540 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.480 0.420 6.720 0.900 ;
      LAYER Metal1 ;
        RECT 0.480 0.900 0.960 8.340 ;
      LAYER Metal1 ;
        RECT 6.240 0.900 6.720 8.340 ;
      LAYER Metal1 ;
        RECT 0.480 8.340 6.720 8.820 ;
      LAYER Metal1 ;
        RECT 2.400 2.250 4.800 2.610 ;
      LAYER Metal1 ;
        RECT 2.780 2.610 2.940 3.590 ;
      LAYER Metal1 ;
        RECT 3.800 2.610 3.960 3.590 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 7.200 9.240 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 7.200 9.240 ;
  END
END guard_ring

END LIBRARY
