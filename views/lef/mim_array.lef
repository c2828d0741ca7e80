VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mim_array
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 18.930 BY 16.400 ;
  PIN bot
    DIRECTION INOUT ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.000 18.930 16.400 ;
    END
  END bot
  PIN top
    DIRECTION INOUT ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.950 0.950 15.450 7.250 ;
      LAYER TopMetal1 ;
        RECT 0.950 7.250 7.250 9.150 ;
      LAYER TopMetal1 ;
        RECT 9.150 7.250 15.450 9.150 ;
      LAYER TopMetal1 ;
        RECT 0.950 9.150 15.450 15.450 ;
    END
  END top
  OBS
    LAYER Metal5 ;
      RECT 0.000 0.000 18.930 16.400 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 18.930 16.400 ;
  END
END mim_array

END LIBRARY
