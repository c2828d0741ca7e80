VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cross_coupled_pair
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 9.430 BY 14.225 ;
  PIN c1
    DIRECTION INOUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.440 0.290 8.635 ;
      LAYER Metal3 ;
        RECT 0.000 8.635 6.375 8.925 ;
      LAYER Metal3 ;
        RECT 0.000 8.925 0.290 12.715 ;
    END
  END c1
  PIN c2
    DIRECTION INOUT ;
    PORT
      LAYER Metal3 ;
        RECT 9.140 2.880 9.430 7.385 ;
      LAYER Metal3 ;
        RECT 3.055 7.385 9.430 7.675 ;
      LAYER Metal3 ;
        RECT 9.140 7.675 9.430 13.275 ;
    END
  END c2
  PIN in
    DIRECTION INOUT ;
    PORT
      LAYER Metal2 ;
        RECT 2.800 2.320 6.630 2.610 ;
    END
  END in
  PIN isow
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 2.635 1.730 6.795 1.990 ;
    END
  END isow
  PIN nring
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.315 0.370 8.115 0.650 ;
      LAYER Metal1 ;
        RECT 1.315 0.650 1.595 6.630 ;
      LAYER Metal1 ;
        RECT 7.835 0.650 8.115 6.630 ;
      LAYER Metal1 ;
        RECT 1.315 6.630 8.115 6.910 ;
    END
  END nring
  PIN out
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 2.865 10.045 3.025 13.605 ;
      LAYER Metal1 ;
        RECT 3.885 10.045 4.045 13.605 ;
      LAYER Metal1 ;
        RECT 5.385 10.045 5.545 13.605 ;
      LAYER Metal1 ;
        RECT 6.405 10.045 6.565 13.605 ;
      LAYER Metal1 ;
        RECT 2.235 13.605 7.195 13.865 ;
    END
  END out
  PIN vss
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.985 7.930 8.445 8.190 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 9.430 14.225 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 9.430 14.225 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 9.430 14.225 ;
  END
END cross_coupled_pair

END LIBRARY
