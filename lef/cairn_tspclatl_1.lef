# cairn_tspclatl_1 abstract, written by cairn route
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cairn_tspclatl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cairn_tspclatl_1 0 0 ;
  SIZE 4.32 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CairnSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.49 5.73 2.79 6.03 ;
        RECT 2.08 2.02 3.2 2.18 ;
        RECT 2.495 1.995 2.785 2.205 ;
        RECT 2.56 4.54 2.72 5.12 ;
        RECT 2.495 4.515 2.785 4.725 ;
        RECT 2.56 4.96 2.72 5.54 ;
        RECT 2.56 5.38 2.72 5.96 ;
      LAYER Via1 ;
        RECT 2.545 2.005 2.735 2.195 ;
        RECT 2.545 4.525 2.735 4.715 ;
      LAYER Metal2 ;
        RECT 2.54 2 2.74 2.62 ;
        RECT 2.495 2 2.785 2.2 ;
        RECT 2.54 2.42 2.74 3.04 ;
        RECT 2.54 2.84 2.74 4.72 ;
        RECT 2.495 4.52 2.785 4.72 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 1.53 0.87 1.83 ;
        RECT 2.01 5.73 2.31 6.03 ;
        RECT 1.6 6.22 2.72 6.38 ;
        RECT 0.64 1.6 0.8 2.18 ;
        RECT 0.64 2.02 1.28 2.18 ;
        RECT 1.12 2.02 1.28 2.6 ;
        RECT 1.055 2.415 1.345 2.625 ;
        RECT 1.12 6.64 1.76 6.8 ;
        RECT 1.055 6.615 1.345 6.825 ;
        RECT 1.6 6.22 1.76 6.8 ;
        RECT 2.08 5.8 2.24 6.38 ;
      LAYER Via1 ;
        RECT 1.105 2.425 1.295 2.615 ;
        RECT 1.105 6.625 1.295 6.815 ;
      LAYER Metal2 ;
        RECT 1.1 2.42 1.3 3.04 ;
        RECT 1.055 2.42 1.345 2.62 ;
        RECT 1.1 2.84 1.3 4.72 ;
        RECT 1.1 4.52 1.3 5.14 ;
        RECT 1.1 4.94 1.3 5.56 ;
        RECT 1.1 5.36 1.3 5.98 ;
        RECT 1.1 5.78 1.3 6.4 ;
        RECT 1.1 6.2 1.3 6.82 ;
        RECT 1.055 6.62 1.345 6.82 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.985 6.22 4.16 7.16 ;
        RECT 3.98 4.18 4.16 5.54 ;
        RECT 3.04 2.86 4.16 3.02 ;
        RECT 3.455 2.835 3.745 3.045 ;
        RECT 3.52 4.54 4.16 4.7 ;
        RECT 3.455 4.515 3.745 4.725 ;
        RECT 4 5.38 4.16 5.96 ;
        RECT 4 5.8 4.16 6.38 ;
      LAYER Via1 ;
        RECT 3.505 2.845 3.695 3.035 ;
        RECT 3.505 4.525 3.695 4.715 ;
      LAYER Metal2 ;
        RECT 3.5 2.84 3.7 4.72 ;
        RECT 3.455 2.84 3.745 3.04 ;
        RECT 3.455 4.52 3.745 4.72 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 1.6 2.415 1.76 3.78 ;
        RECT 3.04 3.78 3.2 5.54 ;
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
        RECT 1.6 0 1.76 0.995 ;
        RECT 0.16 6.64 0.335 7.56 ;
        RECT 3.04 6.22 3.2 7.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.64 0.4 0.8 0.995 ;
        RECT 2.56 0.4 2.72 0.995 ;
        RECT 0.16 2.415 0.34 3.38 ;
        RECT 2.56 2.415 2.72 3.38 ;
        RECT 1.05 1.53 1.35 1.83 ;
        RECT 2.01 1.53 2.31 1.83 ;
        RECT 2.08 6.56 2.24 7.16 ;
        RECT 1.6 4.18 1.76 5.54 ;
        RECT 0.57 5.73 0.87 6.03 ;
        RECT 1.05 5.73 1.35 6.03 ;
        RECT 0.72 5.73 1.2 6.03 ;
        RECT 1.53 5.73 1.83 6.03 ;
        RECT 1.2 5.73 1.68 6.03 ;
        RECT 3.45 5.73 3.75 6.03 ;
        RECT 1.12 1.6 1.76 1.76 ;
        RECT 1.6 1.6 1.76 2.18 ;
        RECT 1.535 1.995 1.825 2.205 ;
        RECT 1.535 4.515 1.825 4.725 ;
        RECT 1.6 4.96 2.24 5.12 ;
        RECT 2.015 4.935 2.305 5.145 ;
        RECT 2.015 6.615 2.305 6.825 ;
        RECT 2.56 0.76 3.2 0.92 ;
        RECT 2.56 2.44 3.2 2.6 ;
        RECT 3.04 0.76 3.68 0.92 ;
        RECT 3.04 2.44 3.68 2.6 ;
        RECT 2.975 2.415 3.265 2.625 ;
        RECT 3.04 5.8 3.68 5.96 ;
        RECT 2.975 5.775 3.265 5.985 ;
        RECT 3.52 0.76 3.68 1.34 ;
        RECT 3.52 1.18 3.68 1.76 ;
        RECT 3.52 1.6 3.68 2.18 ;
        RECT 3.52 2.02 3.68 2.6 ;
        RECT 0.16 1.18 0.8 1.34 ;
        RECT 0.16 1.18 0.32 1.76 ;
        RECT 0.16 1.6 0.32 2.18 ;
        RECT 0.16 2.02 0.32 2.6 ;
        RECT 0.16 2.86 0.8 3.02 ;
        RECT 0.64 0.76 1.28 0.92 ;
        RECT 0.64 1.18 1.28 1.34 ;
        RECT 0.575 2.835 0.865 3.045 ;
        RECT 0.64 4.54 0.8 5.12 ;
        RECT 0.575 4.515 0.865 4.725 ;
        RECT 0.64 4.96 0.8 5.54 ;
        RECT 0.64 5.38 0.8 5.96 ;
        RECT 1.12 0.76 1.28 1.34 ;
        RECT 1.12 1.18 1.76 1.34 ;
        RECT 1.6 1.18 2.24 1.34 ;
        RECT 2.08 1.18 2.24 1.76 ;
    LAYER Via1 ;
        RECT 1.585 2.005 1.775 2.195 ;
        RECT 1.585 4.525 1.775 4.715 ;
        RECT 2.065 4.945 2.255 5.135 ;
        RECT 2.065 6.625 2.255 6.815 ;
        RECT 3.025 2.425 3.215 2.615 ;
        RECT 3.025 5.785 3.215 5.975 ;
        RECT 0.625 2.845 0.815 3.035 ;
        RECT 0.625 4.525 0.815 4.715 ;
    LAYER Metal2 ;
        RECT 1.58 2 1.78 2.62 ;
        RECT 1.535 2 1.825 2.2 ;
        RECT 1.58 2.42 1.78 3.04 ;
        RECT 1.58 2.84 1.78 4.72 ;
        RECT 1.535 4.52 1.825 4.72 ;
        RECT 2.06 4.94 2.26 5.56 ;
        RECT 2.015 4.94 2.305 5.14 ;
        RECT 2.06 5.36 2.26 5.98 ;
        RECT 2.06 5.78 2.26 6.4 ;
        RECT 2.06 6.2 2.26 6.82 ;
        RECT 2.015 6.62 2.305 6.82 ;
        RECT 3.02 2.42 3.22 3.04 ;
        RECT 2.975 2.42 3.265 2.62 ;
        RECT 3.02 2.84 3.22 4.72 ;
        RECT 3.02 4.52 3.22 5.14 ;
        RECT 3.02 4.94 3.22 5.56 ;
        RECT 3.02 5.36 3.22 5.98 ;
        RECT 2.975 5.78 3.265 5.98 ;
        RECT 0.62 2.84 0.82 4.72 ;
        RECT 0.575 2.84 0.865 3.04 ;
        RECT 0.575 4.52 0.865 4.72 ;
        RECT 0.43 0.19 1.01 1.205 ;
        RECT 0.24 2.205 0.55 3.59 ;
        RECT 0.84 1.32 1.56 2.04 ;
        RECT 1.8 1.32 2.52 1.715 ;
        RECT 1.8 1.715 2.21 1.745 ;
        RECT 1.87 6.655 2.45 7.37 ;
        RECT 1.585 4.235 1.97 5.005 ;
        RECT 0.36 5.845 0.815 6.24 ;
        RECT 0.36 5.52 0.815 5.845 ;
        RECT 1.63 2.455 2.21 2.485 ;
        RECT 1.585 4.73 2.21 5.005 ;
        RECT 1.585 5.845 2.95 5.945 ;
        RECT 0.91 1.39 1.97 1.745 ;
        RECT 0.91 1.745 1.77 1.97 ;
        RECT 1.39 1.745 1.77 2.135 ;
        RECT 1.325 1.785 1.77 2.135 ;
        RECT 0.845 1.79 1.77 2.135 ;
        RECT 1.63 2.485 2.255 2.905 ;
        RECT 1.585 3.325 2.255 4.235 ;
        RECT 1.585 4.235 2.21 4.93 ;
        RECT 1.585 2.905 2.255 3.325 ;
        RECT 1.585 4.305 2.035 4.935 ;
        RECT 1.585 5.005 2.95 5.425 ;
        RECT 1.805 4.725 2.21 5.005 ;
        RECT 1.585 5.005 2.995 5.35 ;
        RECT 1.585 5.425 2.95 5.845 ;
        RECT 1.805 6.655 2.515 7.035 ;
        RECT 1.63 6.685 2.995 7.03 ;
        RECT 1.63 6.655 2.995 6.685 ;
        RECT 0.24 2.63 0.77 2.905 ;
        RECT 0.24 0.97 1.01 1.55 ;
        RECT 0.24 0.97 0.53 1.97 ;
        RECT 0.24 1.39 0.53 2.39 ;
        RECT 0.24 1.81 0.53 2.81 ;
        RECT 0.43 0.55 1.49 1.13 ;
        RECT 0.43 0.97 1.49 1.55 ;
        RECT 0.24 3.325 0.815 4.235 ;
        RECT 0.24 4.235 0.815 4.93 ;
        RECT 0.24 2.905 0.815 3.325 ;
        RECT 0.365 2.625 0.77 2.905 ;
        RECT 0.43 4.33 0.815 5.005 ;
        RECT 0.365 4.305 0.815 4.935 ;
        RECT 0.43 5.005 0.815 5.425 ;
        RECT 0.43 5.425 0.815 5.845 ;
        RECT 0.91 0.55 1.49 1.55 ;
        RECT 0.91 0.97 1.97 1.55 ;
        RECT 1.39 0.97 2.45 1.55 ;
        RECT 1.87 0.97 2.45 1.715 ;
    LAYER Metal3 ;
        RECT 1.63 2.135 1.77 2.455 ;
        RECT 1.325 1.79 1.77 2.135 ;
        RECT 1.63 2.455 1.99 2.905 ;
        RECT 1.585 3.325 1.99 4.235 ;
        RECT 1.585 4.235 1.99 4.93 ;
        RECT 1.585 2.905 1.99 3.325 ;
        RECT 1.585 4.31 2.035 4.93 ;
        RECT 1.85 5.005 2.47 5.77 ;
        RECT 1.805 5.005 2.515 5.35 ;
        RECT 1.805 4.73 2.21 5.005 ;
        RECT 1.85 5.15 2.47 5.945 ;
        RECT 1.805 6.655 2.515 7.03 ;
        RECT 0.41 3.325 0.815 4.235 ;
        RECT 0.41 4.235 0.815 4.93 ;
        RECT 0.41 2.905 0.815 3.325 ;
        RECT 0.365 2.905 0.815 3.25 ;
        RECT 0.365 2.63 0.77 2.905 ;
        RECT 0.365 4.31 0.815 4.93 ;
  END
END cairn_tspclatl_1

END LIBRARY
