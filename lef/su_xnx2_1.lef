VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO su_xnx2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN su_xnx2_1 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 0.65 6.345 3.225 ;
    END
  END X
  PIN XN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.65 0.585 3.225 ;
    END
  END XN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.62 1.155 3.37 1.365 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.07 1.155 4.8 1.365 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
        RECT 0.985 3.02 1.145 3.78 ;
        RECT 2.965 2.68 3.125 3.78 ;
        RECT 5.55 3.02 5.71 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 0.985 0 1.145 0.91 ;
        RECT 2.965 0 3.125 0.86 ;
        RECT 5.55 0 5.71 0.91 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.765 1.885 5.475 2.045 ;
      RECT 1.245 1.545 4.8 1.705 ;
      RECT 1.58 0.6 1.74 1.705 ;
      RECT 1.58 1.885 1.74 3.28 ;
      RECT 2.18 1.18 2.44 1.34 ;
      RECT 2.18 2.225 2.44 2.385 ;
      RECT 2.23 0.6 2.39 1.34 ;
      RECT 2.23 2.225 2.39 2.94 ;
      RECT 2.66 2.225 3.85 2.385 ;
      RECT 3.59 1.18 3.85 1.34 ;
      RECT 3.64 0.6 3.8 1.34 ;
      RECT 3.64 2.225 3.8 2.94 ;
      RECT 4.54 2.225 5.955 2.385 ;
      RECT 4.98 0.6 5.14 2.045 ;
      RECT 4.98 2.225 5.14 3.28 ;
  END
END su_xnx2_1

END LIBRARY
