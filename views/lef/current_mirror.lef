VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO current_mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 21.600 BY 3.780 ;
  PIN iout
    DIRECTION INOUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.965 1.425 20.575 1.725 ;
    END
  END iout
  PIN iref
    DIRECTION INOUT ;
    PORT
      LAYER Metal2 ;
        RECT 6.485 0.865 15.055 1.165 ;
    END
  END iref
  PIN rail
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.405 0.280 21.135 0.540 ;
      LAYER Metal1 ;
        RECT 2.410 0.540 2.570 3.100 ;
      LAYER Metal1 ;
        RECT 5.170 0.540 5.330 3.100 ;
      LAYER Metal1 ;
        RECT 7.930 0.540 8.090 3.100 ;
      LAYER Metal1 ;
        RECT 10.690 0.540 10.850 3.100 ;
      LAYER Metal1 ;
        RECT 13.450 0.540 13.610 3.100 ;
      LAYER Metal1 ;
        RECT 16.210 0.540 16.370 3.100 ;
      LAYER Metal1 ;
        RECT 18.970 0.540 19.130 3.100 ;
      LAYER Metal1 ;
        RECT 0.565 0.540 0.765 3.320 ;
      LAYER Metal1 ;
        RECT 20.775 0.540 20.975 3.320 ;
      LAYER Metal1 ;
        RECT 0.565 3.320 1.930 3.580 ;
      LAYER Metal1 ;
        RECT 19.610 3.320 20.975 3.580 ;
    END
  END rail
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 21.600 3.780 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 21.600 3.780 ;
  END
END current_mirror

END LIBRARY
