VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO su_xnx2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN su_xnx2_1 0 0 ;
  SIZE 7.2 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.885 2.35 6.045 2.51 ;
        RECT 5.965 2.35 6.25 2.51 ;
        RECT 6.17 2.35 6.33 2.51 ;
        RECT 6.25 2.35 6.59 2.51 ;
        RECT 6.51 2.35 6.67 2.51 ;
        RECT 6.59 2.35 6.93 2.51 ;
        RECT 6.85 0.64 7.01 0.9 ;
        RECT 6.85 0.77 7.01 1.185 ;
        RECT 6.85 1.105 7.01 1.265 ;
        RECT 6.85 1.185 7.01 1.6 ;
        RECT 6.85 1.52 7.01 1.68 ;
        RECT 6.85 1.6 7.01 2.015 ;
        RECT 6.85 1.935 7.01 2.095 ;
        RECT 6.85 2.015 7.01 2.43 ;
        RECT 6.85 2.35 7.01 2.51 ;
        RECT 6.85 2.43 7.01 2.845 ;
        RECT 6.85 2.715 7.01 2.975 ;
    END
  END X
  PIN XN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.87 1.105 4.03 1.265 ;
        RECT 3.95 1.105 4.32 1.265 ;
        RECT 4.24 1.105 4.4 1.265 ;
        RECT 4.32 1.105 4.66 1.265 ;
        RECT 4.58 1.105 4.74 1.265 ;
        RECT 4.66 1.105 5 1.265 ;
        RECT 4.92 0.64 5.08 0.9 ;
        RECT 4.92 0.77 5.08 1.185 ;
        RECT 4.92 1.105 5.08 1.265 ;
        RECT 4.92 1.185 5.08 1.6 ;
        RECT 4.92 1.52 5.08 1.68 ;
        RECT 4.92 1.6 5.08 2.015 ;
        RECT 4.92 1.935 5.08 2.095 ;
        RECT 4.92 2.015 5.08 2.43 ;
        RECT 4.92 2.35 5.08 2.51 ;
        RECT 4.92 2.43 5.08 2.845 ;
        RECT 4.92 2.715 5.08 2.975 ;
    END
  END XN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.885 1.47 2.045 1.73 ;
        RECT 1.965 1.52 2.305 1.68 ;
        RECT 2.225 1.52 2.385 1.68 ;
        RECT 2.305 1.52 2.645 1.68 ;
        RECT 2.565 1.52 2.725 1.68 ;
        RECT 2.645 1.52 2.985 1.68 ;
        RECT 2.905 1.52 3.065 1.68 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.61 1.885 0.77 2.145 ;
        RECT 0.69 1.935 1.115 2.095 ;
        RECT 1.035 1.935 1.195 2.095 ;
        RECT 1.115 1.935 1.455 2.095 ;
        RECT 1.375 1.935 1.535 2.095 ;
        RECT 1.455 1.935 1.71 2.095 ;
        RECT 1.63 1.935 1.79 2.095 ;
        RECT 1.71 1.935 1.965 2.095 ;
        RECT 1.885 1.935 2.045 2.095 ;
        RECT 1.965 1.935 2.305 2.095 ;
        RECT 2.225 1.935 2.385 2.095 ;
        RECT 2.305 1.935 2.645 2.095 ;
        RECT 2.565 1.885 2.725 2.145 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.2 4 ;
        RECT 1.63 2.715 1.79 2.975 ;
        RECT 1.63 2.845 1.79 3.26 ;
        RECT 1.63 3.18 1.79 3.34 ;
        RECT 1.63 3.26 1.79 3.78 ;
        RECT 4.24 2.715 4.4 2.975 ;
        RECT 4.24 2.845 4.4 3.26 ;
        RECT 4.24 3.18 4.4 3.34 ;
        RECT 4.24 3.26 4.4 3.78 ;
        RECT 6.17 2.715 6.33 2.975 ;
        RECT 6.17 2.845 6.33 3.26 ;
        RECT 6.17 3.18 6.33 3.34 ;
        RECT 6.17 3.26 6.33 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 1.63 0 1.79 0.77 ;
        RECT 1.63 0.64 1.79 0.9 ;
        RECT 4.24 0 4.4 0.77 ;
        RECT 4.24 0.64 4.4 0.9 ;
        RECT 6.17 0 6.33 0.77 ;
        RECT 6.17 0.64 6.33 0.9 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.16 1.04 0.37 1.33 ;
      RECT 0.185 0.64 0.345 0.9 ;
      RECT 0.185 0.77 0.345 1.185 ;
      RECT 0.185 1.52 0.345 1.68 ;
      RECT 0.185 1.6 0.345 2.015 ;
      RECT 0.185 1.935 0.345 2.095 ;
      RECT 0.185 2.015 0.345 2.43 ;
      RECT 0.185 2.35 0.345 2.51 ;
      RECT 0.185 2.715 0.345 2.975 ;
      RECT 0.265 1.52 0.69 1.68 ;
      RECT 0.265 2.35 0.69 2.51 ;
      RECT 0.265 2.765 0.69 2.925 ;
      RECT 0.585 2.7 0.795 2.99 ;
      RECT 0.61 0.69 0.77 0.85 ;
      RECT 0.61 0.77 0.77 1.185 ;
      RECT 0.61 1.105 0.77 1.265 ;
      RECT 0.61 1.185 0.77 1.6 ;
      RECT 0.61 1.52 0.77 1.68 ;
      RECT 0.61 2.35 0.77 2.51 ;
      RECT 0.69 0.69 1.115 0.85 ;
      RECT 0.69 2.35 1.115 2.51 ;
      RECT 1.01 1.455 1.22 1.745 ;
      RECT 1.035 0.64 1.195 0.9 ;
      RECT 1.035 2.35 1.195 2.51 ;
      RECT 1.035 2.43 1.195 2.845 ;
      RECT 1.035 2.715 1.195 2.975 ;
      RECT 1.115 1.47 1.455 1.73 ;
      RECT 1.375 1.47 1.535 1.73 ;
      RECT 2.2 1.04 2.41 1.33 ;
      RECT 2.2 2.285 2.41 2.575 ;
      RECT 2.225 0.64 2.385 0.9 ;
      RECT 2.225 0.77 2.385 1.185 ;
      RECT 2.225 2.43 2.385 2.845 ;
      RECT 2.225 2.715 2.385 2.975 ;
      RECT 2.905 0.64 3.065 0.9 ;
      RECT 2.905 0.77 3.065 1.185 ;
      RECT 2.905 1.105 3.065 1.265 ;
      RECT 2.905 2.715 3.065 2.975 ;
      RECT 2.985 1.105 3.28 1.265 ;
      RECT 2.985 2.765 3.28 2.925 ;
      RECT 3.175 1.87 3.385 2.16 ;
      RECT 3.2 1.105 3.36 1.265 ;
      RECT 3.2 2.765 3.36 2.925 ;
      RECT 3.28 1.105 3.58 1.265 ;
      RECT 3.28 1.935 3.58 2.095 ;
      RECT 3.28 2.765 3.58 2.925 ;
      RECT 3.5 0.64 3.66 0.9 ;
      RECT 3.5 1.105 3.66 1.265 ;
      RECT 3.5 1.185 3.66 1.6 ;
      RECT 3.5 1.52 3.66 1.68 ;
      RECT 3.5 1.935 3.66 2.095 ;
      RECT 3.5 2.715 3.66 2.975 ;
      RECT 3.58 0.69 3.95 0.85 ;
      RECT 3.58 1.52 3.95 1.68 ;
      RECT 3.58 1.935 3.95 2.095 ;
      RECT 3.58 2.765 3.95 2.925 ;
      RECT 3.845 0.625 4.055 0.915 ;
      RECT 3.845 2.7 4.055 2.99 ;
      RECT 3.87 1.52 4.03 1.68 ;
      RECT 3.87 1.6 4.03 2.015 ;
      RECT 3.87 1.885 4.03 2.145 ;
      RECT 3.95 1.935 4.32 2.095 ;
      RECT 4.24 1.935 4.4 2.095 ;
      RECT 4.32 1.935 4.66 2.095 ;
      RECT 4.58 1.885 4.74 2.145 ;
      RECT 4.58 2.015 4.74 2.43 ;
      RECT 4.58 2.35 4.74 2.51 ;
      RECT 4.58 2.43 4.74 2.845 ;
      RECT 4.58 2.765 4.74 2.925 ;
      RECT 4.58 2.845 4.74 3.26 ;
      RECT 4.58 3.18 4.74 3.34 ;
      RECT 4.66 3.18 5 3.34 ;
      RECT 4.92 3.18 5.08 3.34 ;
      RECT 5 3.18 5.295 3.34 ;
      RECT 5.215 3.18 5.375 3.34 ;
      RECT 5.295 3.18 5.595 3.34 ;
      RECT 5.515 0.64 5.675 0.9 ;
      RECT 5.515 0.77 5.675 1.185 ;
      RECT 5.515 1.105 5.675 1.265 ;
      RECT 5.515 1.185 5.675 1.6 ;
      RECT 5.515 1.52 5.675 1.68 ;
      RECT 5.515 1.6 5.675 2.015 ;
      RECT 5.515 1.935 5.675 2.095 ;
      RECT 5.515 2.015 5.675 2.43 ;
      RECT 5.515 2.35 5.675 2.51 ;
      RECT 5.515 2.43 5.675 2.845 ;
      RECT 5.515 2.715 5.675 2.975 ;
      RECT 5.515 2.845 5.675 3.26 ;
      RECT 5.515 3.18 5.675 3.34 ;
      RECT 5.885 1.47 6.045 1.73 ;
      RECT 5.965 1.47 6.25 1.73 ;
      RECT 6.145 1.455 6.355 1.745 ;
      RECT 6.25 1.47 6.59 1.73 ;
      RECT 6.51 1.47 6.67 1.73 ;
    LAYER Metal2 ;
      RECT 0.11 1.085 0.42 1.285 ;
      RECT 0.165 0.67 0.365 0.87 ;
      RECT 0.165 0.77 0.365 1.185 ;
      RECT 0.165 1.5 0.365 1.7 ;
      RECT 0.165 1.6 0.365 2.015 ;
      RECT 0.165 1.915 0.365 2.115 ;
      RECT 0.165 2.015 0.365 2.43 ;
      RECT 0.165 2.33 0.365 2.53 ;
      RECT 0.265 0.67 0.69 0.87 ;
      RECT 0.265 1.5 0.69 1.7 ;
      RECT 0.265 2.33 0.69 2.53 ;
      RECT 0.535 2.745 0.845 2.945 ;
      RECT 0.59 0.67 0.79 0.87 ;
      RECT 0.59 1.5 0.79 1.7 ;
      RECT 0.59 2.33 0.79 2.53 ;
      RECT 0.69 0.67 1.115 0.87 ;
      RECT 0.69 1.5 1.115 1.7 ;
      RECT 0.69 2.33 1.115 2.53 ;
      RECT 0.69 2.745 1.115 2.945 ;
      RECT 0.96 1.5 1.27 1.7 ;
      RECT 1.015 0.67 1.215 0.87 ;
      RECT 1.015 1.085 1.215 1.285 ;
      RECT 1.015 1.185 1.215 1.6 ;
      RECT 1.015 2.33 1.215 2.53 ;
      RECT 1.015 2.745 1.215 2.945 ;
      RECT 1.115 0.67 1.455 0.87 ;
      RECT 1.115 1.085 1.455 1.285 ;
      RECT 1.115 2.33 1.455 2.53 ;
      RECT 1.115 2.745 1.455 2.945 ;
      RECT 1.355 0.67 1.555 0.87 ;
      RECT 1.355 1.085 1.555 1.285 ;
      RECT 1.355 2.33 1.555 2.53 ;
      RECT 1.355 2.745 1.555 2.945 ;
      RECT 1.455 0.67 1.71 0.87 ;
      RECT 1.455 1.085 1.71 1.285 ;
      RECT 1.455 2.33 1.71 2.53 ;
      RECT 1.455 2.745 1.71 2.945 ;
      RECT 1.61 0.67 1.81 0.87 ;
      RECT 1.61 1.085 1.81 1.285 ;
      RECT 1.61 2.33 1.81 2.53 ;
      RECT 1.61 2.745 1.81 2.945 ;
      RECT 1.71 0.67 1.965 0.87 ;
      RECT 1.71 1.085 1.965 1.285 ;
      RECT 1.71 2.33 1.965 2.53 ;
      RECT 1.71 2.745 1.965 2.945 ;
      RECT 1.865 0.67 2.065 0.87 ;
      RECT 1.865 1.085 2.065 1.285 ;
      RECT 1.865 2.33 2.065 2.53 ;
      RECT 1.865 2.745 2.065 2.945 ;
      RECT 1.965 0.67 2.305 0.87 ;
      RECT 1.965 1.085 2.305 1.285 ;
      RECT 1.965 2.33 2.305 2.53 ;
      RECT 1.965 2.745 2.305 2.945 ;
      RECT 2.15 1.085 2.46 1.285 ;
      RECT 2.15 2.33 2.46 2.53 ;
      RECT 2.205 0.67 2.405 0.87 ;
      RECT 2.205 2.745 2.405 2.945 ;
      RECT 2.305 0.67 2.645 0.87 ;
      RECT 2.305 2.745 2.645 2.945 ;
      RECT 2.545 0.67 2.745 0.87 ;
      RECT 2.545 2.745 2.745 2.945 ;
      RECT 2.645 0.67 2.985 0.87 ;
      RECT 2.645 2.745 2.985 2.945 ;
      RECT 2.885 0.67 3.085 0.87 ;
      RECT 2.885 2.33 3.085 2.53 ;
      RECT 2.885 2.43 3.085 2.845 ;
      RECT 2.885 2.745 3.085 2.945 ;
      RECT 2.985 0.67 3.28 0.87 ;
      RECT 2.985 2.33 3.28 2.53 ;
      RECT 3.125 1.915 3.435 2.115 ;
      RECT 3.18 0.67 3.38 0.87 ;
      RECT 3.18 2.015 3.38 2.43 ;
      RECT 3.18 2.33 3.38 2.53 ;
      RECT 3.28 0.67 3.58 0.87 ;
      RECT 3.48 0.67 3.68 0.87 ;
      RECT 3.58 0.67 3.95 0.87 ;
      RECT 3.795 0.67 4.105 0.87 ;
      RECT 3.795 2.745 4.105 2.945 ;
      RECT 3.85 1.915 4.05 2.115 ;
      RECT 3.85 2.015 4.05 2.43 ;
      RECT 3.85 2.33 4.05 2.53 ;
      RECT 3.85 2.43 4.05 2.845 ;
      RECT 3.95 0.67 4.32 0.87 ;
      RECT 3.95 1.915 4.32 2.115 ;
      RECT 4.22 0.67 4.42 0.87 ;
      RECT 4.22 1.915 4.42 2.115 ;
      RECT 4.32 0.67 4.66 0.87 ;
      RECT 4.32 1.915 4.66 2.115 ;
      RECT 4.56 0.67 4.76 0.87 ;
      RECT 4.56 1.915 4.76 2.115 ;
      RECT 4.66 0.67 5 0.87 ;
      RECT 4.66 1.915 5 2.115 ;
      RECT 4.9 0.67 5.1 0.87 ;
      RECT 4.9 1.915 5.1 2.115 ;
      RECT 5 0.67 5.295 0.87 ;
      RECT 5 1.915 5.295 2.115 ;
      RECT 5.195 0.67 5.395 0.87 ;
      RECT 5.195 1.5 5.395 1.7 ;
      RECT 5.195 1.6 5.395 2.015 ;
      RECT 5.195 1.915 5.395 2.115 ;
      RECT 5.295 0.67 5.595 0.87 ;
      RECT 5.295 1.5 5.595 1.7 ;
      RECT 5.495 0.67 5.695 0.87 ;
      RECT 5.495 1.5 5.695 1.7 ;
      RECT 5.595 0.67 5.965 0.87 ;
      RECT 5.595 1.5 5.965 1.7 ;
      RECT 5.865 0.67 6.065 0.87 ;
      RECT 5.865 1.5 6.065 1.7 ;
      RECT 5.965 0.67 6.25 0.87 ;
      RECT 5.965 1.5 6.25 1.7 ;
      RECT 6.095 1.5 6.405 1.7 ;
      RECT 6.15 0.67 6.35 0.87 ;
      RECT 6.15 0.77 6.35 1.185 ;
      RECT 6.15 1.085 6.35 1.285 ;
      RECT 6.15 1.185 6.35 1.6 ;
  END
END su_xnx2_1

END LIBRARY
