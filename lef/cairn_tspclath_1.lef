# cairn_tspclath_1 abstract, written by cairn route
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cairn_tspclath_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cairn_tspclath_1 0 0 ;
  SIZE 4.32 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CairnSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.16 1.18 1.28 1.34 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 2.02 1.76 2.18 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.56 4.54 3.68 4.7 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.16 2.415 0.34 3.78 ;
        RECT 3.04 2.415 3.2 3.78 ;
        RECT 1.12 3.78 1.28 5.145 ;
        RECT 3.98 3.78 4.16 5.54 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0 7.34 4.32 7.78 ;
        RECT 0.16 0 0.335 0.995 ;
        RECT 3.985 0 4.16 0.995 ;
        RECT 1.12 6.565 1.28 7.56 ;
        RECT 3.985 6.22 4.16 7.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 1.6 0.4 1.76 0.995 ;
        RECT 2.56 0.4 2.72 0.995 ;
        RECT 1.12 2.415 1.28 3.38 ;
        RECT 3.98 2.415 4.16 3.38 ;
        RECT 0.57 1.53 0.87 1.83 ;
        RECT 1.05 1.53 1.35 1.83 ;
        RECT 1.53 1.53 1.83 1.83 ;
        RECT 2.01 1.53 2.31 1.83 ;
        RECT 1.68 1.53 2.16 1.83 ;
        RECT 2.49 1.53 2.79 1.83 ;
        RECT 2.16 1.53 2.64 1.83 ;
        RECT 2.97 1.53 3.27 1.83 ;
        RECT 3.45 1.53 3.75 1.83 ;
        RECT 2.08 6.565 2.24 7.16 ;
        RECT 3.04 6.22 3.2 7.16 ;
        RECT 2.08 4.18 2.24 5.145 ;
        RECT 3.04 4.18 3.2 5.54 ;
        RECT 1.53 5.73 1.83 6.03 ;
        RECT 3.45 5.73 3.75 6.03 ;
        RECT 1.12 1.6 1.28 1.76 ;
        RECT 1.12 2.02 1.28 2.18 ;
        RECT 1.6 2.02 1.76 2.18 ;
        RECT 1.6 2.44 1.76 2.6 ;
        RECT 2.08 2.44 2.24 2.6 ;
        RECT 2.56 2.02 2.72 2.18 ;
        RECT 2.56 2.44 2.72 2.6 ;
        RECT 3.04 1.6 3.2 1.76 ;
        RECT 3.04 2.02 3.2 2.18 ;
        RECT 1.12 1.6 1.28 2.18 ;
        RECT 1.6 2.02 1.76 2.6 ;
        RECT 1.6 2.44 2.24 2.6 ;
        RECT 2.08 2.44 2.72 2.6 ;
        RECT 2.56 2.02 3.2 2.18 ;
        RECT 2.56 2.02 2.72 2.6 ;
        RECT 3.04 1.6 3.2 2.18 ;
        RECT 0.64 1.18 0.8 1.34 ;
        RECT 0.64 1.6 0.8 1.76 ;
        RECT 0.64 1.18 0.8 1.76 ;
        RECT 3.04 5.38 3.2 5.54 ;
        RECT 3.04 6.22 3.2 6.38 ;
        RECT 2.975 5.355 3.265 5.565 ;
        RECT 2.975 6.195 3.265 6.405 ;
        RECT 1.12 0.76 1.28 0.92 ;
        RECT 1.12 2.44 1.28 2.6 ;
        RECT 1.6 0.76 1.76 0.92 ;
        RECT 2.08 0.76 2.24 0.92 ;
        RECT 2.08 1.18 2.24 1.34 ;
        RECT 2.56 1.18 2.72 1.34 ;
        RECT 3.04 1.18 3.2 1.34 ;
        RECT 3.52 1.18 3.68 1.34 ;
        RECT 3.52 1.6 3.68 1.76 ;
        RECT 1.12 0.76 1.76 0.92 ;
        RECT 1.055 0.735 1.345 0.945 ;
        RECT 1.055 2.415 1.345 2.625 ;
        RECT 1.6 0.76 2.24 0.92 ;
        RECT 2.08 0.76 2.24 1.34 ;
        RECT 2.08 1.18 2.72 1.34 ;
        RECT 2.56 1.18 3.2 1.34 ;
        RECT 3.04 1.18 3.68 1.34 ;
        RECT 3.52 1.18 3.68 1.76 ;
        RECT 2.08 4.96 2.24 5.12 ;
        RECT 2.08 5.38 2.24 5.54 ;
        RECT 2.08 5.8 2.24 5.96 ;
        RECT 2.08 6.22 2.24 6.38 ;
        RECT 2.08 6.64 2.24 6.8 ;
        RECT 2.56 5.38 2.72 5.54 ;
        RECT 2.56 5.8 2.72 5.96 ;
        RECT 3.04 5.8 3.2 5.96 ;
        RECT 3.52 5.8 3.68 5.96 ;
        RECT 2.08 4.96 2.24 5.54 ;
        RECT 2.08 5.38 2.72 5.54 ;
        RECT 2.08 5.38 2.24 5.96 ;
        RECT 2.08 5.8 2.24 6.38 ;
        RECT 2.08 6.22 2.24 6.8 ;
        RECT 2.56 5.38 2.72 5.96 ;
        RECT 2.56 5.8 3.2 5.96 ;
        RECT 3.04 5.8 3.68 5.96 ;
        RECT 1.6 1.6 1.76 1.76 ;
        RECT 1.6 4.54 1.76 4.7 ;
        RECT 1.6 4.96 1.76 5.12 ;
        RECT 1.6 5.38 1.76 5.54 ;
        RECT 1.6 5.8 1.76 5.96 ;
        RECT 2.56 0.76 2.72 0.92 ;
        RECT 2.56 1.6 2.72 1.76 ;
        RECT 3.04 0.76 3.2 0.92 ;
        RECT 3.52 0.76 3.68 0.92 ;
        RECT 3.52 2.44 3.68 2.6 ;
        RECT 4 2.44 4.16 2.6 ;
        RECT 1.535 1.575 1.825 1.785 ;
        RECT 1.6 4.54 1.76 5.12 ;
        RECT 1.535 4.515 1.825 4.725 ;
        RECT 1.6 4.96 1.76 5.54 ;
        RECT 1.6 5.38 1.76 5.96 ;
        RECT 2.56 0.76 3.2 0.92 ;
        RECT 2.495 0.735 2.785 0.945 ;
        RECT 2.495 1.575 2.785 1.785 ;
        RECT 3.04 0.76 3.68 0.92 ;
        RECT 3.455 0.735 3.745 0.945 ;
        RECT 3.52 2.44 4.16 2.6 ;
        RECT 3.455 2.415 3.745 2.625 ;
    LAYER Metal2 ;
        RECT 3.02 5.36 3.22 5.56 ;
        RECT 3.02 5.78 3.22 5.98 ;
        RECT 3.02 6.2 3.22 6.4 ;
        RECT 3.02 5.36 3.22 5.98 ;
        RECT 2.975 5.36 3.265 5.56 ;
        RECT 3.02 5.78 3.22 6.4 ;
        RECT 2.975 6.2 3.265 6.4 ;
        RECT 1.1 0.74 1.3 0.94 ;
        RECT 1.1 1.16 1.3 1.36 ;
        RECT 1.1 1.58 1.3 1.78 ;
        RECT 1.1 2 1.3 2.2 ;
        RECT 1.1 2.42 1.3 2.62 ;
        RECT 1.1 0.74 1.3 1.36 ;
        RECT 1.055 0.74 1.345 0.94 ;
        RECT 1.1 1.16 1.3 1.78 ;
        RECT 1.1 1.58 1.3 2.2 ;
        RECT 1.1 2 1.3 2.62 ;
        RECT 1.055 2.42 1.345 2.62 ;
        RECT 1.58 1.58 1.78 1.78 ;
        RECT 1.58 2 1.78 2.2 ;
        RECT 1.58 2.42 1.78 2.62 ;
        RECT 1.58 2.84 1.78 3.04 ;
        RECT 1.58 4.52 1.78 4.72 ;
        RECT 2.54 0.74 2.74 0.94 ;
        RECT 2.54 1.16 2.74 1.36 ;
        RECT 2.54 1.58 2.74 1.78 ;
        RECT 3.5 0.74 3.7 0.94 ;
        RECT 3.5 1.16 3.7 1.36 ;
        RECT 3.5 1.58 3.7 1.78 ;
        RECT 3.5 2 3.7 2.2 ;
        RECT 3.5 2.42 3.7 2.62 ;
        RECT 1.58 1.58 1.78 2.2 ;
        RECT 1.535 1.58 1.825 1.78 ;
        RECT 1.58 2 1.78 2.62 ;
        RECT 1.58 2.42 1.78 3.04 ;
        RECT 1.58 2.84 1.78 4.72 ;
        RECT 1.535 4.52 1.825 4.72 ;
        RECT 2.54 0.74 2.74 1.36 ;
        RECT 2.495 0.74 2.785 0.94 ;
        RECT 2.54 1.16 2.74 1.78 ;
        RECT 2.495 1.58 2.785 1.78 ;
        RECT 3.5 0.74 3.7 1.36 ;
        RECT 3.455 0.74 3.745 0.94 ;
        RECT 3.5 1.16 3.7 1.78 ;
        RECT 3.5 1.58 3.7 2.2 ;
        RECT 3.5 2 3.7 2.62 ;
        RECT 3.455 2.42 3.745 2.62 ;
  END
END cairn_tspclath_1

END LIBRARY
