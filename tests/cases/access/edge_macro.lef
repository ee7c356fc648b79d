# Test macros for the abutment fixture
#
# edge_pins: pin A's Metal2 is 0.05 um from the left side and pin B's 0.05 um from the
# right. Two abutted copies put B of one 0.10 um from A of the next, under the 0.21 um
# Metal2 spacing, so the abutment fixture must fail.
#
# edge_via: pin A is 0.21 by 0.21 um of Metal1, 0.20 um from the left side, with its own
# obstructions 0.18 um above, below and to the right. A Via1 pad turned up or down, or
# centred, comes within 0.14 um of them, so the only pad that fits is 0.29 um wide and
# flush with A's right edge, reaching to 0.12 um from the left side. Alone the cell has
# that access point. A Metal1 obstruction runs along the right side, so beside a copy of
# itself that pad is 0.12 um from the neighbour's metal, under the 0.18 um Metal1 spacing,
# and the abutment fixture must fail.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO edge_pins
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CairnSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.05 2.0 0.25 3.0 ;
    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.19 4.5 1.39 5.5 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4.0 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0 7.34 1.44 7.78 ;
    END
  END VSS
END edge_pins

MACRO edge_via
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CairnSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 1.575 0.41 1.785 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4.0 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0 7.34 1.44 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.59 1.235 0.75 2.125 ;
      RECT 0 1.235 0.75 1.395 ;
      RECT 0 1.965 0.75 2.125 ;
      RECT 1.28 0.4 1.44 3.38 ;
      RECT 1.28 4.18 1.44 7.16 ;
  END
END edge_via

END LIBRARY
