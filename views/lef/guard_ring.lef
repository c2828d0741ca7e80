VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO guard_ring
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 7.200 BY 9.240 ;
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
