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
        RECT 4.355 1.935 4.515 2.095 ;
        RECT 4.435 1.935 4.69 2.095 ;
        RECT 4.61 1.935 4.77 2.095 ;
        RECT 4.69 1.935 5.03 2.095 ;
        RECT 4.95 1.935 5.11 2.095 ;
        RECT 5.03 1.935 5.455 2.095 ;
        RECT 5.375 0.64 5.535 0.9 ;
        RECT 5.375 0.77 5.535 1.185 ;
        RECT 5.375 1.105 5.535 1.265 ;
        RECT 5.375 1.185 5.535 1.6 ;
        RECT 5.375 1.52 5.535 1.68 ;
        RECT 5.375 1.6 5.535 2.015 ;
        RECT 5.375 1.935 5.535 2.095 ;
        RECT 5.375 2.015 5.535 2.43 ;
        RECT 5.375 2.35 5.535 2.51 ;
        RECT 5.375 2.43 5.535 2.845 ;
        RECT 5.375 2.715 5.535 2.975 ;
    END
  END RBL
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.885 0.775 2.145 ;
        RECT 0.695 1.935 1.035 2.095 ;
        RECT 0.955 1.935 1.115 2.095 ;
        RECT 1.035 1.935 1.33 2.095 ;
        RECT 1.25 1.935 1.41 2.095 ;
        RECT 1.33 1.935 1.63 2.095 ;
        RECT 1.55 1.935 1.71 2.095 ;
    END
  END D
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.52 0.775 1.68 ;
        RECT 0.695 1.52 1.035 1.68 ;
        RECT 0.955 1.52 1.115 1.68 ;
        RECT 1.035 1.52 1.33 1.68 ;
        RECT 1.25 1.52 1.41 1.68 ;
        RECT 1.33 1.52 1.63 1.68 ;
        RECT 1.55 1.52 1.71 1.68 ;
        RECT 1.63 1.52 2.055 1.68 ;
        RECT 1.975 1.52 2.135 1.68 ;
        RECT 1.975 1.6 2.135 2.015 ;
        RECT 1.975 1.885 2.135 2.145 ;
    END
  END WE
  PIN WE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.55 2.35 1.71 2.51 ;
        RECT 1.63 2.35 2.055 2.51 ;
        RECT 1.975 2.35 2.135 2.51 ;
        RECT 2.055 2.35 2.395 2.51 ;
        RECT 2.315 2.35 2.475 2.51 ;
        RECT 2.395 2.35 2.65 2.51 ;
        RECT 2.57 1.885 2.73 2.145 ;
        RECT 2.57 2.015 2.73 2.43 ;
        RECT 2.57 2.35 2.73 2.51 ;
    END
  END WE_N
  PIN RE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.95 2.3 5.11 2.56 ;
        RECT 4.95 2.43 5.11 2.845 ;
        RECT 4.95 2.765 5.11 2.925 ;
        RECT 4.95 2.845 5.11 3.26 ;
        RECT 4.95 3.18 5.11 3.34 ;
        RECT 5.03 3.18 5.455 3.34 ;
        RECT 5.375 3.18 5.535 3.34 ;
        RECT 5.455 3.18 5.795 3.34 ;
        RECT 5.715 3.18 5.875 3.34 ;
        RECT 5.795 3.18 6.05 3.34 ;
        RECT 5.97 2.35 6.13 2.51 ;
        RECT 5.97 2.43 6.13 2.845 ;
        RECT 5.97 2.765 6.13 2.925 ;
        RECT 5.97 2.845 6.13 3.26 ;
        RECT 5.97 3.18 6.13 3.34 ;
        RECT 6.05 2.35 6.39 2.51 ;
        RECT 6.31 2.35 6.47 2.51 ;
        RECT 6.39 2.35 6.645 2.51 ;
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
        RECT 0.275 2.715 0.435 2.975 ;
        RECT 0.275 2.845 0.435 3.26 ;
        RECT 0.275 3.18 0.435 3.34 ;
        RECT 0.275 3.26 0.435 3.78 ;
        RECT 4.1 2.715 4.26 2.975 ;
        RECT 4.1 2.845 4.26 3.26 ;
        RECT 4.1 3.18 4.26 3.34 ;
        RECT 4.1 3.26 4.26 3.78 ;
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
        RECT 0.275 0 0.435 0.77 ;
        RECT 0.275 0.64 0.435 0.9 ;
        RECT 4.1 0 4.26 0.77 ;
        RECT 4.1 0.64 4.26 0.9 ;
        RECT 6.565 0 6.725 0.77 ;
        RECT 6.565 0.64 6.725 0.9 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.275 1.105 0.435 1.265 ;
      RECT 0.275 1.185 0.435 1.6 ;
      RECT 0.275 1.52 0.435 1.68 ;
      RECT 0.275 1.6 0.435 2.015 ;
      RECT 0.275 1.935 0.435 2.095 ;
      RECT 0.275 2.015 0.435 2.43 ;
      RECT 0.275 2.35 0.435 2.51 ;
      RECT 0.355 1.105 0.695 1.265 ;
      RECT 0.355 2.35 0.695 2.51 ;
      RECT 0.615 0.69 0.775 0.85 ;
      RECT 0.615 0.77 0.775 1.185 ;
      RECT 0.615 1.105 0.775 1.265 ;
      RECT 0.615 2.35 0.775 2.51 ;
      RECT 0.615 2.43 0.775 2.845 ;
      RECT 0.615 2.765 0.775 2.925 ;
      RECT 0.695 0.69 1.035 0.85 ;
      RECT 0.695 2.765 1.035 2.925 ;
      RECT 0.955 0.64 1.115 0.9 ;
      RECT 0.955 2.715 1.115 2.975 ;
      RECT 1.035 0.64 1.33 0.9 ;
      RECT 1.225 0.625 1.435 0.915 ;
      RECT 1.33 0.64 1.63 0.9 ;
      RECT 1.55 0.64 1.71 0.9 ;
      RECT 1.55 2.715 1.71 2.975 ;
      RECT 1.55 2.845 1.71 3.26 ;
      RECT 1.55 3.18 1.71 3.34 ;
      RECT 1.63 3.18 2.055 3.34 ;
      RECT 1.95 2.7 2.16 2.99 ;
      RECT 1.975 3.18 2.135 3.34 ;
      RECT 2.055 2.715 2.395 2.975 ;
      RECT 2.055 3.18 2.395 3.34 ;
      RECT 2.29 1.04 2.5 1.33 ;
      RECT 2.315 0.64 2.475 0.9 ;
      RECT 2.315 0.77 2.475 1.185 ;
      RECT 2.315 2.715 2.475 2.975 ;
      RECT 2.315 3.18 2.475 3.34 ;
      RECT 2.395 3.18 2.65 3.34 ;
      RECT 2.57 3.18 2.73 3.34 ;
      RECT 2.65 3.18 2.99 3.34 ;
      RECT 2.885 1.455 3.095 1.745 ;
      RECT 2.91 0.64 3.07 0.9 ;
      RECT 2.91 1.6 3.07 2.015 ;
      RECT 2.91 1.935 3.07 2.095 ;
      RECT 2.91 2.015 3.07 2.43 ;
      RECT 2.91 2.35 3.07 2.51 ;
      RECT 2.91 2.43 3.07 2.845 ;
      RECT 2.91 2.715 3.07 2.975 ;
      RECT 2.91 3.18 3.07 3.34 ;
      RECT 2.99 0.69 3.285 0.85 ;
      RECT 2.99 3.18 3.285 3.34 ;
      RECT 3.205 0.69 3.365 0.85 ;
      RECT 3.205 3.18 3.365 3.34 ;
      RECT 3.285 0.69 3.585 0.85 ;
      RECT 3.285 3.18 3.585 3.34 ;
      RECT 3.505 0.64 3.665 0.9 ;
      RECT 3.505 2.715 3.665 2.975 ;
      RECT 3.505 2.845 3.665 3.26 ;
      RECT 3.505 3.18 3.665 3.34 ;
      RECT 3.845 1.105 4.005 1.265 ;
      RECT 3.845 1.185 4.005 1.6 ;
      RECT 3.845 1.52 4.005 1.68 ;
      RECT 3.845 1.6 4.005 2.015 ;
      RECT 3.845 1.935 4.005 2.095 ;
      RECT 3.845 2.015 4.005 2.43 ;
      RECT 3.845 2.3 4.005 2.56 ;
      RECT 3.925 1.105 4.18 1.265 ;
      RECT 3.925 2.35 4.18 2.51 ;
      RECT 4.1 1.105 4.26 1.265 ;
      RECT 4.1 2.35 4.26 2.51 ;
      RECT 4.18 1.105 4.435 1.265 ;
      RECT 4.18 2.35 4.435 2.51 ;
      RECT 4.355 1.105 4.515 1.265 ;
      RECT 4.355 1.47 4.515 1.73 ;
      RECT 4.355 2.35 4.515 2.51 ;
      RECT 4.435 1.105 4.69 1.265 ;
      RECT 4.435 1.47 4.69 1.73 ;
      RECT 4.435 2.35 4.69 2.51 ;
      RECT 4.585 1.455 4.795 1.745 ;
      RECT 4.61 1.105 4.77 1.265 ;
      RECT 4.61 2.35 4.77 2.51 ;
      RECT 4.61 2.43 4.77 2.845 ;
      RECT 4.61 2.715 4.77 2.975 ;
      RECT 4.69 1.105 5.03 1.265 ;
      RECT 4.925 1.04 5.135 1.33 ;
      RECT 5.715 1.885 5.875 2.145 ;
      RECT 5.795 1.935 6.05 2.095 ;
      RECT 5.945 1.04 6.155 1.33 ;
      RECT 5.97 0.64 6.13 0.9 ;
      RECT 5.97 0.77 6.13 1.185 ;
      RECT 5.97 1.935 6.13 2.095 ;
      RECT 6.05 1.935 6.39 2.095 ;
      RECT 6.31 1.47 6.47 1.73 ;
      RECT 6.31 1.935 6.47 2.095 ;
      RECT 6.39 1.47 6.645 1.73 ;
      RECT 6.39 1.935 6.645 2.095 ;
      RECT 6.54 1.455 6.75 1.745 ;
      RECT 6.565 1.935 6.725 2.095 ;
      RECT 6.645 1.935 6.985 2.095 ;
      RECT 6.905 1.935 7.065 2.095 ;
      RECT 6.985 1.935 7.325 2.095 ;
      RECT 7.245 0.64 7.405 0.9 ;
      RECT 7.245 0.77 7.405 1.185 ;
      RECT 7.245 1.105 7.405 1.265 ;
      RECT 7.245 1.185 7.405 1.6 ;
      RECT 7.245 1.52 7.405 1.68 ;
      RECT 7.245 1.6 7.405 2.015 ;
      RECT 7.245 1.935 7.405 2.095 ;
      RECT 7.245 2.015 7.405 2.43 ;
      RECT 7.245 2.35 7.405 2.51 ;
      RECT 7.245 2.43 7.405 2.845 ;
      RECT 7.245 2.715 7.405 2.975 ;
    LAYER Metal2 ;
      RECT 1.175 0.67 1.485 0.87 ;
      RECT 1.33 0.67 1.63 0.87 ;
      RECT 1.53 0.67 1.73 0.87 ;
      RECT 1.63 0.67 2.055 0.87 ;
      RECT 1.9 2.745 2.21 2.945 ;
      RECT 1.955 0.67 2.155 0.87 ;
      RECT 2.055 0.67 2.395 0.87 ;
      RECT 2.055 2.745 2.395 2.945 ;
      RECT 2.24 1.085 2.55 1.285 ;
      RECT 2.295 0.67 2.495 0.87 ;
      RECT 2.295 1.185 2.495 1.6 ;
      RECT 2.295 1.5 2.495 1.7 ;
      RECT 2.295 1.6 2.495 2.015 ;
      RECT 2.295 1.915 2.495 2.115 ;
      RECT 2.295 2.745 2.495 2.945 ;
      RECT 2.395 0.67 2.65 0.87 ;
      RECT 2.395 1.915 2.65 2.115 ;
      RECT 2.395 2.745 2.65 2.945 ;
      RECT 2.55 0.67 2.75 0.87 ;
      RECT 2.55 1.915 2.75 2.115 ;
      RECT 2.55 2.745 2.75 2.945 ;
      RECT 2.65 0.67 2.99 0.87 ;
      RECT 2.65 1.915 2.99 2.115 ;
      RECT 2.65 2.745 2.99 2.945 ;
      RECT 2.835 1.5 3.145 1.7 ;
      RECT 2.89 0.67 3.09 0.87 ;
      RECT 2.89 0.77 3.09 1.185 ;
      RECT 2.89 1.085 3.09 1.285 ;
      RECT 2.89 1.185 3.09 1.6 ;
      RECT 2.89 1.915 3.09 2.115 ;
      RECT 2.89 2.745 3.09 2.945 ;
      RECT 2.99 1.915 3.285 2.115 ;
      RECT 2.99 2.745 3.285 2.945 ;
      RECT 3.185 1.915 3.385 2.115 ;
      RECT 3.185 2.015 3.385 2.43 ;
      RECT 3.185 2.33 3.385 2.53 ;
      RECT 3.185 2.43 3.385 2.845 ;
      RECT 3.185 2.745 3.385 2.945 ;
      RECT 3.285 1.915 3.585 2.115 ;
      RECT 3.485 1.5 3.685 1.7 ;
      RECT 3.485 1.6 3.685 2.015 ;
      RECT 3.485 1.915 3.685 2.115 ;
      RECT 3.585 1.5 3.925 1.7 ;
      RECT 3.825 1.5 4.025 1.7 ;
      RECT 3.925 1.5 4.18 1.7 ;
      RECT 4.08 1.5 4.28 1.7 ;
      RECT 4.18 1.5 4.435 1.7 ;
      RECT 4.335 1.5 4.535 1.7 ;
      RECT 4.435 1.5 4.69 1.7 ;
      RECT 4.535 1.5 4.845 1.7 ;
      RECT 4.69 1.5 5.03 1.7 ;
      RECT 4.875 1.085 5.185 1.285 ;
      RECT 4.93 1.5 5.13 1.7 ;
      RECT 5.03 1.085 5.455 1.285 ;
      RECT 5.03 1.5 5.455 1.7 ;
      RECT 5.355 1.085 5.555 1.285 ;
      RECT 5.355 1.5 5.555 1.7 ;
      RECT 5.455 1.085 5.795 1.285 ;
      RECT 5.455 1.5 5.795 1.7 ;
      RECT 5.695 1.085 5.895 1.285 ;
      RECT 5.695 1.5 5.895 1.7 ;
      RECT 5.795 1.085 6.05 1.285 ;
      RECT 5.795 1.5 6.05 1.7 ;
      RECT 5.895 1.085 6.205 1.285 ;
      RECT 5.95 1.5 6.15 1.7 ;
      RECT 6.05 1.5 6.39 1.7 ;
      RECT 6.29 1.5 6.49 1.7 ;
      RECT 6.39 1.5 6.645 1.7 ;
      RECT 6.49 1.5 6.8 1.7 ;
  END
END su_latbit_1

END LIBRARY
