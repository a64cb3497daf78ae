VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO su_xnx2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN su_xnx2_1 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.095 0.65 7.305 1.365 ;
        RECT 7.095 1.155 7.305 3.225 ;
    END
  END X
  PIN XN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.65 0.585 1.365 ;
        RECT 0.375 1.155 0.585 3.225 ;
    END
  END XN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.615 1.155 4.045 1.365 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.23 1.155 2.66 1.365 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
        RECT 0.985 3.02 1.145 3.78 ;
        RECT 3.58 2.73 3.74 3.78 ;
        RECT 4.6 2.735 4.76 3.78 ;
        RECT 6.47 3.02 6.63 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0.985 0 1.145 0.91 ;
        RECT 3.58 0 3.74 0.86 ;
        RECT 6.47 0 6.63 0.91 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.765 2.225 2.18 2.385 ;
      RECT 1.245 1.885 6.875 2.045 ;
      RECT 1.58 0.6 1.74 2.045 ;
      RECT 1.58 2.225 1.74 3.28 ;
      RECT 1.92 1.545 6.395 1.705 ;
      RECT 2.88 1.18 3.14 1.34 ;
      RECT 2.88 2.225 3.14 2.385 ;
      RECT 2.93 0.6 3.09 1.365 ;
      RECT 2.93 2.225 3.09 2.94 ;
      RECT 3.36 2.225 5.46 2.385 ;
      RECT 4.09 2.225 4.25 2.99 ;
      RECT 5.2 1.18 5.46 1.34 ;
      RECT 5.25 0.6 5.41 1.365 ;
      RECT 5.25 2.225 5.41 2.995 ;
      RECT 5.9 0.6 6.06 1.705 ;
      RECT 5.9 1.885 6.06 3.28 ;
  END
END su_xnx2_1

END LIBRARY
