VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mim_array
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 19.680 BY 16.800 ;
  PIN bot
    DIRECTION INOUT ;
    PORT
      LAYER Metal5 ;
        RECT 0.360 0.240 19.290 16.640 ;
    END
  END bot
  PIN top
    DIRECTION INOUT ;
    PORT
      LAYER TopMetal1 ;
        RECT 1.310 1.190 15.810 7.490 ;
      LAYER TopMetal1 ;
        RECT 1.310 7.490 7.610 9.390 ;
      LAYER TopMetal1 ;
        RECT 9.510 7.490 15.810 9.390 ;
      LAYER TopMetal1 ;
        RECT 1.310 9.390 15.810 15.690 ;
    END
  END top
  OBS
    LAYER Metal5 ;
      RECT 0.000 0.000 19.680 16.800 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 19.680 16.800 ;
  END
END mim_array

END LIBRARY
