VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cross_coupled_pair
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 10.080 BY 14.700 ;
  PIN c1
    DIRECTION INOUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.405 3.530 0.695 8.725 ;
      LAYER Metal3 ;
        RECT 0.405 8.725 6.780 9.015 ;
      LAYER Metal3 ;
        RECT 0.405 9.015 0.695 12.805 ;
    END
  END c1
  PIN c2
    DIRECTION INOUT ;
    PORT
      LAYER Metal3 ;
        RECT 9.545 2.970 9.835 7.475 ;
      LAYER Metal3 ;
        RECT 3.460 7.475 9.835 7.765 ;
      LAYER Metal3 ;
        RECT 9.545 7.765 9.835 13.365 ;
    END
  END c2
  PIN in
    DIRECTION INOUT ;
    PORT
      LAYER Metal2 ;
        RECT 3.205 2.410 7.035 2.700 ;
    END
  END in
  PIN isow
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 3.040 1.820 7.200 2.080 ;
    END
  END isow
  PIN nring
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.720 0.460 8.520 0.740 ;
      LAYER Metal1 ;
        RECT 1.720 0.740 2.000 6.720 ;
      LAYER Metal1 ;
        RECT 8.240 0.740 8.520 6.720 ;
      LAYER Metal1 ;
        RECT 1.720 6.720 8.520 7.000 ;
    END
  END nring
  PIN out
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 3.270 10.135 3.430 13.695 ;
      LAYER Metal1 ;
        RECT 4.290 10.135 4.450 13.695 ;
      LAYER Metal1 ;
        RECT 5.790 10.135 5.950 13.695 ;
      LAYER Metal1 ;
        RECT 6.810 10.135 6.970 13.695 ;
      LAYER Metal1 ;
        RECT 2.640 13.695 7.600 13.955 ;
    END
  END out
  PIN vss
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.390 8.020 8.850 8.280 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 10.080 14.700 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 10.080 14.700 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 10.080 14.700 ;
  END
END cross_coupled_pair

END LIBRARY
