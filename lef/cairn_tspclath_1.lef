# cairn_tspclath_1 abstract, written by cairn route
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cairn_tspclath_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cairn_tspclath_1 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CairnSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.01 5.73 2.31 6.03 ;
        RECT 0.64 1.18 1.76 1.34 ;
        RECT 1.535 1.155 1.825 1.365 ;
        RECT 1.6 5.8 2.24 5.96 ;
        RECT 1.535 5.775 1.825 5.985 ;
      LAYER Via1 ;
        RECT 1.585 1.165 1.775 1.355 ;
        RECT 1.585 5.785 1.775 5.975 ;
      LAYER Metal2 ;
        RECT 1.58 1.16 1.78 1.78 ;
        RECT 1.535 1.16 1.825 1.36 ;
        RECT 1.58 1.58 1.78 2.2 ;
        RECT 1.58 2 1.78 2.62 ;
        RECT 1.58 2.42 1.78 3.04 ;
        RECT 1.58 2.84 1.78 4.72 ;
        RECT 1.58 4.52 1.78 5.14 ;
        RECT 1.58 4.94 1.78 5.56 ;
        RECT 1.58 5.36 1.78 5.98 ;
        RECT 1.535 5.78 1.825 5.98 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.49 1.53 2.79 1.83 ;
        RECT 2.49 5.73 2.79 6.03 ;
        RECT 2.08 6.22 3.2 6.38 ;
        RECT 2.56 5.8 2.72 6.38 ;
      LAYER Via1 ;
        RECT 2.545 1.585 2.735 1.775 ;
        RECT 2.545 5.785 2.735 5.975 ;
      LAYER Metal2 ;
        RECT 2.54 1.58 2.74 2.2 ;
        RECT 2.495 1.58 2.785 1.78 ;
        RECT 2.54 2 2.74 2.62 ;
        RECT 2.54 2.42 2.74 3.04 ;
        RECT 2.54 2.84 2.74 4.72 ;
        RECT 2.54 4.52 2.74 5.14 ;
        RECT 2.54 4.94 2.74 5.56 ;
        RECT 2.54 5.36 2.74 5.98 ;
        RECT 2.495 5.78 2.785 5.98 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 6.22 0.8 7.16 ;
        RECT 0.64 4.18 0.8 5.54 ;
        RECT 0.16 2.44 1.28 2.6 ;
        RECT 0.575 2.415 0.865 2.625 ;
        RECT 0.575 4.515 0.865 4.725 ;
        RECT 0.64 5.38 0.8 5.96 ;
        RECT 0.64 5.8 0.8 6.38 ;
      LAYER Via1 ;
        RECT 0.625 2.425 0.815 2.615 ;
        RECT 0.625 4.525 0.815 4.715 ;
      LAYER Metal2 ;
        RECT 0.62 2.42 0.82 3.04 ;
        RECT 0.575 2.42 0.865 2.62 ;
        RECT 0.62 2.84 0.82 4.72 ;
        RECT 0.575 4.52 0.865 4.72 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 2.56 2.415 2.72 3.78 ;
        RECT 1.6 3.78 1.76 5.54 ;
        RECT 3.5 3.78 3.68 4.7 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0 7.34 3.84 7.78 ;
        RECT 1.12 0 1.28 0.995 ;
        RECT 3.505 0 3.68 0.995 ;
        RECT 1.6 6.22 1.76 7.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.16 0.4 0.335 0.995 ;
        RECT 2.08 0.4 2.24 0.995 ;
        RECT 1.6 2.415 1.76 3.38 ;
        RECT 3.5 2.415 3.68 3.38 ;
        RECT 0.57 1.53 0.87 1.83 ;
        RECT 2.01 1.53 2.31 1.83 ;
        RECT 2.97 1.53 3.27 1.83 ;
        RECT 3.04 6.56 3.2 7.16 ;
        RECT 2.56 4.18 2.72 5.145 ;
        RECT 1.05 5.73 1.35 6.03 ;
        RECT 2.97 5.73 3.27 6.03 ;
        RECT 2.56 4.54 3.2 4.7 ;
        RECT 3.04 1.6 3.2 2.18 ;
        RECT 3.04 2.02 3.2 2.6 ;
        RECT 3.04 2.44 3.2 3.02 ;
        RECT 2.975 2.835 3.265 3.045 ;
        RECT 2.975 4.515 3.265 4.725 ;
        RECT 2.975 6.615 3.265 6.825 ;
        RECT 0.16 0.76 0.32 1.34 ;
        RECT 0.16 1.18 0.32 1.76 ;
        RECT 0.16 1.6 0.32 2.18 ;
        RECT 0.16 2.02 0.8 2.18 ;
        RECT 0.64 2.02 1.28 2.18 ;
        RECT 1.055 1.995 1.345 2.205 ;
        RECT 1.12 2.86 1.76 3.02 ;
        RECT 1.055 2.835 1.345 3.045 ;
        RECT 1.12 4.96 1.28 5.54 ;
        RECT 1.055 4.935 1.345 5.145 ;
        RECT 1.12 5.38 1.28 5.96 ;
        RECT 0.64 1.6 1.28 1.76 ;
        RECT 1.12 1.6 1.76 1.76 ;
        RECT 1.6 1.6 2.24 1.76 ;
        RECT 2.08 0.76 2.24 1.34 ;
        RECT 2.015 0.735 2.305 0.945 ;
        RECT 2.08 1.18 2.72 1.34 ;
        RECT 2.08 1.18 2.24 1.76 ;
        RECT 2.08 4.54 2.24 5.12 ;
        RECT 2.015 4.515 2.305 4.725 ;
        RECT 2.08 4.96 2.24 5.54 ;
        RECT 2.08 5.38 2.72 5.54 ;
        RECT 2.56 1.18 3.2 1.34 ;
        RECT 2.56 5.38 3.2 5.54 ;
        RECT 3.04 1.18 3.68 1.34 ;
        RECT 3.04 5.38 3.2 5.96 ;
        RECT 3.52 1.18 3.68 1.76 ;
        RECT 3.52 1.6 3.68 2.18 ;
        RECT 3.52 2.02 3.68 2.6 ;
    LAYER Via1 ;
        RECT 3.025 2.845 3.215 3.035 ;
        RECT 3.025 4.525 3.215 4.715 ;
        RECT 3.025 6.625 3.215 6.815 ;
        RECT 1.105 2.005 1.295 2.195 ;
        RECT 1.105 2.845 1.295 3.035 ;
        RECT 1.105 4.945 1.295 5.135 ;
        RECT 2.065 0.745 2.255 0.935 ;
        RECT 2.065 4.525 2.255 4.715 ;
    LAYER Metal2 ;
        RECT 3.02 2.84 3.22 4.72 ;
        RECT 2.975 2.84 3.265 3.04 ;
        RECT 3.02 4.52 3.22 5.14 ;
        RECT 2.975 4.52 3.265 4.72 ;
        RECT 3.02 4.94 3.22 5.56 ;
        RECT 3.02 5.36 3.22 5.98 ;
        RECT 3.02 5.78 3.22 6.4 ;
        RECT 3.02 6.2 3.22 6.82 ;
        RECT 2.975 6.62 3.265 6.82 ;
        RECT 1.1 2 1.3 2.62 ;
        RECT 1.055 2 1.345 2.2 ;
        RECT 1.1 2.42 1.3 3.04 ;
        RECT 1.1 2.84 1.3 4.72 ;
        RECT 1.055 2.84 1.345 3.04 ;
        RECT 1.1 4.52 1.3 5.14 ;
        RECT 1.055 4.94 1.345 5.14 ;
        RECT 2.06 0.74 2.26 1.36 ;
        RECT 2.015 0.74 2.305 0.94 ;
        RECT 2.06 1.16 2.26 1.78 ;
        RECT 2.06 1.58 2.26 2.2 ;
        RECT 2.06 2 2.26 2.62 ;
        RECT 2.06 2.42 2.26 3.04 ;
        RECT 2.06 2.84 2.26 4.72 ;
        RECT 2.015 4.52 2.305 4.72 ;
        RECT 1.87 0.19 2.45 0.875 ;
        RECT 3.29 2.205 3.6 3.59 ;
        RECT 0.36 1.615 1.08 2.04 ;
        RECT 3.07 1.32 3.48 2.04 ;
        RECT 2.83 6.655 3.41 7.37 ;
        RECT 3.025 2.63 3.6 2.905 ;
        RECT 3.025 5.425 3.6 5.495 ;
        RECT 3.07 5.845 3.6 5.945 ;
        RECT 3.07 1.39 3.41 2.065 ;
        RECT 3.025 2.065 3.41 2.485 ;
        RECT 3.025 2.485 3.41 2.905 ;
        RECT 3.025 3.325 3.6 4.235 ;
        RECT 3.025 4.235 3.6 4.93 ;
        RECT 3.025 2.905 3.6 3.325 ;
        RECT 3.025 2.625 3.475 2.905 ;
        RECT 3.025 4.31 3.6 5.005 ;
        RECT 3.025 4.305 3.475 4.935 ;
        RECT 3.025 5.005 3.6 5.425 ;
        RECT 3.07 5.495 3.6 5.845 ;
        RECT 3.51 5.945 3.6 6.61 ;
        RECT 3.51 5.99 3.6 6.655 ;
        RECT 2.765 6.655 3.475 7.035 ;
        RECT 2.285 6.655 3.6 7.03 ;
        RECT 2.065 5.425 2.255 5.495 ;
        RECT 2.11 5.495 2.21 5.75 ;
        RECT 0.43 1.645 1.295 1.97 ;
        RECT 0.43 1.615 1.25 1.645 ;
        RECT 2.11 0.905 2.95 1.295 ;
        RECT 1.805 0.525 2.515 0.875 ;
        RECT 1.325 0.53 2.995 0.875 ;
        RECT 2.11 0.875 2.995 0.905 ;
        RECT 2.11 0.905 2.995 1.15 ;
        RECT 2.065 4.235 2.255 4.93 ;
        RECT 2.065 4.33 2.255 5.005 ;
        RECT 2.065 4.305 2.255 4.935 ;
        RECT 2.065 5.005 2.255 5.425 ;
        RECT 2.35 0.97 3.41 1.295 ;
        RECT 2.83 0.97 3.6 1.295 ;
        RECT 3.07 1.295 3.6 1.55 ;
        RECT 3.31 0.97 3.6 1.97 ;
        RECT 3.31 1.39 3.6 2.39 ;
        RECT 3.31 1.81 3.6 2.81 ;
    LAYER Metal3 ;
        RECT 3.025 5.425 3.43 5.495 ;
        RECT 3.07 5.845 3.43 5.945 ;
        RECT 3.025 3.325 3.43 4.235 ;
        RECT 3.025 4.235 3.43 4.93 ;
        RECT 3.025 2.905 3.43 3.325 ;
        RECT 3.025 2.905 3.475 3.25 ;
        RECT 3.025 2.63 3.475 2.905 ;
        RECT 3.025 4.31 3.43 5.005 ;
        RECT 3.025 4.31 3.475 4.93 ;
        RECT 3.025 5.005 3.43 5.425 ;
        RECT 3.07 5.495 3.43 5.845 ;
        RECT 2.765 6.655 3.475 7.03 ;
        RECT 2.11 1.615 2.21 1.645 ;
        RECT 2.11 0.905 2.47 1.295 ;
        RECT 1.805 0.53 2.515 0.875 ;
        RECT 2.11 0.875 2.515 0.905 ;
        RECT 2.11 0.905 2.515 1.15 ;
        RECT 2.11 1.295 2.21 1.615 ;
        RECT 2.065 1.645 2.21 2.065 ;
        RECT 2.065 2.065 2.255 2.485 ;
        RECT 2.065 2.485 2.255 2.905 ;
        RECT 2.065 3.325 2.255 4.235 ;
        RECT 2.065 4.235 2.255 4.93 ;
        RECT 2.065 2.905 2.255 3.325 ;
  END
END cairn_tspclath_1

END LIBRARY
