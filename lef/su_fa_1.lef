VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO su_fa_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN su_fa_1 0 0 ;
  SIZE 17.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.85 1.52 15.01 1.68 ;
        RECT 14.93 1.52 15.27 1.68 ;
        RECT 15.19 1.52 15.35 1.68 ;
        RECT 15.27 1.52 15.61 1.68 ;
        RECT 15.53 0.69 15.69 0.85 ;
        RECT 15.53 0.77 15.69 1.185 ;
        RECT 15.53 1.105 15.69 1.265 ;
        RECT 15.53 1.185 15.69 1.6 ;
        RECT 15.53 1.52 15.69 1.68 ;
        RECT 15.53 1.6 15.69 2.015 ;
        RECT 15.53 1.935 15.69 2.095 ;
        RECT 15.53 2.015 15.69 2.43 ;
        RECT 15.53 2.35 15.69 2.51 ;
        RECT 15.53 2.43 15.69 2.845 ;
        RECT 15.53 2.765 15.69 2.925 ;
        RECT 15.61 0.69 15.95 0.85 ;
        RECT 15.61 1.52 15.95 1.68 ;
        RECT 15.61 2.765 15.95 2.925 ;
        RECT 15.87 0.64 16.03 0.9 ;
        RECT 15.87 1.52 16.03 1.68 ;
        RECT 15.87 2.715 16.03 2.975 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.295 1.52 16.455 1.68 ;
        RECT 16.375 1.52 16.8 1.68 ;
        RECT 16.72 1.52 16.88 1.68 ;
        RECT 16.72 1.6 16.88 2.015 ;
        RECT 16.72 1.935 16.88 2.095 ;
        RECT 16.72 2.015 16.88 2.43 ;
        RECT 16.72 2.35 16.88 2.51 ;
        RECT 16.8 1.52 17.14 1.68 ;
        RECT 16.8 2.35 17.14 2.51 ;
        RECT 17.06 0.69 17.22 0.85 ;
        RECT 17.06 0.77 17.22 1.185 ;
        RECT 17.06 1.105 17.22 1.265 ;
        RECT 17.06 1.185 17.22 1.6 ;
        RECT 17.06 1.52 17.22 1.68 ;
        RECT 17.06 2.35 17.22 2.51 ;
        RECT 17.06 2.43 17.22 2.845 ;
        RECT 17.06 2.765 17.22 2.925 ;
        RECT 17.06 2.845 17.22 3.26 ;
        RECT 17.06 3.18 17.22 3.34 ;
        RECT 17.14 0.69 17.48 0.85 ;
        RECT 17.14 1.52 17.48 1.68 ;
        RECT 17.14 3.18 17.48 3.34 ;
        RECT 17.4 0.64 17.56 0.9 ;
        RECT 17.4 1.52 17.56 1.68 ;
        RECT 17.4 2.715 17.56 2.975 ;
        RECT 17.4 2.845 17.56 3.26 ;
        RECT 17.4 3.18 17.56 3.34 ;
    END
  END CO
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.16 1.47 5.32 1.73 ;
        RECT 5.16 1.6 5.32 2.015 ;
        RECT 5.16 1.935 5.32 2.095 ;
        RECT 5.16 2.015 5.32 2.43 ;
        RECT 5.16 2.35 5.32 2.51 ;
        RECT 5.24 2.35 5.665 2.51 ;
        RECT 5.585 2.35 5.745 2.51 ;
        RECT 5.665 2.35 6.09 2.51 ;
        RECT 6.01 2.3 6.17 2.56 ;
        RECT 6.09 2.35 6.43 2.51 ;
        RECT 6.35 2.35 6.51 2.51 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.12 1.885 3.28 2.145 ;
        RECT 3.2 1.935 3.54 2.095 ;
        RECT 3.46 1.935 3.62 2.095 ;
        RECT 3.54 1.935 3.795 2.095 ;
        RECT 3.715 1.935 3.875 2.095 ;
        RECT 3.795 1.935 4.05 2.095 ;
        RECT 3.97 1.52 4.13 1.68 ;
        RECT 3.97 1.6 4.13 2.015 ;
        RECT 3.97 1.935 4.13 2.095 ;
        RECT 4.05 1.52 4.39 1.68 ;
        RECT 4.05 1.935 4.39 2.095 ;
        RECT 4.31 1.47 4.47 1.73 ;
        RECT 4.31 1.935 4.47 2.095 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.745 2.35 13.905 2.51 ;
        RECT 13.825 2.35 14.08 2.51 ;
        RECT 14 2.35 14.16 2.51 ;
        RECT 14.08 2.35 14.335 2.51 ;
        RECT 14.255 2.35 14.415 2.51 ;
        RECT 14.335 2.35 14.59 2.51 ;
        RECT 14.51 2.35 14.67 2.51 ;
        RECT 14.59 2.35 14.93 2.51 ;
        RECT 14.85 2.3 15.01 2.56 ;
    END
  END CI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 17.76 4 ;
        RECT 0.195 2.715 0.355 2.975 ;
        RECT 0.195 2.845 0.355 3.26 ;
        RECT 0.195 3.18 0.355 3.34 ;
        RECT 0.195 3.26 0.355 3.78 ;
        RECT 2.1 2.715 2.26 2.975 ;
        RECT 2.1 2.845 2.26 3.26 ;
        RECT 2.1 3.18 2.26 3.34 ;
        RECT 2.1 3.26 2.26 3.78 ;
        RECT 5.585 2.715 5.745 2.975 ;
        RECT 5.585 2.845 5.745 3.26 ;
        RECT 5.585 3.18 5.745 3.34 ;
        RECT 5.585 3.26 5.745 3.78 ;
        RECT 7.88 2.715 8.04 2.975 ;
        RECT 7.88 2.845 8.04 3.26 ;
        RECT 7.88 3.18 8.04 3.34 ;
        RECT 7.88 3.26 8.04 3.78 ;
        RECT 14.51 2.715 14.67 2.975 ;
        RECT 14.51 2.845 14.67 3.26 ;
        RECT 14.51 3.18 14.67 3.34 ;
        RECT 14.51 3.26 14.67 3.78 ;
        RECT 16.72 2.715 16.88 2.975 ;
        RECT 16.72 2.845 16.88 3.26 ;
        RECT 16.72 3.18 16.88 3.34 ;
        RECT 16.72 3.26 16.88 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.76 0.22 ;
        RECT 0.85 0 1.01 0.77 ;
        RECT 0.85 0.64 1.01 0.9 ;
        RECT 2.1 0 2.26 0.77 ;
        RECT 2.1 0.64 2.26 0.9 ;
        RECT 5.585 0 5.745 0.77 ;
        RECT 5.585 0.64 5.745 0.9 ;
        RECT 7.88 0 8.04 0.77 ;
        RECT 7.88 0.64 8.04 0.9 ;
        RECT 14.51 0 14.67 0.77 ;
        RECT 14.51 0.64 14.67 0.9 ;
        RECT 16.72 0 16.88 0.77 ;
        RECT 16.72 0.64 16.88 0.9 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.17 1.455 0.38 1.745 ;
      RECT 0.195 0.64 0.355 0.9 ;
      RECT 0.195 0.77 0.355 1.185 ;
      RECT 0.195 1.105 0.355 1.265 ;
      RECT 0.195 1.6 0.355 2.015 ;
      RECT 0.195 1.935 0.355 2.095 ;
      RECT 0.275 1.105 0.56 1.265 ;
      RECT 0.275 1.935 0.56 2.095 ;
      RECT 0.48 1.105 0.64 1.265 ;
      RECT 0.48 1.935 0.64 2.095 ;
      RECT 0.48 2.015 0.64 2.43 ;
      RECT 0.48 2.3 0.64 2.56 ;
      RECT 0.56 1.105 0.93 1.265 ;
      RECT 0.56 1.935 0.93 2.095 ;
      RECT 0.825 1.455 1.035 1.745 ;
      RECT 0.825 2.285 1.035 2.575 ;
      RECT 0.85 1.105 1.01 1.265 ;
      RECT 0.85 1.185 1.01 1.6 ;
      RECT 0.85 1.935 1.01 2.095 ;
      RECT 0.85 2.43 1.01 2.845 ;
      RECT 0.85 2.715 1.01 2.975 ;
      RECT 0.93 1.935 1.225 2.095 ;
      RECT 1.145 1.935 1.305 2.095 ;
      RECT 1.225 1.935 1.525 2.095 ;
      RECT 1.42 1.455 1.63 1.745 ;
      RECT 1.42 2.285 1.63 2.575 ;
      RECT 1.445 0.64 1.605 0.9 ;
      RECT 1.445 0.77 1.605 1.185 ;
      RECT 1.445 1.105 1.605 1.265 ;
      RECT 1.445 1.935 1.605 2.095 ;
      RECT 1.445 2.015 1.605 2.43 ;
      RECT 1.445 2.43 1.605 2.845 ;
      RECT 1.445 2.715 1.605 2.975 ;
      RECT 1.525 1.105 1.895 1.265 ;
      RECT 1.525 1.52 1.895 1.68 ;
      RECT 1.525 1.935 1.895 2.095 ;
      RECT 1.815 1.105 1.975 1.265 ;
      RECT 1.815 1.47 1.975 1.73 ;
      RECT 1.815 1.935 1.975 2.095 ;
      RECT 1.895 1.105 2.18 1.265 ;
      RECT 1.895 1.935 2.18 2.095 ;
      RECT 2.1 1.105 2.26 1.265 ;
      RECT 2.1 1.935 2.26 2.095 ;
      RECT 2.18 1.105 2.52 1.265 ;
      RECT 2.18 1.935 2.52 2.095 ;
      RECT 2.44 1.105 2.6 1.265 ;
      RECT 2.44 1.185 2.6 1.6 ;
      RECT 2.44 1.52 2.6 1.68 ;
      RECT 2.44 1.6 2.6 2.015 ;
      RECT 2.44 1.935 2.6 2.095 ;
      RECT 2.44 2.3 2.6 2.56 ;
      RECT 2.44 2.43 2.6 2.845 ;
      RECT 2.44 2.765 2.6 2.925 ;
      RECT 2.44 2.845 2.6 3.26 ;
      RECT 2.44 3.18 2.6 3.34 ;
      RECT 2.52 3.18 2.86 3.34 ;
      RECT 2.78 0.64 2.94 0.9 ;
      RECT 2.78 0.77 2.94 1.185 ;
      RECT 2.78 1.105 2.94 1.265 ;
      RECT 2.78 1.185 2.94 1.6 ;
      RECT 2.78 1.52 2.94 1.68 ;
      RECT 2.78 1.6 2.94 2.015 ;
      RECT 2.78 1.935 2.94 2.095 ;
      RECT 2.78 2.015 2.94 2.43 ;
      RECT 2.78 2.35 2.94 2.51 ;
      RECT 2.78 2.43 2.94 2.845 ;
      RECT 2.78 2.715 2.94 2.975 ;
      RECT 2.78 3.18 2.94 3.34 ;
      RECT 2.86 3.18 3.2 3.34 ;
      RECT 3.12 3.18 3.28 3.34 ;
      RECT 3.2 3.18 3.54 3.34 ;
      RECT 3.435 1.455 3.645 1.745 ;
      RECT 3.435 2.285 3.645 2.575 ;
      RECT 3.46 0.64 3.62 0.9 ;
      RECT 3.46 0.77 3.62 1.185 ;
      RECT 3.46 1.105 3.62 1.265 ;
      RECT 3.46 1.185 3.62 1.6 ;
      RECT 3.46 2.43 3.62 2.845 ;
      RECT 3.46 2.715 3.62 2.975 ;
      RECT 3.46 3.18 3.62 3.34 ;
      RECT 3.54 3.18 3.795 3.34 ;
      RECT 3.715 3.18 3.875 3.34 ;
      RECT 3.795 3.18 4.05 3.34 ;
      RECT 3.97 0.64 4.13 0.9 ;
      RECT 3.97 2.715 4.13 2.975 ;
      RECT 3.97 3.18 4.13 3.34 ;
      RECT 4.05 0.64 4.39 0.9 ;
      RECT 4.05 2.715 4.39 2.975 ;
      RECT 4.05 3.18 4.39 3.34 ;
      RECT 4.285 0.625 4.495 0.915 ;
      RECT 4.285 2.7 4.495 2.99 ;
      RECT 4.31 3.18 4.47 3.34 ;
      RECT 4.39 3.18 4.815 3.34 ;
      RECT 4.735 0.64 4.895 0.9 ;
      RECT 4.735 0.77 4.895 1.185 ;
      RECT 4.735 1.105 4.895 1.265 ;
      RECT 4.735 1.185 4.895 1.6 ;
      RECT 4.735 1.52 4.895 1.68 ;
      RECT 4.735 1.6 4.895 2.015 ;
      RECT 4.735 1.935 4.895 2.095 ;
      RECT 4.735 2.015 4.895 2.43 ;
      RECT 4.735 2.35 4.895 2.51 ;
      RECT 4.735 2.43 4.895 2.845 ;
      RECT 4.735 2.715 4.895 2.975 ;
      RECT 4.735 2.845 4.895 3.26 ;
      RECT 4.735 3.18 4.895 3.34 ;
      RECT 5.985 1.04 6.195 1.33 ;
      RECT 6.01 0.69 6.17 0.85 ;
      RECT 6.01 0.77 6.17 1.185 ;
      RECT 6.01 1.185 6.17 1.6 ;
      RECT 6.01 1.52 6.17 1.68 ;
      RECT 6.01 1.6 6.17 2.015 ;
      RECT 6.01 1.935 6.17 2.095 ;
      RECT 6.09 0.69 6.43 0.85 ;
      RECT 6.09 1.935 6.43 2.095 ;
      RECT 6.35 0.64 6.51 0.9 ;
      RECT 6.35 1.935 6.51 2.095 ;
      RECT 6.35 2.715 6.51 2.975 ;
      RECT 6.35 2.845 6.51 3.26 ;
      RECT 6.35 3.18 6.51 3.34 ;
      RECT 6.43 1.935 6.77 2.095 ;
      RECT 6.43 3.18 6.77 3.34 ;
      RECT 6.665 1.455 6.875 1.745 ;
      RECT 6.69 1.935 6.85 2.095 ;
      RECT 6.69 2.015 6.85 2.43 ;
      RECT 6.69 2.35 6.85 2.51 ;
      RECT 6.69 2.43 6.85 2.845 ;
      RECT 6.69 2.765 6.85 2.925 ;
      RECT 6.69 2.845 6.85 3.26 ;
      RECT 6.69 3.18 6.85 3.34 ;
      RECT 6.77 1.52 7.11 1.68 ;
      RECT 6.77 1.935 7.11 2.095 ;
      RECT 7.005 1.04 7.215 1.33 ;
      RECT 7.03 0.64 7.19 0.9 ;
      RECT 7.03 0.77 7.19 1.185 ;
      RECT 7.03 1.52 7.19 1.68 ;
      RECT 7.03 1.935 7.19 2.095 ;
      RECT 7.03 2.715 7.19 2.975 ;
      RECT 7.11 1.52 7.365 1.68 ;
      RECT 7.11 1.935 7.365 2.095 ;
      RECT 7.11 2.765 7.365 2.925 ;
      RECT 7.285 1.52 7.445 1.68 ;
      RECT 7.285 1.935 7.445 2.095 ;
      RECT 7.285 2.765 7.445 2.925 ;
      RECT 7.365 1.52 7.62 1.68 ;
      RECT 7.365 1.935 7.62 2.095 ;
      RECT 7.365 2.765 7.62 2.925 ;
      RECT 7.515 2.285 7.725 2.575 ;
      RECT 7.54 1.47 7.7 1.73 ;
      RECT 7.54 1.935 7.7 2.095 ;
      RECT 7.54 2.43 7.7 2.845 ;
      RECT 7.54 2.765 7.7 2.925 ;
      RECT 7.62 1.935 7.96 2.095 ;
      RECT 7.88 1.52 8.04 1.68 ;
      RECT 7.88 1.6 8.04 2.015 ;
      RECT 7.88 1.935 8.04 2.095 ;
      RECT 7.96 1.52 8.3 1.68 ;
      RECT 8.195 1.04 8.405 1.33 ;
      RECT 8.195 2.285 8.405 2.575 ;
      RECT 8.22 0.69 8.38 0.85 ;
      RECT 8.22 0.77 8.38 1.185 ;
      RECT 8.22 1.52 8.38 1.68 ;
      RECT 8.22 1.885 8.38 2.145 ;
      RECT 8.22 2.015 8.38 2.43 ;
      RECT 8.3 0.69 8.725 0.85 ;
      RECT 8.3 1.52 8.725 1.68 ;
      RECT 8.645 0.64 8.805 0.9 ;
      RECT 8.645 1.105 8.805 1.265 ;
      RECT 8.645 1.185 8.805 1.6 ;
      RECT 8.645 1.52 8.805 1.68 ;
      RECT 8.645 2.35 8.805 2.51 ;
      RECT 8.645 2.43 8.805 2.845 ;
      RECT 8.645 2.715 8.805 2.975 ;
      RECT 8.725 1.105 8.98 1.265 ;
      RECT 8.725 2.35 8.98 2.51 ;
      RECT 8.9 1.105 9.06 1.265 ;
      RECT 8.9 1.935 9.06 2.095 ;
      RECT 8.9 2.015 9.06 2.43 ;
      RECT 8.9 2.35 9.06 2.51 ;
      RECT 8.98 1.105 9.235 1.265 ;
      RECT 8.98 1.935 9.235 2.095 ;
      RECT 9.13 1.455 9.34 1.745 ;
      RECT 9.155 0.64 9.315 0.9 ;
      RECT 9.155 0.77 9.315 1.185 ;
      RECT 9.155 1.105 9.315 1.265 ;
      RECT 9.155 1.6 9.315 2.015 ;
      RECT 9.155 1.935 9.315 2.095 ;
      RECT 9.155 2.715 9.315 2.975 ;
      RECT 9.155 2.845 9.315 3.26 ;
      RECT 9.155 3.18 9.315 3.34 ;
      RECT 9.235 1.935 9.49 2.095 ;
      RECT 9.235 3.18 9.49 3.34 ;
      RECT 9.41 1.935 9.57 2.095 ;
      RECT 9.41 3.18 9.57 3.34 ;
      RECT 9.49 1.935 9.745 2.095 ;
      RECT 9.49 3.18 9.745 3.34 ;
      RECT 9.64 1.04 9.85 1.33 ;
      RECT 9.64 2.7 9.85 2.99 ;
      RECT 9.665 1.935 9.825 2.095 ;
      RECT 9.665 2.3 9.825 2.56 ;
      RECT 9.665 2.43 9.825 2.845 ;
      RECT 9.665 3.18 9.825 3.34 ;
      RECT 9.745 1.105 10 1.265 ;
      RECT 9.745 1.935 10 2.095 ;
      RECT 9.745 3.18 10 3.34 ;
      RECT 9.92 1.105 10.08 1.265 ;
      RECT 9.92 1.52 10.08 1.68 ;
      RECT 9.92 1.6 10.08 2.015 ;
      RECT 9.92 1.935 10.08 2.095 ;
      RECT 9.92 3.18 10.08 3.34 ;
      RECT 10 1.105 10.255 1.265 ;
      RECT 10 1.52 10.255 1.68 ;
      RECT 10 3.18 10.255 3.34 ;
      RECT 10.15 2.285 10.36 2.575 ;
      RECT 10.175 0.64 10.335 0.9 ;
      RECT 10.175 1.105 10.335 1.265 ;
      RECT 10.175 1.52 10.335 1.68 ;
      RECT 10.175 2.43 10.335 2.845 ;
      RECT 10.175 2.715 10.335 2.975 ;
      RECT 10.175 3.18 10.335 3.34 ;
      RECT 10.255 0.69 10.51 0.85 ;
      RECT 10.255 1.105 10.51 1.265 ;
      RECT 10.255 1.52 10.51 1.68 ;
      RECT 10.255 3.18 10.51 3.34 ;
      RECT 10.43 0.69 10.59 0.85 ;
      RECT 10.43 1.105 10.59 1.265 ;
      RECT 10.43 1.52 10.59 1.68 ;
      RECT 10.43 3.18 10.59 3.34 ;
      RECT 10.51 0.69 10.765 0.85 ;
      RECT 10.51 1.105 10.765 1.265 ;
      RECT 10.51 1.52 10.765 1.68 ;
      RECT 10.51 3.18 10.765 3.34 ;
      RECT 10.66 0.625 10.87 0.915 ;
      RECT 10.66 2.7 10.87 2.99 ;
      RECT 10.685 1.105 10.845 1.265 ;
      RECT 10.685 1.47 10.845 1.73 ;
      RECT 10.685 2.35 10.845 2.51 ;
      RECT 10.685 2.43 10.845 2.845 ;
      RECT 10.685 3.18 10.845 3.34 ;
      RECT 10.765 1.105 11.02 1.265 ;
      RECT 10.765 1.52 11.02 1.68 ;
      RECT 10.765 2.35 11.02 2.51 ;
      RECT 10.765 3.18 11.02 3.34 ;
      RECT 10.94 1.105 11.1 1.265 ;
      RECT 10.94 1.52 11.1 1.68 ;
      RECT 10.94 1.935 11.1 2.095 ;
      RECT 10.94 2.015 11.1 2.43 ;
      RECT 10.94 2.35 11.1 2.51 ;
      RECT 10.94 3.18 11.1 3.34 ;
      RECT 11.02 1.105 11.275 1.265 ;
      RECT 11.02 1.52 11.275 1.68 ;
      RECT 11.02 1.935 11.275 2.095 ;
      RECT 11.02 3.18 11.275 3.34 ;
      RECT 11.195 0.64 11.355 0.9 ;
      RECT 11.195 1.105 11.355 1.265 ;
      RECT 11.195 1.52 11.355 1.68 ;
      RECT 11.195 1.935 11.355 2.095 ;
      RECT 11.195 2.715 11.355 2.975 ;
      RECT 11.195 3.18 11.355 3.34 ;
      RECT 11.275 0.69 11.7 0.85 ;
      RECT 11.275 1.105 11.7 1.265 ;
      RECT 11.275 1.52 11.7 1.68 ;
      RECT 11.275 1.935 11.7 2.095 ;
      RECT 11.275 2.765 11.7 2.925 ;
      RECT 11.275 3.18 11.7 3.34 ;
      RECT 11.595 0.625 11.805 0.915 ;
      RECT 11.595 2.7 11.805 2.99 ;
      RECT 11.62 1.105 11.78 1.265 ;
      RECT 11.62 1.52 11.78 1.68 ;
      RECT 11.62 1.885 11.78 2.145 ;
      RECT 11.62 3.18 11.78 3.34 ;
      RECT 11.7 1.105 12.125 1.265 ;
      RECT 11.7 1.52 12.125 1.68 ;
      RECT 11.7 3.18 12.125 3.34 ;
      RECT 12.02 1.04 12.23 1.33 ;
      RECT 12.02 1.87 12.23 2.16 ;
      RECT 12.045 0.64 12.205 0.9 ;
      RECT 12.045 0.77 12.205 1.185 ;
      RECT 12.045 1.52 12.205 1.68 ;
      RECT 12.045 2.015 12.205 2.43 ;
      RECT 12.045 2.35 12.205 2.51 ;
      RECT 12.045 2.43 12.205 2.845 ;
      RECT 12.045 2.715 12.205 2.975 ;
      RECT 12.045 3.18 12.205 3.34 ;
      RECT 12.125 1.52 12.55 1.68 ;
      RECT 12.125 3.18 12.55 3.34 ;
      RECT 12.445 2.285 12.655 2.575 ;
      RECT 12.47 1.055 12.63 1.315 ;
      RECT 12.47 1.185 12.63 1.6 ;
      RECT 12.47 1.52 12.63 1.68 ;
      RECT 12.47 2.43 12.63 2.845 ;
      RECT 12.47 2.765 12.63 2.925 ;
      RECT 12.47 3.18 12.63 3.34 ;
      RECT 12.55 2.765 12.89 2.925 ;
      RECT 12.55 3.18 12.89 3.34 ;
      RECT 12.81 0.64 12.97 0.9 ;
      RECT 12.81 2.715 12.97 2.975 ;
      RECT 12.81 3.18 12.97 3.34 ;
      RECT 12.89 0.69 13.23 0.85 ;
      RECT 12.89 3.18 13.23 3.34 ;
      RECT 13.15 0.69 13.31 0.85 ;
      RECT 13.15 0.77 13.31 1.185 ;
      RECT 13.15 1.105 13.31 1.265 ;
      RECT 13.15 1.185 13.31 1.6 ;
      RECT 13.15 1.52 13.31 1.68 ;
      RECT 13.15 1.6 13.31 2.015 ;
      RECT 13.15 1.935 13.31 2.095 ;
      RECT 13.15 2.015 13.31 2.43 ;
      RECT 13.15 2.35 13.31 2.51 ;
      RECT 13.15 2.43 13.31 2.845 ;
      RECT 13.15 2.765 13.31 2.925 ;
      RECT 13.15 3.18 13.31 3.34 ;
      RECT 13.23 0.69 13.57 0.85 ;
      RECT 13.23 2.765 13.57 2.925 ;
      RECT 13.23 3.18 13.57 3.34 ;
      RECT 13.49 0.64 13.65 0.9 ;
      RECT 13.49 2.715 13.65 2.975 ;
      RECT 13.49 2.845 13.65 3.26 ;
      RECT 13.49 3.18 13.65 3.34 ;
      RECT 13.975 0.625 14.185 0.915 ;
      RECT 14 0.77 14.16 1.185 ;
      RECT 14 1.105 14.16 1.265 ;
      RECT 14 1.885 14.16 2.145 ;
      RECT 14.08 1.105 14.335 1.265 ;
      RECT 14.08 1.935 14.335 2.095 ;
      RECT 14.255 1.105 14.415 1.265 ;
      RECT 14.255 1.935 14.415 2.095 ;
      RECT 14.335 1.105 14.59 1.265 ;
      RECT 14.335 1.935 14.59 2.095 ;
      RECT 14.51 1.105 14.67 1.265 ;
      RECT 14.51 1.185 14.67 1.6 ;
      RECT 14.51 1.52 14.67 1.68 ;
      RECT 14.51 1.6 14.67 2.015 ;
      RECT 14.51 1.935 14.67 2.095 ;
      RECT 14.59 1.105 14.93 1.265 ;
      RECT 14.59 1.935 14.93 2.095 ;
      RECT 14.85 0.69 15.01 0.85 ;
      RECT 14.85 0.77 15.01 1.185 ;
      RECT 14.85 1.105 15.01 1.265 ;
      RECT 14.85 1.935 15.01 2.095 ;
      RECT 14.93 0.69 15.27 0.85 ;
      RECT 14.93 1.935 15.27 2.095 ;
      RECT 15.19 0.64 15.35 0.9 ;
      RECT 15.19 1.935 15.35 2.095 ;
      RECT 15.19 2.015 15.35 2.43 ;
      RECT 15.19 2.35 15.35 2.51 ;
      RECT 15.19 2.43 15.35 2.845 ;
      RECT 15.19 2.715 15.35 2.975 ;
      RECT 15.19 2.845 15.35 3.26 ;
      RECT 15.19 3.18 15.35 3.34 ;
      RECT 15.27 3.18 15.61 3.34 ;
      RECT 15.53 3.18 15.69 3.34 ;
      RECT 15.61 3.18 15.95 3.34 ;
      RECT 15.87 3.18 16.03 3.34 ;
      RECT 15.95 3.18 16.375 3.34 ;
      RECT 16.27 0.625 16.48 0.915 ;
      RECT 16.27 2.7 16.48 2.99 ;
      RECT 16.295 0.77 16.455 1.185 ;
      RECT 16.295 1.055 16.455 1.315 ;
      RECT 16.295 2.845 16.455 3.26 ;
      RECT 16.295 3.18 16.455 3.34 ;
      RECT 17.06 1.885 17.22 2.145 ;
      RECT 17.14 1.885 17.48 2.145 ;
      RECT 17.375 1.87 17.585 2.16 ;
    LAYER Metal2 ;
      RECT 0.12 1.5 0.43 1.7 ;
      RECT 0.175 1.085 0.375 1.285 ;
      RECT 0.175 1.185 0.375 1.6 ;
      RECT 0.275 1.085 0.56 1.285 ;
      RECT 0.46 1.085 0.66 1.285 ;
      RECT 0.56 1.085 0.93 1.285 ;
      RECT 0.775 1.5 1.085 1.7 ;
      RECT 0.775 2.33 1.085 2.53 ;
      RECT 0.83 1.085 1.03 1.285 ;
      RECT 0.83 1.6 1.03 2.015 ;
      RECT 0.83 1.915 1.03 2.115 ;
      RECT 0.83 2.015 1.03 2.43 ;
      RECT 0.83 2.43 1.03 2.845 ;
      RECT 0.83 2.745 1.03 2.945 ;
      RECT 0.93 1.085 1.225 1.285 ;
      RECT 0.93 1.5 1.225 1.7 ;
      RECT 0.93 2.745 1.225 2.945 ;
      RECT 1.125 1.085 1.325 1.285 ;
      RECT 1.125 1.5 1.325 1.7 ;
      RECT 1.125 2.745 1.325 2.945 ;
      RECT 1.225 1.085 1.525 1.285 ;
      RECT 1.225 1.5 1.525 1.7 ;
      RECT 1.225 2.745 1.525 2.945 ;
      RECT 1.37 1.5 1.68 1.7 ;
      RECT 1.37 2.33 1.68 2.53 ;
      RECT 1.425 0.67 1.625 0.87 ;
      RECT 1.425 0.77 1.625 1.185 ;
      RECT 1.425 1.085 1.625 1.285 ;
      RECT 1.425 1.6 1.625 2.015 ;
      RECT 1.425 1.915 1.625 2.115 ;
      RECT 1.425 2.745 1.625 2.945 ;
      RECT 1.525 0.67 1.895 0.87 ;
      RECT 1.525 1.915 1.895 2.115 ;
      RECT 1.525 2.33 1.895 2.53 ;
      RECT 1.525 2.745 1.895 2.945 ;
      RECT 1.795 0.67 1.995 0.87 ;
      RECT 1.795 1.915 1.995 2.115 ;
      RECT 1.795 2.33 1.995 2.53 ;
      RECT 1.795 2.745 1.995 2.945 ;
      RECT 1.895 0.67 2.18 0.87 ;
      RECT 1.895 1.915 2.18 2.115 ;
      RECT 1.895 2.33 2.18 2.53 ;
      RECT 1.895 2.745 2.18 2.945 ;
      RECT 2.08 0.67 2.28 0.87 ;
      RECT 2.08 1.915 2.28 2.115 ;
      RECT 2.08 2.33 2.28 2.53 ;
      RECT 2.08 2.745 2.28 2.945 ;
      RECT 2.18 0.67 2.52 0.87 ;
      RECT 2.18 1.915 2.52 2.115 ;
      RECT 2.18 2.33 2.52 2.53 ;
      RECT 2.18 2.745 2.52 2.945 ;
      RECT 2.42 0.67 2.62 0.87 ;
      RECT 2.42 1.5 2.62 1.7 ;
      RECT 2.42 1.6 2.62 2.015 ;
      RECT 2.42 1.915 2.62 2.115 ;
      RECT 2.42 2.33 2.62 2.53 ;
      RECT 2.42 2.745 2.62 2.945 ;
      RECT 2.52 0.67 2.86 0.87 ;
      RECT 2.52 1.5 2.86 1.7 ;
      RECT 2.52 2.33 2.86 2.53 ;
      RECT 2.52 2.745 2.86 2.945 ;
      RECT 2.76 0.67 2.96 0.87 ;
      RECT 2.76 1.5 2.96 1.7 ;
      RECT 2.76 2.33 2.96 2.53 ;
      RECT 2.76 2.745 2.96 2.945 ;
      RECT 2.86 0.67 3.2 0.87 ;
      RECT 2.86 1.5 3.2 1.7 ;
      RECT 2.86 2.33 3.2 2.53 ;
      RECT 2.86 2.745 3.2 2.945 ;
      RECT 3.1 0.67 3.3 0.87 ;
      RECT 3.1 1.5 3.3 1.7 ;
      RECT 3.1 2.33 3.3 2.53 ;
      RECT 3.1 2.745 3.3 2.945 ;
      RECT 3.2 0.67 3.54 0.87 ;
      RECT 3.2 1.5 3.54 1.7 ;
      RECT 3.2 2.33 3.54 2.53 ;
      RECT 3.2 2.745 3.54 2.945 ;
      RECT 3.385 1.5 3.695 1.7 ;
      RECT 3.385 2.33 3.695 2.53 ;
      RECT 3.44 0.67 3.64 0.87 ;
      RECT 3.44 2.745 3.64 2.945 ;
      RECT 3.54 0.67 3.795 0.87 ;
      RECT 3.54 2.745 3.795 2.945 ;
      RECT 3.695 0.67 3.895 0.87 ;
      RECT 3.695 2.745 3.895 2.945 ;
      RECT 3.795 0.67 4.05 0.87 ;
      RECT 3.795 2.745 4.05 2.945 ;
      RECT 3.95 0.67 4.15 0.87 ;
      RECT 3.95 0.77 4.15 1.185 ;
      RECT 3.95 1.085 4.15 1.285 ;
      RECT 3.95 1.185 4.15 1.6 ;
      RECT 3.95 1.5 4.15 1.7 ;
      RECT 3.95 2.745 4.15 2.945 ;
      RECT 4.05 0.67 4.39 0.87 ;
      RECT 4.05 1.5 4.39 1.7 ;
      RECT 4.05 2.745 4.39 2.945 ;
      RECT 4.235 0.67 4.545 0.87 ;
      RECT 4.235 2.745 4.545 2.945 ;
      RECT 4.29 1.5 4.49 1.7 ;
      RECT 4.39 1.5 4.815 1.7 ;
      RECT 4.39 2.745 4.815 2.945 ;
      RECT 4.715 1.5 4.915 1.7 ;
      RECT 4.715 2.745 4.915 2.945 ;
      RECT 4.815 1.5 5.24 1.7 ;
      RECT 4.815 2.745 5.24 2.945 ;
      RECT 5.14 1.5 5.34 1.7 ;
      RECT 5.14 2.745 5.34 2.945 ;
      RECT 5.24 1.5 5.665 1.7 ;
      RECT 5.24 2.745 5.665 2.945 ;
      RECT 5.565 1.5 5.765 1.7 ;
      RECT 5.565 2.745 5.765 2.945 ;
      RECT 5.665 1.5 6.09 1.7 ;
      RECT 5.665 2.745 6.09 2.945 ;
      RECT 5.935 1.085 6.245 1.285 ;
      RECT 5.99 1.5 6.19 1.7 ;
      RECT 5.99 2.745 6.19 2.945 ;
      RECT 6.09 1.085 6.43 1.285 ;
      RECT 6.09 1.5 6.43 1.7 ;
      RECT 6.09 2.745 6.43 2.945 ;
      RECT 6.33 0.67 6.53 0.87 ;
      RECT 6.33 0.77 6.53 1.185 ;
      RECT 6.33 1.085 6.53 1.285 ;
      RECT 6.33 1.5 6.53 1.7 ;
      RECT 6.33 2.745 6.53 2.945 ;
      RECT 6.43 0.67 6.77 0.87 ;
      RECT 6.43 1.5 6.77 1.7 ;
      RECT 6.43 2.745 6.77 2.945 ;
      RECT 6.615 1.5 6.925 1.7 ;
      RECT 6.67 0.67 6.87 0.87 ;
      RECT 6.67 2.745 6.87 2.945 ;
      RECT 6.77 0.67 7.11 0.87 ;
      RECT 6.77 2.745 7.11 2.945 ;
      RECT 6.955 1.085 7.265 1.285 ;
      RECT 7.01 0.67 7.21 0.87 ;
      RECT 7.01 2.745 7.21 2.945 ;
      RECT 7.11 0.67 7.365 0.87 ;
      RECT 7.11 1.085 7.365 1.285 ;
      RECT 7.11 2.745 7.365 2.945 ;
      RECT 7.265 0.67 7.465 0.87 ;
      RECT 7.265 1.085 7.465 1.285 ;
      RECT 7.265 1.185 7.465 1.6 ;
      RECT 7.265 1.5 7.465 1.7 ;
      RECT 7.265 1.6 7.465 2.015 ;
      RECT 7.265 1.915 7.465 2.115 ;
      RECT 7.265 2.015 7.465 2.43 ;
      RECT 7.265 2.33 7.465 2.53 ;
      RECT 7.265 2.745 7.465 2.945 ;
      RECT 7.365 0.67 7.62 0.87 ;
      RECT 7.365 1.915 7.62 2.115 ;
      RECT 7.365 2.33 7.62 2.53 ;
      RECT 7.365 2.745 7.62 2.945 ;
      RECT 7.465 2.33 7.775 2.53 ;
      RECT 7.52 0.67 7.72 0.87 ;
      RECT 7.52 1.915 7.72 2.115 ;
      RECT 7.52 2.745 7.72 2.945 ;
      RECT 7.62 0.67 7.96 0.87 ;
      RECT 7.62 1.915 7.96 2.115 ;
      RECT 7.62 2.745 7.96 2.945 ;
      RECT 7.86 0.67 8.06 0.87 ;
      RECT 7.86 1.915 8.06 2.115 ;
      RECT 7.86 2.745 8.06 2.945 ;
      RECT 7.96 0.67 8.3 0.87 ;
      RECT 7.96 1.915 8.3 2.115 ;
      RECT 7.96 2.745 8.3 2.945 ;
      RECT 8.145 1.085 8.455 1.285 ;
      RECT 8.145 2.33 8.455 2.53 ;
      RECT 8.2 0.67 8.4 0.87 ;
      RECT 8.2 1.915 8.4 2.115 ;
      RECT 8.2 2.43 8.4 2.845 ;
      RECT 8.2 2.745 8.4 2.945 ;
      RECT 8.3 0.67 8.725 0.87 ;
      RECT 8.3 1.085 8.725 1.285 ;
      RECT 8.3 1.915 8.725 2.115 ;
      RECT 8.625 0.67 8.825 0.87 ;
      RECT 8.625 1.085 8.825 1.285 ;
      RECT 8.625 1.915 8.825 2.115 ;
      RECT 8.725 0.67 8.98 0.87 ;
      RECT 8.725 1.085 8.98 1.285 ;
      RECT 8.725 1.915 8.98 2.115 ;
      RECT 8.88 0.67 9.08 0.87 ;
      RECT 8.88 1.085 9.08 1.285 ;
      RECT 8.88 1.915 9.08 2.115 ;
      RECT 8.98 0.67 9.235 0.87 ;
      RECT 8.98 1.085 9.235 1.285 ;
      RECT 8.98 1.915 9.235 2.115 ;
      RECT 9.08 1.5 9.39 1.7 ;
      RECT 9.135 0.67 9.335 0.87 ;
      RECT 9.135 1.085 9.335 1.285 ;
      RECT 9.135 1.185 9.335 1.6 ;
      RECT 9.135 1.915 9.335 2.115 ;
      RECT 9.135 2.015 9.335 2.43 ;
      RECT 9.135 2.33 9.335 2.53 ;
      RECT 9.135 2.43 9.335 2.845 ;
      RECT 9.135 2.745 9.335 2.945 ;
      RECT 9.235 0.67 9.49 0.87 ;
      RECT 9.235 2.745 9.49 2.945 ;
      RECT 9.39 0.67 9.59 0.87 ;
      RECT 9.39 2.745 9.59 2.945 ;
      RECT 9.49 0.67 9.745 0.87 ;
      RECT 9.49 2.745 9.745 2.945 ;
      RECT 9.59 1.085 9.9 1.285 ;
      RECT 9.59 2.745 9.9 2.945 ;
      RECT 9.645 0.67 9.845 0.87 ;
      RECT 9.645 1.185 9.845 1.6 ;
      RECT 9.645 1.5 9.845 1.7 ;
      RECT 9.645 1.6 9.845 2.015 ;
      RECT 9.645 1.915 9.845 2.115 ;
      RECT 9.645 2.015 9.845 2.43 ;
      RECT 9.645 2.33 9.845 2.53 ;
      RECT 9.745 0.67 10 0.87 ;
      RECT 9.745 2.33 10 2.53 ;
      RECT 9.745 2.745 10 2.945 ;
      RECT 9.9 0.67 10.1 0.87 ;
      RECT 9.9 2.33 10.1 2.53 ;
      RECT 9.9 2.745 10.1 2.945 ;
      RECT 10 0.67 10.255 0.87 ;
      RECT 10 2.33 10.255 2.53 ;
      RECT 10 2.745 10.255 2.945 ;
      RECT 10.1 2.33 10.41 2.53 ;
      RECT 10.155 0.67 10.355 0.87 ;
      RECT 10.155 0.77 10.355 1.185 ;
      RECT 10.155 1.085 10.355 1.285 ;
      RECT 10.155 1.185 10.355 1.6 ;
      RECT 10.155 1.5 10.355 1.7 ;
      RECT 10.155 1.6 10.355 2.015 ;
      RECT 10.155 1.915 10.355 2.115 ;
      RECT 10.155 2.745 10.355 2.945 ;
      RECT 10.255 1.915 10.51 2.115 ;
      RECT 10.255 2.745 10.51 2.945 ;
      RECT 10.41 1.915 10.61 2.115 ;
      RECT 10.41 2.745 10.61 2.945 ;
      RECT 10.51 1.915 10.765 2.115 ;
      RECT 10.51 2.745 10.765 2.945 ;
      RECT 10.61 0.67 10.92 0.87 ;
      RECT 10.61 2.745 10.92 2.945 ;
      RECT 10.665 0.77 10.865 1.185 ;
      RECT 10.665 1.085 10.865 1.285 ;
      RECT 10.665 1.185 10.865 1.6 ;
      RECT 10.665 1.5 10.865 1.7 ;
      RECT 10.665 1.915 10.865 2.115 ;
      RECT 10.765 1.5 11.02 1.7 ;
      RECT 10.765 1.915 11.02 2.115 ;
      RECT 10.92 1.5 11.12 1.7 ;
      RECT 10.92 1.915 11.12 2.115 ;
      RECT 11.02 1.5 11.275 1.7 ;
      RECT 11.02 1.915 11.275 2.115 ;
      RECT 11.175 1.5 11.375 1.7 ;
      RECT 11.175 1.915 11.375 2.115 ;
      RECT 11.175 2.015 11.375 2.43 ;
      RECT 11.175 2.33 11.375 2.53 ;
      RECT 11.275 1.5 11.7 1.7 ;
      RECT 11.275 2.33 11.7 2.53 ;
      RECT 11.545 0.67 11.855 0.87 ;
      RECT 11.545 2.745 11.855 2.945 ;
      RECT 11.6 1.5 11.8 1.7 ;
      RECT 11.6 2.33 11.8 2.53 ;
      RECT 11.7 0.67 12.125 0.87 ;
      RECT 11.7 1.5 12.125 1.7 ;
      RECT 11.7 2.33 12.125 2.53 ;
      RECT 11.7 2.745 12.125 2.945 ;
      RECT 11.97 1.085 12.28 1.285 ;
      RECT 11.97 1.915 12.28 2.115 ;
      RECT 12.025 0.67 12.225 0.87 ;
      RECT 12.025 1.5 12.225 1.7 ;
      RECT 12.025 1.6 12.225 2.015 ;
      RECT 12.025 2.33 12.225 2.53 ;
      RECT 12.025 2.745 12.225 2.945 ;
      RECT 12.125 0.67 12.55 0.87 ;
      RECT 12.125 1.085 12.55 1.285 ;
      RECT 12.125 1.915 12.55 2.115 ;
      RECT 12.125 2.33 12.55 2.53 ;
      RECT 12.125 2.745 12.55 2.945 ;
      RECT 12.395 2.33 12.705 2.53 ;
      RECT 12.45 0.67 12.65 0.87 ;
      RECT 12.45 1.085 12.65 1.285 ;
      RECT 12.45 1.185 12.65 1.6 ;
      RECT 12.45 1.5 12.65 1.7 ;
      RECT 12.45 1.915 12.65 2.115 ;
      RECT 12.45 2.745 12.65 2.945 ;
      RECT 12.55 0.67 12.89 0.87 ;
      RECT 12.55 1.5 12.89 1.7 ;
      RECT 12.55 1.915 12.89 2.115 ;
      RECT 12.55 2.745 12.89 2.945 ;
      RECT 12.79 0.67 12.99 0.87 ;
      RECT 12.79 1.5 12.99 1.7 ;
      RECT 12.79 1.915 12.99 2.115 ;
      RECT 12.79 2.745 12.99 2.945 ;
      RECT 12.89 0.67 13.23 0.87 ;
      RECT 12.89 1.5 13.23 1.7 ;
      RECT 12.89 1.915 13.23 2.115 ;
      RECT 12.89 2.745 13.23 2.945 ;
      RECT 13.13 0.67 13.33 0.87 ;
      RECT 13.13 1.5 13.33 1.7 ;
      RECT 13.13 1.915 13.33 2.115 ;
      RECT 13.13 2.745 13.33 2.945 ;
      RECT 13.23 0.67 13.57 0.87 ;
      RECT 13.23 1.5 13.57 1.7 ;
      RECT 13.23 1.915 13.57 2.115 ;
      RECT 13.23 2.745 13.57 2.945 ;
      RECT 13.47 0.67 13.67 0.87 ;
      RECT 13.47 1.5 13.67 1.7 ;
      RECT 13.47 1.915 13.67 2.115 ;
      RECT 13.47 2.745 13.67 2.945 ;
      RECT 13.57 0.67 13.825 0.87 ;
      RECT 13.57 1.5 13.825 1.7 ;
      RECT 13.57 1.915 13.825 2.115 ;
      RECT 13.57 2.745 13.825 2.945 ;
      RECT 13.725 0.67 13.925 0.87 ;
      RECT 13.725 1.5 13.925 1.7 ;
      RECT 13.725 1.915 13.925 2.115 ;
      RECT 13.725 2.745 13.925 2.945 ;
      RECT 13.825 0.67 14.08 0.87 ;
      RECT 13.825 1.5 14.08 1.7 ;
      RECT 13.825 1.915 14.08 2.115 ;
      RECT 13.825 2.745 14.08 2.945 ;
      RECT 13.925 0.67 14.235 0.87 ;
      RECT 13.98 1.085 14.18 1.285 ;
      RECT 13.98 1.185 14.18 1.6 ;
      RECT 13.98 1.5 14.18 1.7 ;
      RECT 13.98 1.915 14.18 2.115 ;
      RECT 13.98 2.745 14.18 2.945 ;
      RECT 14.08 1.085 14.335 1.285 ;
      RECT 14.08 1.915 14.335 2.115 ;
      RECT 14.08 2.745 14.335 2.945 ;
      RECT 14.235 1.085 14.435 1.285 ;
      RECT 14.235 1.915 14.435 2.115 ;
      RECT 14.235 2.745 14.435 2.945 ;
      RECT 14.335 1.085 14.59 1.285 ;
      RECT 14.335 1.915 14.59 2.115 ;
      RECT 14.335 2.745 14.59 2.945 ;
      RECT 14.49 0.67 14.69 0.87 ;
      RECT 14.49 0.77 14.69 1.185 ;
      RECT 14.49 1.085 14.69 1.285 ;
      RECT 14.49 1.915 14.69 2.115 ;
      RECT 14.49 2.745 14.69 2.945 ;
      RECT 14.59 0.67 14.93 0.87 ;
      RECT 14.59 1.915 14.93 2.115 ;
      RECT 14.59 2.745 14.93 2.945 ;
      RECT 14.83 0.67 15.03 0.87 ;
      RECT 14.83 1.915 15.03 2.115 ;
      RECT 14.83 2.745 15.03 2.945 ;
      RECT 14.93 0.67 15.27 0.87 ;
      RECT 14.93 1.915 15.27 2.115 ;
      RECT 14.93 2.745 15.27 2.945 ;
      RECT 15.17 0.67 15.37 0.87 ;
      RECT 15.17 1.915 15.37 2.115 ;
      RECT 15.17 2.745 15.37 2.945 ;
      RECT 15.27 0.67 15.61 0.87 ;
      RECT 15.27 1.915 15.61 2.115 ;
      RECT 15.27 2.745 15.61 2.945 ;
      RECT 15.51 0.67 15.71 0.87 ;
      RECT 15.51 1.915 15.71 2.115 ;
      RECT 15.51 2.015 15.71 2.43 ;
      RECT 15.51 2.33 15.71 2.53 ;
      RECT 15.51 2.745 15.71 2.945 ;
      RECT 15.61 0.67 15.95 0.87 ;
      RECT 15.61 2.33 15.95 2.53 ;
      RECT 15.61 2.745 15.95 2.945 ;
      RECT 15.85 0.67 16.05 0.87 ;
      RECT 15.85 2.33 16.05 2.53 ;
      RECT 15.85 2.745 16.05 2.945 ;
      RECT 15.95 0.67 16.375 0.87 ;
      RECT 15.95 2.33 16.375 2.53 ;
      RECT 15.95 2.745 16.375 2.945 ;
      RECT 16.22 0.67 16.53 0.87 ;
      RECT 16.22 2.745 16.53 2.945 ;
      RECT 16.275 2.33 16.475 2.53 ;
      RECT 16.375 2.33 16.8 2.53 ;
      RECT 16.7 2.33 16.9 2.53 ;
      RECT 16.8 2.33 17.14 2.53 ;
      RECT 17.04 1.915 17.24 2.115 ;
      RECT 17.04 2.015 17.24 2.43 ;
      RECT 17.04 2.33 17.24 2.53 ;
      RECT 17.14 1.915 17.48 2.115 ;
      RECT 17.325 1.915 17.635 2.115 ;
  END
END su_fa_1

END LIBRARY
