# cairn_tspclath_1 abstract, written by cairn route
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cairn_tspclath_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cairn_tspclath_1 0 0 ;
  SIZE 3.36 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CairnSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.53 5.73 1.83 6.03 ;
        RECT 0.64 6.22 1.76 6.38 ;
        RECT 1.6 5.8 1.76 6.38 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.49 1.53 2.79 1.83 ;
        RECT 2.01 5.73 2.31 6.03 ;
        RECT 2.08 6.22 3.2 6.38 ;
        RECT 2.08 0.76 2.24 1.34 ;
        RECT 2.015 0.735 2.305 0.945 ;
        RECT 2.08 1.18 2.72 1.34 ;
        RECT 2.08 5.8 2.24 6.38 ;
        RECT 2.56 1.18 2.72 1.76 ;
      LAYER Metal2 ;
        RECT 2.06 0.74 2.26 1.36 ;
        RECT 2.015 0.74 2.305 0.94 ;
        RECT 2.06 1.16 2.26 1.78 ;
        RECT 2.06 1.58 2.26 2.2 ;
        RECT 2.06 2 2.26 2.62 ;
        RECT 2.06 2.42 2.26 3.04 ;
        RECT 2.06 2.84 2.26 4.72 ;
        RECT 2.06 4.52 2.26 5.14 ;
        RECT 2.06 4.94 2.26 5.56 ;
        RECT 2.06 5.36 2.26 5.98 ;
        RECT 2.015 5.78 2.305 5.98 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 0.4 0.8 1.34 ;
        RECT 0.64 2.02 0.8 3.38 ;
        RECT 0.16 0.76 1.28 0.92 ;
        RECT 0.575 1.155 0.865 1.365 ;
        RECT 0.575 1.995 0.865 2.205 ;
      LAYER Metal2 ;
        RECT 0.62 1.16 0.82 1.78 ;
        RECT 0.575 1.16 0.865 1.36 ;
        RECT 0.62 1.58 0.82 2.2 ;
        RECT 0.575 2 0.865 2.2 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 1.6 2.02 1.76 3.78 ;
        RECT 1.12 3.78 1.28 5.145 ;
        RECT 3.02 3.78 3.2 4.7 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0 7.34 3.36 7.78 ;
        RECT 1.6 0 1.76 1.34 ;
        RECT 1.12 6.56 1.28 7.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 3.025 0.4 3.2 0.995 ;
        RECT 2.56 2.415 2.72 3.38 ;
        RECT 1.05 1.53 1.35 1.83 ;
        RECT 2.01 1.53 2.31 1.83 ;
        RECT 0.16 6.565 0.335 7.16 ;
        RECT 2.56 6.56 2.72 7.16 ;
        RECT 0.16 4.18 0.34 5.145 ;
        RECT 2.08 4.18 2.24 5.145 ;
        RECT 0.57 5.73 0.87 6.03 ;
        RECT 2.49 5.73 2.79 6.03 ;
        RECT 1.6 1.6 2.24 1.76 ;
        RECT 1.535 1.575 1.825 1.785 ;
        RECT 1.6 4.54 2.24 4.7 ;
        RECT 1.535 4.515 1.825 4.725 ;
        RECT 1.6 6.64 2.24 6.8 ;
        RECT 1.535 6.615 1.825 6.825 ;
        RECT 2.08 6.64 2.72 6.8 ;
        RECT 0.16 1.6 0.8 1.76 ;
        RECT 0.16 1.6 0.32 2.18 ;
        RECT 0.16 2.02 0.32 2.6 ;
        RECT 0.16 2.44 0.32 3.02 ;
        RECT 0.095 2.835 0.385 3.045 ;
        RECT 0.095 4.515 0.385 4.725 ;
        RECT 0.16 4.96 0.32 5.54 ;
        RECT 0.16 5.38 0.32 5.96 ;
        RECT 0.16 5.8 0.32 6.38 ;
        RECT 0.16 6.22 0.32 6.8 ;
        RECT 0.64 1.6 1.28 1.76 ;
        RECT 0.64 5.38 1.28 5.54 ;
        RECT 0.64 5.38 0.8 5.96 ;
        RECT 1.12 5.38 1.76 5.54 ;
        RECT 1.6 5.38 2.24 5.54 ;
        RECT 2.08 5.38 2.72 5.54 ;
        RECT 2.56 2.02 3.2 2.18 ;
        RECT 2.56 2.02 2.72 2.6 ;
        RECT 2.495 2.835 2.785 3.045 ;
        RECT 2.56 4.54 2.72 5.12 ;
        RECT 2.495 4.515 2.785 4.725 ;
        RECT 2.56 4.96 2.72 5.54 ;
        RECT 2.56 5.38 2.72 5.96 ;
        RECT 3.04 0.76 3.2 1.34 ;
        RECT 3.04 1.18 3.2 1.76 ;
        RECT 3.04 1.6 3.2 2.18 ;
    LAYER Metal2 ;
        RECT 1.58 5.36 1.78 5.98 ;
        RECT 1.58 5.78 1.78 6.4 ;
        RECT 1.58 6.2 1.78 6.82 ;
        RECT 1.535 6.62 1.825 6.82 ;
        RECT 0.14 2.84 0.34 4.72 ;
        RECT 0.14 2.795 0.34 3.085 ;
        RECT 0.14 4.475 0.34 4.765 ;
        RECT 2.815 0.19 3.36 1.205 ;
        RECT 2.35 2.205 2.93 3.59 ;
        RECT 1.8 1.32 2.52 2.04 ;
        RECT 2.35 6.655 2.93 7.37 ;
        RECT 1.87 3.97 2.45 5.355 ;
        RECT 0.36 5.52 1.08 5.945 ;
        RECT 2.28 5.52 3 5.945 ;
        RECT 0.89 1.37 2.47 2.41 ;
        RECT 1.325 1.365 2.035 1.995 ;
        RECT 0.845 1.37 2.515 1.99 ;
        RECT 0.89 1.79 2.47 2.83 ;
        RECT 0.89 2.21 2.47 3.25 ;
        RECT 0.89 2.63 2.47 4.93 ;
        RECT 0.89 4.31 2.47 5.35 ;
        RECT 1.325 4.305 2.035 4.935 ;
        RECT 0.845 4.31 2.515 4.93 ;
        RECT 0.89 4.73 2.47 5.77 ;
        RECT 0.89 5.15 2.47 5.945 ;
        RECT 1.325 6.655 2.035 7.035 ;
        RECT 0.845 6.655 2.515 7.03 ;
        RECT 1.87 6.655 2.93 7.01 ;
        RECT 0.43 5.17 1.49 5.75 ;
        RECT 0.43 5.17 1.01 5.945 ;
        RECT 1.87 5.17 2.93 5.75 ;
        RECT 2.35 1.81 3.36 2.39 ;
        RECT 2.35 1.81 2.93 2.81 ;
        RECT 1.85 2.63 3.36 4.93 ;
        RECT 2.285 2.625 2.995 3.255 ;
        RECT 1.805 2.63 3.36 3.25 ;
        RECT 2.35 4.33 2.93 5.33 ;
        RECT 2.285 4.305 2.995 4.935 ;
        RECT 1.805 4.31 3.36 4.93 ;
        RECT 2.35 4.75 2.93 5.75 ;
        RECT 2.35 5.17 2.93 5.945 ;
        RECT 2.83 0.55 3.36 1.55 ;
        RECT 2.83 0.97 3.36 1.97 ;
        RECT 2.83 1.39 3.36 2.39 ;
    LAYER Metal3 ;
        RECT 1.37 1.37 1.99 2.41 ;
        RECT 1.325 1.37 2.035 1.99 ;
        RECT 1.37 1.79 1.99 2.83 ;
        RECT 1.37 2.21 1.99 3.25 ;
        RECT 1.37 2.63 1.99 4.93 ;
        RECT 1.37 4.31 1.99 5.35 ;
        RECT 1.325 4.31 2.035 4.93 ;
        RECT 1.37 4.73 1.99 5.77 ;
        RECT 1.37 5.15 1.99 5.945 ;
        RECT 1.325 6.655 2.035 7.03 ;
        RECT 2.33 2.63 2.95 4.93 ;
        RECT 2.285 2.63 2.995 3.25 ;
        RECT 2.285 4.31 2.995 4.93 ;
  END
END cairn_tspclath_1

END LIBRARY
