VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO su_fa_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN su_fa_1 0 0 ;
  SIZE 18.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.815 0.64 15.975 0.9 ;
        RECT 15.815 2.35 15.975 2.51 ;
        RECT 15.815 2.43 15.975 2.845 ;
        RECT 15.815 2.715 15.975 2.975 ;
        RECT 15.895 0.69 16.15 0.85 ;
        RECT 15.895 2.35 16.15 2.51 ;
        RECT 16.07 0.69 16.23 0.85 ;
        RECT 16.07 2.35 16.23 2.51 ;
        RECT 16.15 0.69 16.405 0.85 ;
        RECT 16.15 2.35 16.405 2.51 ;
        RECT 16.325 0.69 16.485 0.85 ;
        RECT 16.325 0.77 16.485 1.185 ;
        RECT 16.325 1.105 16.485 1.265 ;
        RECT 16.325 1.185 16.485 1.6 ;
        RECT 16.325 1.52 16.485 1.68 ;
        RECT 16.325 2.35 16.485 2.51 ;
        RECT 16.405 1.52 16.83 1.68 ;
        RECT 16.405 2.35 16.83 2.51 ;
        RECT 16.75 1.52 16.91 1.68 ;
        RECT 16.75 1.6 16.91 2.015 ;
        RECT 16.75 1.935 16.91 2.095 ;
        RECT 16.75 2.015 16.91 2.43 ;
        RECT 16.75 2.35 16.91 2.51 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.75 1.105 16.91 1.265 ;
        RECT 16.83 1.105 17.255 1.265 ;
        RECT 17.175 1.105 17.335 1.265 ;
        RECT 17.255 1.105 17.55 1.265 ;
        RECT 17.47 1.105 17.63 1.265 ;
        RECT 17.55 1.105 17.85 1.265 ;
        RECT 17.77 0.64 17.93 0.9 ;
        RECT 17.77 0.77 17.93 1.185 ;
        RECT 17.77 1.105 17.93 1.265 ;
        RECT 17.77 1.185 17.93 1.6 ;
        RECT 17.77 1.52 17.93 1.68 ;
        RECT 17.77 1.6 17.93 2.015 ;
        RECT 17.77 1.935 17.93 2.095 ;
        RECT 17.77 2.015 17.93 2.43 ;
        RECT 17.77 2.35 17.93 2.51 ;
        RECT 17.77 2.43 17.93 2.845 ;
        RECT 17.77 2.715 17.93 2.975 ;
    END
  END CO
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.36 1.47 5.52 1.73 ;
        RECT 5.36 1.6 5.52 2.015 ;
        RECT 5.36 1.935 5.52 2.095 ;
        RECT 5.44 1.935 5.865 2.095 ;
        RECT 5.785 1.935 5.945 2.095 ;
        RECT 5.865 1.935 6.29 2.095 ;
        RECT 6.21 1.885 6.37 2.145 ;
        RECT 6.29 1.935 6.715 2.095 ;
        RECT 6.635 1.935 6.795 2.095 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.405 1.885 3.565 2.145 ;
        RECT 3.485 1.935 3.825 2.095 ;
        RECT 3.745 1.935 3.905 2.095 ;
        RECT 3.825 1.935 4.08 2.095 ;
        RECT 4 1.935 4.16 2.095 ;
        RECT 4.08 1.935 4.335 2.095 ;
        RECT 4.255 1.935 4.415 2.095 ;
        RECT 4.335 1.935 4.675 2.095 ;
        RECT 4.595 1.885 4.755 2.145 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.71 1.47 14.87 1.73 ;
        RECT 14.79 1.52 15.215 1.68 ;
        RECT 15.135 1.52 15.295 1.68 ;
        RECT 15.215 1.52 15.555 1.68 ;
        RECT 15.475 1.52 15.635 1.68 ;
        RECT 15.555 1.52 15.895 1.68 ;
        RECT 15.815 1.52 15.975 1.68 ;
    END
  END CI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 18.24 4 ;
        RECT 0.31 2.715 0.47 2.975 ;
        RECT 0.31 2.845 0.47 3.26 ;
        RECT 0.31 3.18 0.47 3.34 ;
        RECT 0.31 3.26 0.47 3.78 ;
        RECT 2.385 2.715 2.545 2.975 ;
        RECT 2.385 2.845 2.545 3.26 ;
        RECT 2.385 3.18 2.545 3.34 ;
        RECT 2.385 3.26 2.545 3.78 ;
        RECT 5.785 2.715 5.945 2.975 ;
        RECT 5.785 2.845 5.945 3.26 ;
        RECT 5.785 3.18 5.945 3.34 ;
        RECT 5.785 3.26 5.945 3.78 ;
        RECT 8.25 2.715 8.41 2.975 ;
        RECT 8.25 2.845 8.41 3.26 ;
        RECT 8.25 3.18 8.41 3.34 ;
        RECT 8.25 3.26 8.41 3.78 ;
        RECT 14.37 2.715 14.53 2.975 ;
        RECT 14.37 2.845 14.53 3.26 ;
        RECT 14.37 3.18 14.53 3.34 ;
        RECT 14.37 3.26 14.53 3.78 ;
        RECT 16.75 2.715 16.91 2.975 ;
        RECT 16.75 2.845 16.91 3.26 ;
        RECT 16.75 3.18 16.91 3.34 ;
        RECT 16.75 3.26 16.91 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.24 0.22 ;
        RECT 1.05 0 1.21 0.77 ;
        RECT 1.05 0.64 1.21 0.9 ;
        RECT 2.385 0 2.545 0.77 ;
        RECT 2.385 0.64 2.545 0.9 ;
        RECT 5.785 0 5.945 0.77 ;
        RECT 5.785 0.64 5.945 0.9 ;
        RECT 8.25 0 8.41 0.77 ;
        RECT 8.25 0.64 8.41 0.9 ;
        RECT 14.37 0 14.53 0.77 ;
        RECT 14.37 0.64 14.53 0.9 ;
        RECT 16.75 0 16.91 0.77 ;
        RECT 16.75 0.64 16.91 0.9 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.31 0.64 0.47 0.9 ;
      RECT 0.39 0.64 0.675 0.9 ;
      RECT 0.57 0.625 0.78 0.915 ;
      RECT 0.595 1.47 0.755 1.73 ;
      RECT 0.675 1.52 1.13 1.68 ;
      RECT 1.025 2.285 1.235 2.575 ;
      RECT 1.05 1.52 1.21 1.68 ;
      RECT 1.05 2.43 1.21 2.845 ;
      RECT 1.05 2.715 1.21 2.975 ;
      RECT 1.13 1.52 1.425 1.68 ;
      RECT 1.345 1.52 1.505 1.68 ;
      RECT 1.425 1.52 1.725 1.68 ;
      RECT 1.62 1.455 1.83 1.745 ;
      RECT 1.62 2.285 1.83 2.575 ;
      RECT 1.645 0.64 1.805 0.9 ;
      RECT 1.645 0.77 1.805 1.185 ;
      RECT 1.645 1.105 1.805 1.265 ;
      RECT 1.645 1.185 1.805 1.6 ;
      RECT 1.645 2.43 1.805 2.845 ;
      RECT 1.645 2.715 1.805 2.975 ;
      RECT 1.99 0.625 2.2 0.915 ;
      RECT 2.015 0.77 2.175 1.185 ;
      RECT 2.015 1.055 2.175 1.315 ;
      RECT 2.015 1.52 2.175 1.68 ;
      RECT 2.015 1.6 2.175 2.015 ;
      RECT 2.015 1.935 2.175 2.095 ;
      RECT 2.015 2.015 2.175 2.43 ;
      RECT 2.015 2.35 2.175 2.51 ;
      RECT 2.095 1.52 2.465 1.68 ;
      RECT 2.095 2.35 2.465 2.51 ;
      RECT 2.385 1.105 2.545 1.265 ;
      RECT 2.385 1.185 2.545 1.6 ;
      RECT 2.385 1.52 2.545 1.68 ;
      RECT 2.385 2.35 2.545 2.51 ;
      RECT 2.465 1.105 2.72 1.265 ;
      RECT 2.465 2.35 2.72 2.51 ;
      RECT 2.64 1.105 2.8 1.265 ;
      RECT 2.64 1.885 2.8 2.145 ;
      RECT 2.64 2.35 2.8 2.51 ;
      RECT 2.72 1.105 3.06 1.265 ;
      RECT 2.72 1.935 3.06 2.095 ;
      RECT 2.72 2.35 3.06 2.51 ;
      RECT 2.98 0.64 3.14 0.9 ;
      RECT 2.98 0.77 3.14 1.185 ;
      RECT 2.98 1.105 3.14 1.265 ;
      RECT 2.98 1.52 3.14 1.68 ;
      RECT 2.98 1.6 3.14 2.015 ;
      RECT 2.98 1.935 3.14 2.095 ;
      RECT 2.98 2.35 3.14 2.51 ;
      RECT 2.98 2.43 3.14 2.845 ;
      RECT 2.98 2.715 3.14 2.975 ;
      RECT 3.06 1.52 3.485 1.68 ;
      RECT 3.38 0.625 3.59 0.915 ;
      RECT 3.405 1.52 3.565 1.68 ;
      RECT 3.485 0.64 3.825 0.9 ;
      RECT 3.485 1.52 3.825 1.68 ;
      RECT 3.72 2.285 3.93 2.575 ;
      RECT 3.745 0.64 3.905 0.9 ;
      RECT 3.745 1.52 3.905 1.68 ;
      RECT 3.745 2.43 3.905 2.845 ;
      RECT 3.745 2.715 3.905 2.975 ;
      RECT 3.825 1.52 4.08 1.68 ;
      RECT 4 1.52 4.16 1.68 ;
      RECT 4.08 1.52 4.335 1.68 ;
      RECT 4.23 1.04 4.44 1.33 ;
      RECT 4.255 0.64 4.415 0.9 ;
      RECT 4.255 0.77 4.415 1.185 ;
      RECT 4.255 1.52 4.415 1.68 ;
      RECT 4.255 2.715 4.415 2.975 ;
      RECT 4.255 2.845 4.415 3.26 ;
      RECT 4.255 3.18 4.415 3.34 ;
      RECT 4.335 1.52 4.675 1.68 ;
      RECT 4.335 3.18 4.675 3.34 ;
      RECT 4.595 1.52 4.755 1.68 ;
      RECT 4.595 3.18 4.755 3.34 ;
      RECT 4.675 1.52 5.015 1.68 ;
      RECT 4.675 3.18 5.015 3.34 ;
      RECT 4.935 0.64 5.095 0.9 ;
      RECT 4.935 0.77 5.095 1.185 ;
      RECT 4.935 1.105 5.095 1.265 ;
      RECT 4.935 1.185 5.095 1.6 ;
      RECT 4.935 1.52 5.095 1.68 ;
      RECT 4.935 1.6 5.095 2.015 ;
      RECT 4.935 1.935 5.095 2.095 ;
      RECT 4.935 2.015 5.095 2.43 ;
      RECT 4.935 2.35 5.095 2.51 ;
      RECT 4.935 2.43 5.095 2.845 ;
      RECT 4.935 2.715 5.095 2.975 ;
      RECT 4.935 3.18 5.095 3.34 ;
      RECT 5.015 3.18 5.44 3.34 ;
      RECT 5.335 0.625 5.545 0.915 ;
      RECT 5.335 2.7 5.545 2.99 ;
      RECT 5.36 0.77 5.52 1.185 ;
      RECT 5.36 1.105 5.52 1.265 ;
      RECT 5.36 2.35 5.52 2.51 ;
      RECT 5.36 2.43 5.52 2.845 ;
      RECT 5.36 2.845 5.52 3.26 ;
      RECT 5.36 3.18 5.52 3.34 ;
      RECT 5.44 1.105 5.865 1.265 ;
      RECT 5.44 2.35 5.865 2.51 ;
      RECT 5.785 1.105 5.945 1.265 ;
      RECT 5.785 2.35 5.945 2.51 ;
      RECT 5.865 1.105 6.29 1.265 ;
      RECT 5.865 2.35 6.29 2.51 ;
      RECT 6.185 0.625 6.395 0.915 ;
      RECT 6.185 2.7 6.395 2.99 ;
      RECT 6.21 1.105 6.37 1.265 ;
      RECT 6.21 1.185 6.37 1.6 ;
      RECT 6.21 1.52 6.37 1.68 ;
      RECT 6.21 2.35 6.37 2.51 ;
      RECT 6.29 0.69 6.715 0.85 ;
      RECT 6.29 1.52 6.715 1.68 ;
      RECT 6.29 2.35 6.715 2.51 ;
      RECT 6.29 2.765 6.715 2.925 ;
      RECT 6.635 0.64 6.795 0.9 ;
      RECT 6.635 1.52 6.795 1.68 ;
      RECT 6.635 2.35 6.795 2.51 ;
      RECT 6.635 2.715 6.795 2.975 ;
      RECT 6.715 1.52 7.055 1.68 ;
      RECT 6.715 2.35 7.055 2.51 ;
      RECT 6.95 1.04 7.16 1.33 ;
      RECT 6.975 1.52 7.135 1.68 ;
      RECT 6.975 1.935 7.135 2.095 ;
      RECT 6.975 2.015 7.135 2.43 ;
      RECT 6.975 2.35 7.135 2.51 ;
      RECT 7.055 1.105 7.395 1.265 ;
      RECT 7.055 1.52 7.395 1.68 ;
      RECT 7.055 1.935 7.395 2.095 ;
      RECT 7.315 0.64 7.475 0.9 ;
      RECT 7.315 1.105 7.475 1.265 ;
      RECT 7.315 1.52 7.475 1.68 ;
      RECT 7.315 1.935 7.475 2.095 ;
      RECT 7.315 2.715 7.475 2.975 ;
      RECT 7.315 2.845 7.475 3.26 ;
      RECT 7.315 3.18 7.475 3.34 ;
      RECT 7.395 0.69 7.65 0.85 ;
      RECT 7.395 1.105 7.65 1.265 ;
      RECT 7.395 1.52 7.65 1.68 ;
      RECT 7.395 1.935 7.65 2.095 ;
      RECT 7.395 3.18 7.65 3.34 ;
      RECT 7.57 0.69 7.73 0.85 ;
      RECT 7.57 1.105 7.73 1.265 ;
      RECT 7.57 1.52 7.73 1.68 ;
      RECT 7.57 1.935 7.73 2.095 ;
      RECT 7.57 3.18 7.73 3.34 ;
      RECT 7.65 0.69 7.905 0.85 ;
      RECT 7.65 1.105 7.905 1.265 ;
      RECT 7.65 1.52 7.905 1.68 ;
      RECT 7.65 1.935 7.905 2.095 ;
      RECT 7.65 3.18 7.905 3.34 ;
      RECT 7.8 0.625 8.01 0.915 ;
      RECT 7.8 2.285 8.01 2.575 ;
      RECT 7.825 1.105 7.985 1.265 ;
      RECT 7.825 1.47 7.985 1.73 ;
      RECT 7.825 1.935 7.985 2.095 ;
      RECT 7.825 2.43 7.985 2.845 ;
      RECT 7.825 2.765 7.985 2.925 ;
      RECT 7.825 2.845 7.985 3.26 ;
      RECT 7.825 3.18 7.985 3.34 ;
      RECT 7.905 1.105 8.33 1.265 ;
      RECT 7.905 1.935 8.33 2.095 ;
      RECT 7.905 2.35 8.33 2.51 ;
      RECT 8.25 1.105 8.41 1.265 ;
      RECT 8.25 1.52 8.41 1.68 ;
      RECT 8.25 1.6 8.41 2.015 ;
      RECT 8.25 1.935 8.41 2.095 ;
      RECT 8.25 2.35 8.41 2.51 ;
      RECT 8.33 1.105 8.755 1.265 ;
      RECT 8.33 1.52 8.755 1.68 ;
      RECT 8.33 2.35 8.755 2.51 ;
      RECT 8.65 0.625 8.86 0.915 ;
      RECT 8.675 1.105 8.835 1.265 ;
      RECT 8.675 1.47 8.835 1.73 ;
      RECT 8.675 2.35 8.835 2.51 ;
      RECT 8.675 2.43 8.835 2.845 ;
      RECT 8.675 2.765 8.835 2.925 ;
      RECT 8.675 2.845 8.835 3.26 ;
      RECT 8.675 3.18 8.835 3.34 ;
      RECT 8.755 0.64 9.095 0.9 ;
      RECT 8.755 1.105 9.095 1.265 ;
      RECT 8.755 3.18 9.095 3.34 ;
      RECT 9.015 0.64 9.175 0.9 ;
      RECT 9.015 1.105 9.175 1.265 ;
      RECT 9.015 1.52 9.175 1.68 ;
      RECT 9.015 1.6 9.175 2.015 ;
      RECT 9.015 1.935 9.175 2.095 ;
      RECT 9.015 2.015 9.175 2.43 ;
      RECT 9.015 2.35 9.175 2.51 ;
      RECT 9.015 2.43 9.175 2.845 ;
      RECT 9.015 2.715 9.175 2.975 ;
      RECT 9.015 3.18 9.175 3.34 ;
      RECT 9.095 1.105 9.39 1.265 ;
      RECT 9.095 1.52 9.39 1.68 ;
      RECT 9.095 3.18 9.39 3.34 ;
      RECT 9.31 1.105 9.47 1.265 ;
      RECT 9.31 1.52 9.47 1.68 ;
      RECT 9.31 3.18 9.47 3.34 ;
      RECT 9.39 1.105 9.69 1.265 ;
      RECT 9.39 1.52 9.69 1.68 ;
      RECT 9.39 3.18 9.69 3.34 ;
      RECT 9.585 1.87 9.795 2.16 ;
      RECT 9.61 0.64 9.77 0.9 ;
      RECT 9.61 0.77 9.77 1.185 ;
      RECT 9.61 1.105 9.77 1.265 ;
      RECT 9.61 1.52 9.77 1.68 ;
      RECT 9.61 2.015 9.77 2.43 ;
      RECT 9.61 2.35 9.77 2.51 ;
      RECT 9.61 2.43 9.77 2.845 ;
      RECT 9.61 2.715 9.77 2.975 ;
      RECT 9.61 3.18 9.77 3.34 ;
      RECT 9.69 1.52 10.115 1.68 ;
      RECT 9.69 3.18 10.115 3.34 ;
      RECT 10.035 1.52 10.195 1.68 ;
      RECT 10.035 1.885 10.195 2.145 ;
      RECT 10.035 2.015 10.195 2.43 ;
      RECT 10.035 2.35 10.195 2.51 ;
      RECT 10.035 2.43 10.195 2.845 ;
      RECT 10.035 2.765 10.195 2.925 ;
      RECT 10.035 2.845 10.195 3.26 ;
      RECT 10.035 3.18 10.195 3.34 ;
      RECT 10.115 1.52 10.455 1.68 ;
      RECT 10.115 3.18 10.455 3.34 ;
      RECT 10.35 1.04 10.56 1.33 ;
      RECT 10.375 0.64 10.535 0.9 ;
      RECT 10.375 0.77 10.535 1.185 ;
      RECT 10.375 1.52 10.535 1.68 ;
      RECT 10.375 2.35 10.535 2.51 ;
      RECT 10.375 2.43 10.535 2.845 ;
      RECT 10.375 2.715 10.535 2.975 ;
      RECT 10.375 3.18 10.535 3.34 ;
      RECT 10.455 1.52 10.88 1.68 ;
      RECT 10.455 2.35 10.88 2.51 ;
      RECT 10.455 3.18 10.88 3.34 ;
      RECT 10.775 0.625 10.985 0.915 ;
      RECT 10.775 1.87 10.985 2.16 ;
      RECT 10.8 0.77 10.96 1.185 ;
      RECT 10.8 1.055 10.96 1.315 ;
      RECT 10.8 1.185 10.96 1.6 ;
      RECT 10.8 1.52 10.96 1.68 ;
      RECT 10.8 2.015 10.96 2.43 ;
      RECT 10.8 2.35 10.96 2.51 ;
      RECT 10.8 3.18 10.96 3.34 ;
      RECT 10.88 3.18 11.305 3.34 ;
      RECT 11.225 0.64 11.385 0.9 ;
      RECT 11.225 0.77 11.385 1.185 ;
      RECT 11.225 1.105 11.385 1.265 ;
      RECT 11.225 1.185 11.385 1.6 ;
      RECT 11.225 1.52 11.385 1.68 ;
      RECT 11.225 1.6 11.385 2.015 ;
      RECT 11.225 1.935 11.385 2.095 ;
      RECT 11.225 2.015 11.385 2.43 ;
      RECT 11.225 2.35 11.385 2.51 ;
      RECT 11.225 2.43 11.385 2.845 ;
      RECT 11.225 2.715 11.385 2.975 ;
      RECT 11.225 3.18 11.385 3.34 ;
      RECT 11.305 1.935 11.73 2.095 ;
      RECT 11.305 3.18 11.73 3.34 ;
      RECT 11.625 0.625 11.835 0.915 ;
      RECT 11.65 0.77 11.81 1.185 ;
      RECT 11.65 1.105 11.81 1.265 ;
      RECT 11.65 1.935 11.81 2.095 ;
      RECT 11.65 2.3 11.81 2.56 ;
      RECT 11.65 2.43 11.81 2.845 ;
      RECT 11.65 2.765 11.81 2.925 ;
      RECT 11.65 2.845 11.81 3.26 ;
      RECT 11.65 3.18 11.81 3.34 ;
      RECT 11.73 1.105 11.985 1.265 ;
      RECT 11.73 1.935 11.985 2.095 ;
      RECT 11.905 1.105 12.065 1.265 ;
      RECT 11.905 1.935 12.065 2.095 ;
      RECT 11.985 1.105 12.24 1.265 ;
      RECT 11.985 1.935 12.24 2.095 ;
      RECT 12.135 2.285 12.345 2.575 ;
      RECT 12.16 0.64 12.32 0.9 ;
      RECT 12.16 1.105 12.32 1.265 ;
      RECT 12.16 1.935 12.32 2.095 ;
      RECT 12.16 2.43 12.32 2.845 ;
      RECT 12.16 2.715 12.32 2.975 ;
      RECT 12.16 2.845 12.32 3.26 ;
      RECT 12.16 3.18 12.32 3.34 ;
      RECT 12.24 0.69 12.665 0.85 ;
      RECT 12.24 1.105 12.665 1.265 ;
      RECT 12.24 1.935 12.665 2.095 ;
      RECT 12.24 3.18 12.665 3.34 ;
      RECT 12.56 0.625 12.77 0.915 ;
      RECT 12.56 2.7 12.77 2.99 ;
      RECT 12.585 1.105 12.745 1.265 ;
      RECT 12.585 1.185 12.745 1.6 ;
      RECT 12.585 1.47 12.745 1.73 ;
      RECT 12.585 1.935 12.745 2.095 ;
      RECT 12.585 3.18 12.745 3.34 ;
      RECT 12.665 1.935 13.09 2.095 ;
      RECT 12.665 2.765 13.09 2.925 ;
      RECT 12.665 3.18 13.09 3.34 ;
      RECT 12.985 1.04 13.195 1.33 ;
      RECT 12.985 1.87 13.195 2.16 ;
      RECT 13.01 0.64 13.17 0.9 ;
      RECT 13.01 0.77 13.17 1.185 ;
      RECT 13.01 2.715 13.17 2.975 ;
      RECT 13.01 3.18 13.17 3.34 ;
      RECT 13.09 1.105 13.385 1.265 ;
      RECT 13.09 3.18 13.385 3.34 ;
      RECT 13.305 1.105 13.465 1.265 ;
      RECT 13.305 3.18 13.465 3.34 ;
      RECT 13.385 1.105 13.685 1.265 ;
      RECT 13.385 3.18 13.685 3.34 ;
      RECT 13.605 0.64 13.765 0.9 ;
      RECT 13.605 0.77 13.765 1.185 ;
      RECT 13.605 1.105 13.765 1.265 ;
      RECT 13.605 1.185 13.765 1.6 ;
      RECT 13.605 1.52 13.765 1.68 ;
      RECT 13.605 1.6 13.765 2.015 ;
      RECT 13.605 1.935 13.765 2.095 ;
      RECT 13.605 2.015 13.765 2.43 ;
      RECT 13.605 2.35 13.765 2.51 ;
      RECT 13.605 2.43 13.765 2.845 ;
      RECT 13.605 2.715 13.765 2.975 ;
      RECT 13.605 3.18 13.765 3.34 ;
      RECT 13.685 3.18 14.11 3.34 ;
      RECT 14.03 1.885 14.19 2.145 ;
      RECT 14.03 2.35 14.19 2.51 ;
      RECT 14.03 2.43 14.19 2.845 ;
      RECT 14.03 2.765 14.19 2.925 ;
      RECT 14.03 2.845 14.19 3.26 ;
      RECT 14.03 3.18 14.19 3.34 ;
      RECT 14.11 1.935 14.45 2.095 ;
      RECT 14.11 2.35 14.45 2.51 ;
      RECT 14.37 1.105 14.53 1.265 ;
      RECT 14.37 1.185 14.53 1.6 ;
      RECT 14.37 1.52 14.53 1.68 ;
      RECT 14.37 1.6 14.53 2.015 ;
      RECT 14.37 1.935 14.53 2.095 ;
      RECT 14.37 2.35 14.53 2.51 ;
      RECT 14.45 1.105 14.79 1.265 ;
      RECT 14.45 1.935 14.79 2.095 ;
      RECT 14.45 2.35 14.79 2.51 ;
      RECT 14.71 0.69 14.87 0.85 ;
      RECT 14.71 0.77 14.87 1.185 ;
      RECT 14.71 1.105 14.87 1.265 ;
      RECT 14.71 1.935 14.87 2.095 ;
      RECT 14.71 2.35 14.87 2.51 ;
      RECT 14.71 2.43 14.87 2.845 ;
      RECT 14.71 2.765 14.87 2.925 ;
      RECT 14.71 2.845 14.87 3.26 ;
      RECT 14.71 3.18 14.87 3.34 ;
      RECT 14.79 0.69 15.215 0.85 ;
      RECT 14.79 1.935 15.215 2.095 ;
      RECT 14.79 3.18 15.215 3.34 ;
      RECT 15.11 2.285 15.32 2.575 ;
      RECT 15.135 0.64 15.295 0.9 ;
      RECT 15.135 1.935 15.295 2.095 ;
      RECT 15.135 2.015 15.295 2.43 ;
      RECT 15.135 2.43 15.295 2.845 ;
      RECT 15.135 2.715 15.295 2.975 ;
      RECT 15.135 3.18 15.295 3.34 ;
      RECT 15.215 3.18 15.555 3.34 ;
      RECT 15.475 3.18 15.635 3.34 ;
      RECT 15.555 3.18 15.895 3.34 ;
      RECT 15.79 1.87 16 2.16 ;
      RECT 15.815 3.18 15.975 3.34 ;
      RECT 15.895 1.935 16.15 2.095 ;
      RECT 15.895 3.18 16.15 3.34 ;
      RECT 16.07 1.935 16.23 2.095 ;
      RECT 16.07 3.18 16.23 3.34 ;
      RECT 16.15 1.935 16.405 2.095 ;
      RECT 16.15 3.18 16.405 3.34 ;
      RECT 16.3 2.7 16.51 2.99 ;
      RECT 16.325 1.885 16.485 2.145 ;
      RECT 16.325 2.845 16.485 3.26 ;
      RECT 16.325 3.18 16.485 3.34 ;
      RECT 17.15 2.7 17.36 2.99 ;
      RECT 17.175 2.3 17.335 2.56 ;
      RECT 17.175 2.43 17.335 2.845 ;
    LAYER Metal2 ;
      RECT 0.29 0.67 0.49 0.87 ;
      RECT 0.29 0.77 0.49 1.185 ;
      RECT 0.29 1.085 0.49 1.285 ;
      RECT 0.29 1.185 0.49 1.6 ;
      RECT 0.29 1.5 0.49 1.7 ;
      RECT 0.39 0.67 0.675 0.87 ;
      RECT 0.39 1.5 0.675 1.7 ;
      RECT 0.52 0.67 0.83 0.87 ;
      RECT 0.575 1.5 0.775 1.7 ;
      RECT 0.575 1.6 0.775 2.015 ;
      RECT 0.575 1.915 0.775 2.115 ;
      RECT 0.575 2.015 0.775 2.43 ;
      RECT 0.575 2.33 0.775 2.53 ;
      RECT 0.675 0.67 1.13 0.87 ;
      RECT 0.675 2.33 1.13 2.53 ;
      RECT 0.975 2.33 1.285 2.53 ;
      RECT 1.03 0.67 1.23 0.87 ;
      RECT 1.03 2.43 1.23 2.845 ;
      RECT 1.03 2.745 1.23 2.945 ;
      RECT 1.13 0.67 1.425 0.87 ;
      RECT 1.13 2.745 1.425 2.945 ;
      RECT 1.325 0.67 1.525 0.87 ;
      RECT 1.325 2.745 1.525 2.945 ;
      RECT 1.425 0.67 1.725 0.87 ;
      RECT 1.425 2.745 1.725 2.945 ;
      RECT 1.57 1.5 1.88 1.7 ;
      RECT 1.57 2.33 1.88 2.53 ;
      RECT 1.625 0.67 1.825 0.87 ;
      RECT 1.625 1.6 1.825 2.015 ;
      RECT 1.625 1.915 1.825 2.115 ;
      RECT 1.625 2.015 1.825 2.43 ;
      RECT 1.625 2.745 1.825 2.945 ;
      RECT 1.725 0.67 2.095 0.87 ;
      RECT 1.725 1.5 2.095 1.7 ;
      RECT 1.725 2.745 2.095 2.945 ;
      RECT 1.94 0.67 2.25 0.87 ;
      RECT 1.995 1.5 2.195 1.7 ;
      RECT 1.995 2.745 2.195 2.945 ;
      RECT 2.095 0.67 2.465 0.87 ;
      RECT 2.095 1.5 2.465 1.7 ;
      RECT 2.095 2.745 2.465 2.945 ;
      RECT 2.365 0.67 2.565 0.87 ;
      RECT 2.365 1.5 2.565 1.7 ;
      RECT 2.365 2.745 2.565 2.945 ;
      RECT 2.465 0.67 2.72 0.87 ;
      RECT 2.465 1.5 2.72 1.7 ;
      RECT 2.465 2.745 2.72 2.945 ;
      RECT 2.62 0.67 2.82 0.87 ;
      RECT 2.62 1.5 2.82 1.7 ;
      RECT 2.62 1.6 2.82 2.015 ;
      RECT 2.62 1.915 2.82 2.115 ;
      RECT 2.62 2.015 2.82 2.43 ;
      RECT 2.62 2.33 2.82 2.53 ;
      RECT 2.62 2.745 2.82 2.945 ;
      RECT 2.72 0.67 3.06 0.87 ;
      RECT 2.72 1.5 3.06 1.7 ;
      RECT 2.72 2.33 3.06 2.53 ;
      RECT 2.72 2.745 3.06 2.945 ;
      RECT 2.96 0.67 3.16 0.87 ;
      RECT 2.96 1.5 3.16 1.7 ;
      RECT 2.96 2.33 3.16 2.53 ;
      RECT 2.96 2.745 3.16 2.945 ;
      RECT 3.06 0.67 3.485 0.87 ;
      RECT 3.06 1.5 3.485 1.7 ;
      RECT 3.06 2.33 3.485 2.53 ;
      RECT 3.06 2.745 3.485 2.945 ;
      RECT 3.33 0.67 3.64 0.87 ;
      RECT 3.385 1.5 3.585 1.7 ;
      RECT 3.385 2.33 3.585 2.53 ;
      RECT 3.385 2.745 3.585 2.945 ;
      RECT 3.485 1.5 3.825 1.7 ;
      RECT 3.485 2.33 3.825 2.53 ;
      RECT 3.485 2.745 3.825 2.945 ;
      RECT 3.67 2.33 3.98 2.53 ;
      RECT 3.725 1.5 3.925 1.7 ;
      RECT 3.725 2.745 3.925 2.945 ;
      RECT 3.825 1.5 4.08 1.7 ;
      RECT 3.825 2.745 4.08 2.945 ;
      RECT 3.98 1.5 4.18 1.7 ;
      RECT 3.98 2.745 4.18 2.945 ;
      RECT 4.08 1.5 4.335 1.7 ;
      RECT 4.08 2.745 4.335 2.945 ;
      RECT 4.18 1.085 4.49 1.285 ;
      RECT 4.235 0.67 4.435 0.87 ;
      RECT 4.235 0.77 4.435 1.185 ;
      RECT 4.235 1.185 4.435 1.6 ;
      RECT 4.235 1.5 4.435 1.7 ;
      RECT 4.235 2.745 4.435 2.945 ;
      RECT 4.335 0.67 4.675 0.87 ;
      RECT 4.335 2.745 4.675 2.945 ;
      RECT 4.575 0.67 4.775 0.87 ;
      RECT 4.575 2.745 4.775 2.945 ;
      RECT 4.675 0.67 5.015 0.87 ;
      RECT 4.675 2.745 5.015 2.945 ;
      RECT 4.915 0.67 5.115 0.87 ;
      RECT 4.915 2.745 5.115 2.945 ;
      RECT 5.015 0.67 5.44 0.87 ;
      RECT 5.015 2.745 5.44 2.945 ;
      RECT 5.285 0.67 5.595 0.87 ;
      RECT 5.285 2.745 5.595 2.945 ;
      RECT 6.135 0.67 6.445 0.87 ;
      RECT 6.135 2.745 6.445 2.945 ;
      RECT 6.29 0.67 6.715 0.87 ;
      RECT 6.29 2.745 6.715 2.945 ;
      RECT 6.615 0.67 6.815 0.87 ;
      RECT 6.615 2.745 6.815 2.945 ;
      RECT 6.715 0.67 7.055 0.87 ;
      RECT 6.715 2.745 7.055 2.945 ;
      RECT 6.9 1.085 7.21 1.285 ;
      RECT 6.955 0.67 7.155 0.87 ;
      RECT 6.955 2.745 7.155 2.945 ;
      RECT 7.055 0.67 7.395 0.87 ;
      RECT 7.055 1.085 7.395 1.285 ;
      RECT 7.055 2.745 7.395 2.945 ;
      RECT 7.295 0.67 7.495 0.87 ;
      RECT 7.295 0.77 7.495 1.185 ;
      RECT 7.295 1.085 7.495 1.285 ;
      RECT 7.295 1.185 7.495 1.6 ;
      RECT 7.295 1.5 7.495 1.7 ;
      RECT 7.295 1.6 7.495 2.015 ;
      RECT 7.295 1.915 7.495 2.115 ;
      RECT 7.295 2.015 7.495 2.43 ;
      RECT 7.295 2.33 7.495 2.53 ;
      RECT 7.295 2.43 7.495 2.845 ;
      RECT 7.295 2.745 7.495 2.945 ;
      RECT 7.395 2.745 7.65 2.945 ;
      RECT 7.55 2.745 7.75 2.945 ;
      RECT 7.65 2.745 7.905 2.945 ;
      RECT 7.75 0.67 8.06 0.87 ;
      RECT 7.75 2.33 8.06 2.53 ;
      RECT 7.805 0.77 8.005 1.185 ;
      RECT 7.805 1.085 8.005 1.285 ;
      RECT 7.805 1.915 8.005 2.115 ;
      RECT 7.805 2.015 8.005 2.43 ;
      RECT 7.805 2.745 8.005 2.945 ;
      RECT 7.905 1.085 8.33 1.285 ;
      RECT 7.905 1.915 8.33 2.115 ;
      RECT 7.905 2.745 8.33 2.945 ;
      RECT 8.23 1.085 8.43 1.285 ;
      RECT 8.23 1.185 8.43 1.6 ;
      RECT 8.23 1.5 8.43 1.7 ;
      RECT 8.23 1.6 8.43 2.015 ;
      RECT 8.23 1.915 8.43 2.115 ;
      RECT 8.23 2.745 8.43 2.945 ;
      RECT 8.33 2.745 8.755 2.945 ;
      RECT 8.6 0.67 8.91 0.87 ;
      RECT 8.655 2.745 8.855 2.945 ;
      RECT 8.755 0.67 9.095 0.87 ;
      RECT 8.755 2.745 9.095 2.945 ;
      RECT 8.995 0.67 9.195 0.87 ;
      RECT 8.995 1.5 9.195 1.7 ;
      RECT 8.995 1.6 9.195 2.015 ;
      RECT 8.995 1.915 9.195 2.115 ;
      RECT 8.995 2.015 9.195 2.43 ;
      RECT 8.995 2.33 9.195 2.53 ;
      RECT 8.995 2.745 9.195 2.945 ;
      RECT 9.095 0.67 9.39 0.87 ;
      RECT 9.095 1.5 9.39 1.7 ;
      RECT 9.095 2.33 9.39 2.53 ;
      RECT 9.095 2.745 9.39 2.945 ;
      RECT 9.29 0.67 9.49 0.87 ;
      RECT 9.29 1.085 9.49 1.285 ;
      RECT 9.29 1.185 9.49 1.6 ;
      RECT 9.29 1.5 9.49 1.7 ;
      RECT 9.29 2.33 9.49 2.53 ;
      RECT 9.29 2.745 9.49 2.945 ;
      RECT 9.39 0.67 9.69 0.87 ;
      RECT 9.39 1.085 9.69 1.285 ;
      RECT 9.39 2.33 9.69 2.53 ;
      RECT 9.39 2.745 9.69 2.945 ;
      RECT 9.535 1.915 9.845 2.115 ;
      RECT 9.59 0.67 9.79 0.87 ;
      RECT 9.59 1.085 9.79 1.285 ;
      RECT 9.59 2.33 9.79 2.53 ;
      RECT 9.59 2.745 9.79 2.945 ;
      RECT 9.69 0.67 10.115 0.87 ;
      RECT 9.69 1.085 10.115 1.285 ;
      RECT 9.69 1.915 10.115 2.115 ;
      RECT 9.69 2.33 10.115 2.53 ;
      RECT 9.69 2.745 10.115 2.945 ;
      RECT 10.015 0.67 10.215 0.87 ;
      RECT 10.015 1.085 10.215 1.285 ;
      RECT 10.015 1.5 10.215 1.7 ;
      RECT 10.015 1.6 10.215 2.015 ;
      RECT 10.015 1.915 10.215 2.115 ;
      RECT 10.015 2.33 10.215 2.53 ;
      RECT 10.015 2.745 10.215 2.945 ;
      RECT 10.115 0.67 10.455 0.87 ;
      RECT 10.115 1.085 10.455 1.285 ;
      RECT 10.115 1.5 10.455 1.7 ;
      RECT 10.115 2.33 10.455 2.53 ;
      RECT 10.115 2.745 10.455 2.945 ;
      RECT 10.3 1.085 10.61 1.285 ;
      RECT 10.355 0.67 10.555 0.87 ;
      RECT 10.355 1.5 10.555 1.7 ;
      RECT 10.355 2.33 10.555 2.53 ;
      RECT 10.355 2.745 10.555 2.945 ;
      RECT 10.455 0.67 10.88 0.87 ;
      RECT 10.455 1.5 10.88 1.7 ;
      RECT 10.455 2.33 10.88 2.53 ;
      RECT 10.455 2.745 10.88 2.945 ;
      RECT 10.725 0.67 11.035 0.87 ;
      RECT 10.725 1.915 11.035 2.115 ;
      RECT 10.78 1.5 10.98 1.7 ;
      RECT 10.78 2.33 10.98 2.53 ;
      RECT 10.78 2.745 10.98 2.945 ;
      RECT 10.88 0.67 11.305 0.87 ;
      RECT 10.88 1.5 11.305 1.7 ;
      RECT 10.88 1.915 11.305 2.115 ;
      RECT 10.88 2.33 11.305 2.53 ;
      RECT 10.88 2.745 11.305 2.945 ;
      RECT 11.205 0.67 11.405 0.87 ;
      RECT 11.205 1.085 11.405 1.285 ;
      RECT 11.205 1.185 11.405 1.6 ;
      RECT 11.205 1.5 11.405 1.7 ;
      RECT 11.205 1.915 11.405 2.115 ;
      RECT 11.205 2.33 11.405 2.53 ;
      RECT 11.205 2.745 11.405 2.945 ;
      RECT 11.305 0.67 11.73 0.87 ;
      RECT 11.305 1.085 11.73 1.285 ;
      RECT 11.305 1.915 11.73 2.115 ;
      RECT 11.305 2.33 11.73 2.53 ;
      RECT 11.305 2.745 11.73 2.945 ;
      RECT 11.575 0.67 11.885 0.87 ;
      RECT 11.63 1.085 11.83 1.285 ;
      RECT 11.63 1.915 11.83 2.115 ;
      RECT 11.63 2.33 11.83 2.53 ;
      RECT 11.63 2.745 11.83 2.945 ;
      RECT 11.73 1.085 11.985 1.285 ;
      RECT 11.73 1.915 11.985 2.115 ;
      RECT 11.73 2.33 11.985 2.53 ;
      RECT 11.73 2.745 11.985 2.945 ;
      RECT 11.885 1.085 12.085 1.285 ;
      RECT 11.885 1.915 12.085 2.115 ;
      RECT 11.885 2.33 12.085 2.53 ;
      RECT 11.885 2.745 12.085 2.945 ;
      RECT 11.985 1.085 12.24 1.285 ;
      RECT 11.985 1.915 12.24 2.115 ;
      RECT 11.985 2.33 12.24 2.53 ;
      RECT 11.985 2.745 12.24 2.945 ;
      RECT 12.085 2.33 12.395 2.53 ;
      RECT 12.14 1.085 12.34 1.285 ;
      RECT 12.14 1.5 12.34 1.7 ;
      RECT 12.14 1.6 12.34 2.015 ;
      RECT 12.14 1.915 12.34 2.115 ;
      RECT 12.14 2.745 12.34 2.945 ;
      RECT 12.24 1.085 12.665 1.285 ;
      RECT 12.24 1.5 12.665 1.7 ;
      RECT 12.24 2.745 12.665 2.945 ;
      RECT 12.51 0.67 12.82 0.87 ;
      RECT 12.51 2.745 12.82 2.945 ;
      RECT 12.565 1.085 12.765 1.285 ;
      RECT 12.565 1.5 12.765 1.7 ;
      RECT 12.665 0.67 13.09 0.87 ;
      RECT 12.665 1.085 13.09 1.285 ;
      RECT 12.665 1.5 13.09 1.7 ;
      RECT 12.935 1.085 13.245 1.285 ;
      RECT 12.935 1.915 13.245 2.115 ;
      RECT 12.99 0.67 13.19 0.87 ;
      RECT 12.99 1.5 13.19 1.7 ;
      RECT 12.99 2.015 13.19 2.43 ;
      RECT 12.99 2.33 13.19 2.53 ;
      RECT 13.09 0.67 13.385 0.87 ;
      RECT 13.09 1.5 13.385 1.7 ;
      RECT 13.09 2.33 13.385 2.53 ;
      RECT 13.285 0.67 13.485 0.87 ;
      RECT 13.285 1.5 13.485 1.7 ;
      RECT 13.285 2.33 13.485 2.53 ;
      RECT 13.385 0.67 13.685 0.87 ;
      RECT 13.385 1.5 13.685 1.7 ;
      RECT 13.385 2.33 13.685 2.53 ;
      RECT 13.585 0.67 13.785 0.87 ;
      RECT 13.585 0.77 13.785 1.185 ;
      RECT 13.585 1.085 13.785 1.285 ;
      RECT 13.585 1.185 13.785 1.6 ;
      RECT 13.585 1.5 13.785 1.7 ;
      RECT 13.585 1.6 13.785 2.015 ;
      RECT 13.585 1.915 13.785 2.115 ;
      RECT 13.585 2.33 13.785 2.53 ;
      RECT 13.685 1.915 14.11 2.115 ;
      RECT 13.685 2.33 14.11 2.53 ;
      RECT 14.01 1.915 14.21 2.115 ;
      RECT 14.01 2.33 14.21 2.53 ;
      RECT 14.11 1.915 14.45 2.115 ;
      RECT 14.11 2.33 14.45 2.53 ;
      RECT 14.35 1.915 14.55 2.115 ;
      RECT 14.35 2.33 14.55 2.53 ;
      RECT 14.45 1.915 14.79 2.115 ;
      RECT 14.45 2.33 14.79 2.53 ;
      RECT 14.69 1.915 14.89 2.115 ;
      RECT 14.69 2.33 14.89 2.53 ;
      RECT 14.79 1.915 15.215 2.115 ;
      RECT 14.79 2.33 15.215 2.53 ;
      RECT 15.06 2.33 15.37 2.53 ;
      RECT 15.115 1.915 15.315 2.115 ;
      RECT 15.215 1.915 15.555 2.115 ;
      RECT 15.455 1.915 15.655 2.115 ;
      RECT 15.555 1.915 15.895 2.115 ;
      RECT 15.74 1.915 16.05 2.115 ;
      RECT 16.25 2.745 16.56 2.945 ;
      RECT 16.405 2.745 16.83 2.945 ;
      RECT 16.73 2.745 16.93 2.945 ;
      RECT 16.83 2.745 17.255 2.945 ;
      RECT 17.1 2.745 17.41 2.945 ;
  END
END su_fa_1

END LIBRARY
