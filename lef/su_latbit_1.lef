VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO su_latbit_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN su_latbit_1 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN RBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.93 1.105 4.09 1.265 ;
        RECT 4.01 1.105 4.265 1.265 ;
        RECT 4.185 1.105 4.345 1.265 ;
        RECT 4.265 1.105 4.605 1.265 ;
        RECT 4.525 1.105 4.685 1.265 ;
        RECT 4.605 1.105 4.945 1.265 ;
        RECT 4.84 0.625 5.05 0.915 ;
        RECT 4.865 0.77 5.025 1.185 ;
        RECT 4.865 1.105 5.025 1.265 ;
        RECT 4.945 0.64 5.285 0.9 ;
        RECT 5.205 0.64 5.365 0.9 ;
    END
  END RBL
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.19 1.105 0.35 1.265 ;
        RECT 0.27 1.105 0.61 1.265 ;
        RECT 0.53 1.055 0.69 1.315 ;
        RECT 0.61 1.105 0.865 1.265 ;
        RECT 0.785 1.105 0.945 1.265 ;
        RECT 0.865 1.105 1.12 1.265 ;
        RECT 1.04 1.105 1.2 1.265 ;
        RECT 1.12 1.105 1.375 1.265 ;
        RECT 1.295 1.105 1.455 1.265 ;
    END
  END D
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 1.935 0.69 2.095 ;
        RECT 0.61 1.935 0.865 2.095 ;
        RECT 0.785 1.935 0.945 2.095 ;
        RECT 0.865 1.935 1.12 2.095 ;
        RECT 1.04 1.935 1.2 2.095 ;
        RECT 1.12 1.935 1.375 2.095 ;
        RECT 1.295 1.935 1.455 2.095 ;
        RECT 1.375 1.935 1.63 2.095 ;
        RECT 1.55 1.935 1.71 2.095 ;
        RECT 1.55 2.015 1.71 2.43 ;
        RECT 1.55 2.3 1.71 2.56 ;
    END
  END WE
  PIN WE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.23 1.885 2.39 2.145 ;
        RECT 2.31 1.935 2.735 2.095 ;
        RECT 2.655 1.935 2.815 2.095 ;
        RECT 2.735 1.935 2.99 2.095 ;
        RECT 2.91 1.935 3.07 2.095 ;
        RECT 2.99 1.935 3.245 2.095 ;
        RECT 3.165 1.935 3.325 2.095 ;
    END
  END WE_N
  PIN RE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.865 1.885 5.025 2.145 ;
        RECT 4.865 2.015 5.025 2.43 ;
        RECT 4.865 2.35 5.025 2.51 ;
        RECT 4.865 2.43 5.025 2.845 ;
        RECT 4.865 2.765 5.025 2.925 ;
        RECT 4.945 2.765 5.285 2.925 ;
        RECT 5.205 2.765 5.365 2.925 ;
        RECT 5.205 2.845 5.365 3.26 ;
        RECT 5.205 3.18 5.365 3.34 ;
        RECT 5.285 2.765 5.625 2.925 ;
        RECT 5.285 3.18 5.625 3.34 ;
        RECT 5.545 2.765 5.705 2.925 ;
        RECT 5.545 3.18 5.705 3.34 ;
        RECT 5.625 2.765 5.965 2.925 ;
        RECT 5.625 3.18 5.965 3.34 ;
        RECT 5.885 2.765 6.045 2.925 ;
        RECT 5.885 3.18 6.045 3.34 ;
        RECT 5.965 3.18 6.305 3.34 ;
        RECT 6.225 2.35 6.385 2.51 ;
        RECT 6.225 2.43 6.385 2.845 ;
        RECT 6.225 2.765 6.385 2.925 ;
        RECT 6.225 2.845 6.385 3.26 ;
        RECT 6.225 3.18 6.385 3.34 ;
        RECT 6.305 2.35 6.645 2.51 ;
        RECT 6.565 2.35 6.725 2.51 ;
        RECT 6.645 2.35 6.985 2.51 ;
        RECT 6.905 2.3 7.065 2.56 ;
    END
  END RE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
        RECT 0.19 2.715 0.35 2.975 ;
        RECT 0.19 2.845 0.35 3.26 ;
        RECT 0.19 3.18 0.35 3.34 ;
        RECT 0.19 3.26 0.35 3.78 ;
        RECT 3.93 2.715 4.09 2.975 ;
        RECT 3.93 2.845 4.09 3.26 ;
        RECT 3.93 3.18 4.09 3.34 ;
        RECT 3.93 3.26 4.09 3.78 ;
        RECT 6.565 2.715 6.725 2.975 ;
        RECT 6.565 2.845 6.725 3.26 ;
        RECT 6.565 3.18 6.725 3.34 ;
        RECT 6.565 3.26 6.725 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0.19 0 0.35 0.77 ;
        RECT 0.19 0.64 0.35 0.9 ;
        RECT 3.93 0 4.09 0.77 ;
        RECT 3.93 0.64 4.09 0.9 ;
        RECT 6.565 0 6.725 0.77 ;
        RECT 6.565 0.64 6.725 0.9 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 1.52 0.35 1.68 ;
      RECT 0.19 1.6 0.35 2.015 ;
      RECT 0.19 1.935 0.35 2.095 ;
      RECT 0.19 2.015 0.35 2.43 ;
      RECT 0.19 2.35 0.35 2.51 ;
      RECT 0.27 1.52 0.61 1.68 ;
      RECT 0.27 2.35 0.61 2.51 ;
      RECT 0.53 1.52 0.69 1.68 ;
      RECT 0.53 2.35 0.69 2.51 ;
      RECT 0.61 1.52 0.865 1.68 ;
      RECT 0.61 2.35 0.865 2.51 ;
      RECT 0.76 2.285 0.97 2.575 ;
      RECT 0.785 0.64 0.945 0.9 ;
      RECT 0.785 1.52 0.945 1.68 ;
      RECT 0.785 2.43 0.945 2.845 ;
      RECT 0.785 2.715 0.945 2.975 ;
      RECT 0.865 0.64 1.12 0.9 ;
      RECT 0.865 1.52 1.12 1.68 ;
      RECT 1.015 0.625 1.225 0.915 ;
      RECT 1.015 1.455 1.225 1.745 ;
      RECT 1.12 0.64 1.375 0.9 ;
      RECT 1.295 0.64 1.455 0.9 ;
      RECT 1.295 2.715 1.455 2.975 ;
      RECT 1.295 2.845 1.455 3.26 ;
      RECT 1.295 3.18 1.455 3.34 ;
      RECT 1.375 3.18 1.63 3.34 ;
      RECT 1.55 3.18 1.71 3.34 ;
      RECT 1.63 3.18 1.97 3.34 ;
      RECT 1.89 0.64 2.05 0.9 ;
      RECT 1.89 0.77 2.05 1.185 ;
      RECT 1.89 1.105 2.05 1.265 ;
      RECT 1.89 1.185 2.05 1.6 ;
      RECT 1.89 1.52 2.05 1.68 ;
      RECT 1.89 1.6 2.05 2.015 ;
      RECT 1.89 1.935 2.05 2.095 ;
      RECT 1.89 2.015 2.05 2.43 ;
      RECT 1.89 2.35 2.05 2.51 ;
      RECT 1.89 2.43 2.05 2.845 ;
      RECT 1.89 2.715 2.05 2.975 ;
      RECT 1.89 3.18 2.05 3.34 ;
      RECT 1.97 1.105 2.31 1.265 ;
      RECT 1.97 3.18 2.31 3.34 ;
      RECT 2.23 1.105 2.39 1.265 ;
      RECT 2.23 3.18 2.39 3.34 ;
      RECT 2.31 1.105 2.735 1.265 ;
      RECT 2.31 3.18 2.735 3.34 ;
      RECT 2.63 2.285 2.84 2.575 ;
      RECT 2.655 0.64 2.815 0.9 ;
      RECT 2.655 1.105 2.815 1.265 ;
      RECT 2.655 2.43 2.815 2.845 ;
      RECT 2.655 2.715 2.815 2.975 ;
      RECT 2.655 3.18 2.815 3.34 ;
      RECT 2.735 0.69 2.99 0.85 ;
      RECT 2.735 1.105 2.99 1.265 ;
      RECT 2.735 3.18 2.99 3.34 ;
      RECT 2.91 0.69 3.07 0.85 ;
      RECT 2.91 1.105 3.07 1.265 ;
      RECT 2.91 3.18 3.07 3.34 ;
      RECT 2.99 0.69 3.245 0.85 ;
      RECT 2.99 1.105 3.245 1.265 ;
      RECT 2.99 3.18 3.245 3.34 ;
      RECT 3.165 0.64 3.325 0.9 ;
      RECT 3.165 1.105 3.325 1.265 ;
      RECT 3.165 2.715 3.325 2.975 ;
      RECT 3.165 2.845 3.325 3.26 ;
      RECT 3.165 3.18 3.325 3.34 ;
      RECT 3.245 1.105 3.585 1.265 ;
      RECT 3.505 1.105 3.665 1.265 ;
      RECT 3.505 1.185 3.665 1.6 ;
      RECT 3.505 1.52 3.665 1.68 ;
      RECT 3.505 2.3 3.665 2.56 ;
      RECT 3.585 1.52 4.01 1.68 ;
      RECT 3.585 2.35 4.01 2.51 ;
      RECT 3.905 1.455 4.115 1.745 ;
      RECT 3.93 2.35 4.09 2.51 ;
      RECT 4.01 1.47 4.265 1.73 ;
      RECT 4.01 2.35 4.265 2.51 ;
      RECT 4.185 1.47 4.345 1.73 ;
      RECT 4.185 2.35 4.345 2.51 ;
      RECT 4.265 2.35 4.605 2.51 ;
      RECT 4.525 1.52 4.685 1.68 ;
      RECT 4.525 1.6 4.685 2.015 ;
      RECT 4.525 1.935 4.685 2.095 ;
      RECT 4.525 2.015 4.685 2.43 ;
      RECT 4.525 2.35 4.685 2.51 ;
      RECT 4.525 2.43 4.685 2.845 ;
      RECT 4.525 2.715 4.685 2.975 ;
      RECT 4.605 1.52 4.945 1.68 ;
      RECT 4.865 1.52 5.025 1.68 ;
      RECT 4.945 1.52 5.285 1.68 ;
      RECT 5.205 1.105 5.365 1.265 ;
      RECT 5.205 1.185 5.365 1.6 ;
      RECT 5.205 1.52 5.365 1.68 ;
      RECT 5.205 2.3 5.365 2.56 ;
      RECT 5.285 1.105 5.625 1.265 ;
      RECT 5.285 2.3 5.625 2.56 ;
      RECT 5.52 2.285 5.73 2.575 ;
      RECT 5.545 1.105 5.705 1.265 ;
      RECT 5.545 1.47 5.705 1.73 ;
      RECT 5.545 1.6 5.705 2.015 ;
      RECT 5.545 1.935 5.705 2.095 ;
      RECT 5.625 1.105 5.965 1.265 ;
      RECT 5.625 1.935 5.965 2.095 ;
      RECT 5.885 0.64 6.045 0.9 ;
      RECT 5.885 0.77 6.045 1.185 ;
      RECT 5.885 1.105 6.045 1.265 ;
      RECT 5.885 1.935 6.045 2.095 ;
      RECT 5.965 1.935 6.305 2.095 ;
      RECT 6.225 1.47 6.385 1.73 ;
      RECT 6.225 1.935 6.385 2.095 ;
      RECT 6.305 1.47 6.645 1.73 ;
      RECT 6.305 1.935 6.645 2.095 ;
      RECT 6.54 1.455 6.75 1.745 ;
      RECT 6.565 1.935 6.725 2.095 ;
      RECT 6.645 1.935 6.985 2.095 ;
      RECT 6.905 1.935 7.065 2.095 ;
      RECT 6.985 1.935 7.41 2.095 ;
      RECT 7.33 0.64 7.49 0.9 ;
      RECT 7.33 0.77 7.49 1.185 ;
      RECT 7.33 1.105 7.49 1.265 ;
      RECT 7.33 1.185 7.49 1.6 ;
      RECT 7.33 1.52 7.49 1.68 ;
      RECT 7.33 1.6 7.49 2.015 ;
      RECT 7.33 1.935 7.49 2.095 ;
      RECT 7.33 2.015 7.49 2.43 ;
      RECT 7.33 2.35 7.49 2.51 ;
      RECT 7.33 2.43 7.49 2.845 ;
      RECT 7.33 2.715 7.49 2.975 ;
    LAYER Metal2 ;
      RECT 0.71 2.33 1.02 2.53 ;
      RECT 0.865 2.33 1.12 2.53 ;
      RECT 0.965 0.67 1.275 0.87 ;
      RECT 0.965 1.5 1.275 1.7 ;
      RECT 1.02 2.33 1.22 2.53 ;
      RECT 1.12 0.67 1.375 0.87 ;
      RECT 1.12 1.5 1.375 1.7 ;
      RECT 1.12 2.33 1.375 2.53 ;
      RECT 1.275 0.67 1.475 0.87 ;
      RECT 1.275 1.5 1.475 1.7 ;
      RECT 1.275 2.33 1.475 2.53 ;
      RECT 1.375 0.67 1.63 0.87 ;
      RECT 1.375 1.5 1.63 1.7 ;
      RECT 1.375 2.33 1.63 2.53 ;
      RECT 1.53 0.67 1.73 0.87 ;
      RECT 1.53 1.5 1.73 1.7 ;
      RECT 1.53 2.33 1.73 2.53 ;
      RECT 1.63 0.67 1.97 0.87 ;
      RECT 1.63 1.5 1.97 1.7 ;
      RECT 1.63 2.33 1.97 2.53 ;
      RECT 1.87 0.67 2.07 0.87 ;
      RECT 1.87 1.5 2.07 1.7 ;
      RECT 1.87 2.33 2.07 2.53 ;
      RECT 1.97 0.67 2.31 0.87 ;
      RECT 1.97 1.5 2.31 1.7 ;
      RECT 1.97 2.33 2.31 2.53 ;
      RECT 2.21 0.67 2.41 0.87 ;
      RECT 2.21 0.77 2.41 1.185 ;
      RECT 2.21 1.085 2.41 1.285 ;
      RECT 2.21 1.185 2.41 1.6 ;
      RECT 2.21 1.5 2.41 1.7 ;
      RECT 2.21 2.33 2.41 2.53 ;
      RECT 2.31 2.33 2.735 2.53 ;
      RECT 2.58 2.33 2.89 2.53 ;
      RECT 3.855 1.5 4.165 1.7 ;
      RECT 4.01 1.5 4.265 1.7 ;
      RECT 4.165 1.5 4.365 1.7 ;
      RECT 4.265 1.5 4.605 1.7 ;
      RECT 4.505 1.5 4.705 1.7 ;
      RECT 4.605 1.5 4.945 1.7 ;
      RECT 4.79 0.67 5.1 0.87 ;
      RECT 4.845 1.5 5.045 1.7 ;
      RECT 4.945 0.67 5.285 0.87 ;
      RECT 4.945 1.5 5.285 1.7 ;
      RECT 5.185 0.67 5.385 0.87 ;
      RECT 5.185 1.5 5.385 1.7 ;
      RECT 5.285 0.67 5.625 0.87 ;
      RECT 5.285 1.5 5.625 1.7 ;
      RECT 5.47 2.33 5.78 2.53 ;
      RECT 5.525 0.67 5.725 0.87 ;
      RECT 5.525 1.5 5.725 1.7 ;
      RECT 5.625 0.67 5.965 0.87 ;
      RECT 5.625 1.5 5.965 1.7 ;
      RECT 5.625 2.33 5.965 2.53 ;
      RECT 5.865 0.67 6.065 0.87 ;
      RECT 5.865 1.5 6.065 1.7 ;
      RECT 5.865 2.33 6.065 2.53 ;
      RECT 5.965 0.67 6.305 0.87 ;
      RECT 5.965 1.5 6.305 1.7 ;
      RECT 5.965 2.33 6.305 2.53 ;
      RECT 6.205 0.67 6.405 0.87 ;
      RECT 6.205 1.5 6.405 1.7 ;
      RECT 6.205 2.33 6.405 2.53 ;
      RECT 6.305 0.67 6.645 0.87 ;
      RECT 6.305 1.5 6.645 1.7 ;
      RECT 6.305 2.33 6.645 2.53 ;
      RECT 6.49 1.5 6.8 1.7 ;
      RECT 6.545 0.67 6.745 0.87 ;
      RECT 6.545 1.915 6.745 2.115 ;
      RECT 6.545 2.015 6.745 2.43 ;
      RECT 6.545 2.33 6.745 2.53 ;
      RECT 6.645 0.67 6.985 0.87 ;
      RECT 6.645 1.915 6.985 2.115 ;
      RECT 6.885 0.67 7.085 0.87 ;
      RECT 6.885 0.77 7.085 1.185 ;
      RECT 6.885 1.085 7.085 1.285 ;
      RECT 6.885 1.915 7.085 2.115 ;
      RECT 6.985 1.085 7.41 1.285 ;
      RECT 6.985 1.915 7.41 2.115 ;
      RECT 7.31 1.085 7.51 1.285 ;
      RECT 7.31 1.185 7.51 1.6 ;
      RECT 7.31 1.5 7.51 1.7 ;
      RECT 7.31 1.6 7.51 2.015 ;
      RECT 7.31 1.915 7.51 2.115 ;
  END
END su_latbit_1

END LIBRARY
