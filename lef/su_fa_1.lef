VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO su_fa_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN su_fa_1 0 0 ;
  SIZE 20.64 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.55 0.585 1.42 ;
        RECT 0.375 1.1 0.585 3.17 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.375 0.55 12.585 1.42 ;
        RECT 12.375 1.1 12.585 3.17 ;
    END
  END CO
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.055 1.155 11.485 1.365 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.19 1.155 15.62 1.365 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.295 1.155 6.725 1.365 ;
    END
  END CI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 20.64 4 ;
        RECT 0.985 2.91 1.145 3.78 ;
        RECT 5.775 3 5.935 3.78 ;
        RECT 6.345 3 6.505 3.78 ;
        RECT 11.275 3 11.435 3.78 ;
        RECT 13.945 3.02 14.105 3.78 ;
        RECT 16.54 2.73 16.7 3.78 ;
        RECT 17.56 2.735 17.72 3.78 ;
        RECT 19.43 3.02 19.59 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 20.64 0.22 ;
        RECT 0.985 0 1.145 0.81 ;
        RECT 4.705 0 4.865 0.76 ;
        RECT 6.345 0 6.505 0.76 ;
        RECT 11.275 0 11.435 0.76 ;
        RECT 13.945 0 14.105 0.91 ;
        RECT 16.54 0 16.7 0.86 ;
        RECT 19.43 0 19.59 0.91 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.765 2.28 3.055 2.44 ;
      RECT 1.495 0.5 1.655 1.76 ;
      RECT 1.495 1.6 4.015 1.76 ;
      RECT 1.495 2.62 1.655 3.26 ;
      RECT 1.495 2.62 2.095 2.78 ;
      RECT 1.835 1.94 9.935 2.1 ;
      RECT 2.3 1.1 2.59 1.42 ;
      RECT 2.795 1.18 3.055 1.34 ;
      RECT 2.845 0.5 3.005 1.42 ;
      RECT 2.845 2.28 3.005 3.26 ;
      RECT 3.26 1.1 3.55 1.42 ;
      RECT 3.755 2.28 5.305 2.44 ;
      RECT 4.195 0.5 4.355 2.1 ;
      RECT 4.195 2.28 4.355 3.26 ;
      RECT 4.705 2.28 4.865 3.26 ;
      RECT 5.045 1.18 5.935 1.34 ;
      RECT 5.775 0.5 5.935 1.42 ;
      RECT 6.905 0.5 7.065 2.1 ;
      RECT 6.905 1.94 7.065 3.26 ;
      RECT 7.415 0.5 7.575 2.1 ;
      RECT 7.415 2.28 7.575 3.26 ;
      RECT 7.415 2.28 10.835 2.44 ;
      RECT 8.22 1.1 8.51 1.42 ;
      RECT 8.715 1.6 11.795 1.76 ;
      RECT 8.715 2.62 8.975 2.78 ;
      RECT 8.765 0.5 8.925 1.76 ;
      RECT 8.765 2.62 8.925 3.26 ;
      RECT 9.18 1.1 9.47 1.42 ;
      RECT 9.675 2.62 10.275 2.78 ;
      RECT 10.115 0.5 10.275 1.42 ;
      RECT 10.115 1.18 10.835 1.34 ;
      RECT 10.115 2.62 10.275 3.26 ;
      RECT 10.625 0.5 10.785 1.42 ;
      RECT 10.625 2.28 10.785 3.26 ;
      RECT 13.335 0.65 13.545 1.365 ;
      RECT 13.335 1.115 13.545 1.405 ;
      RECT 13.335 1.155 13.545 3.225 ;
      RECT 13.725 2.225 15.14 2.385 ;
      RECT 14.205 1.885 19.835 2.045 ;
      RECT 14.54 0.6 14.7 2.045 ;
      RECT 14.54 2.225 14.7 3.28 ;
      RECT 14.88 1.545 19.355 1.705 ;
      RECT 15.84 1.18 16.1 1.34 ;
      RECT 15.84 2.225 16.1 2.385 ;
      RECT 15.89 0.6 16.05 1.365 ;
      RECT 15.89 2.225 16.05 2.94 ;
      RECT 16.32 2.225 18.42 2.385 ;
      RECT 16.575 1.155 17.005 1.365 ;
      RECT 17.05 2.225 17.21 2.99 ;
      RECT 18.16 1.18 18.42 1.34 ;
      RECT 18.21 0.6 18.37 1.365 ;
      RECT 18.21 2.225 18.37 2.995 ;
      RECT 18.86 0.6 19.02 1.705 ;
      RECT 18.86 1.885 19.02 3.28 ;
      RECT 20.055 0.65 20.265 1.365 ;
      RECT 20.055 1.115 20.265 1.405 ;
      RECT 20.055 1.155 20.265 3.225 ;
    LAYER Metal2 ;
      RECT 2.345 1.115 2.545 3.56 ;
      RECT 2.345 3.36 20.26 3.56 ;
      RECT 3.305 0.22 3.505 1.405 ;
      RECT 3.305 0.22 13.54 0.42 ;
      RECT 8.265 1.115 8.465 3.56 ;
      RECT 9.225 0.22 9.425 1.405 ;
      RECT 11.17 1.115 11.37 2.2 ;
      RECT 11.17 2 16.89 2.2 ;
      RECT 13.34 0.22 13.54 1.405 ;
      RECT 16.69 1.115 16.89 2.2 ;
      RECT 20.06 1.115 20.26 3.56 ;
  END
END su_fa_1

END LIBRARY
