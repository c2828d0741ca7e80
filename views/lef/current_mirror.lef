VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 20.870 BY 3.400 ;
  PIN iout
    DIRECTION INOUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.630 1.225 20.240 1.525 ;
    END
  END iout
  PIN iref
    DIRECTION INOUT ;
    PORT
      LAYER Metal2 ;
        RECT 6.150 0.665 14.720 0.965 ;
    END
  END iref
  PIN rail
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.070 0.080 20.800 0.340 ;
      LAYER Metal1 ;
        RECT 2.075 0.340 2.235 2.900 ;
      LAYER Metal1 ;
        RECT 4.835 0.340 4.995 2.900 ;
      LAYER Metal1 ;
        RECT 7.595 0.340 7.755 2.900 ;
      LAYER Metal1 ;
        RECT 10.355 0.340 10.515 2.900 ;
      LAYER Metal1 ;
        RECT 13.115 0.340 13.275 2.900 ;
      LAYER Metal1 ;
        RECT 15.875 0.340 16.035 2.900 ;
      LAYER Metal1 ;
        RECT 18.635 0.340 18.795 2.900 ;
      LAYER Metal1 ;
        RECT 0.230 0.340 0.430 3.120 ;
      LAYER Metal1 ;
        RECT 20.440 0.340 20.640 3.120 ;
      LAYER Metal1 ;
        RECT 0.230 3.120 1.595 3.380 ;
      LAYER Metal1 ;
        RECT 19.275 3.120 20.640 3.380 ;
    END
  END rail
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 20.870 3.400 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 20.870 3.400 ;
  END
END current_mirror

END LIBRARY
