# Test macros for the pin-access fixture, with the access worked out by hand
#
# Via1 pads in the platform's technology LEF are 0.29 by 0.21 um of Metal1 (Via1_XX, Via1_XY)
# or 0.21 by 0.29 um (Via1_YX, Via1_YY), about a 0.19 um cut, and Metal1 spacing is 0.18 um.
#
# access_none: pin A is 0.21 by 0.21 um with obstructions 0.20 um away on all four sides.
# Every pad overhangs the pin by 0.04 um on two opposite sides, which leaves 0.16 um to an
# obstruction, so no Via1 fits and A has no access point.
#
# access_one: pin A is 0.29 by 0.21 um, the Via1_XX pad exactly, with obstructions 0.18 um
# away on all four sides. Only the pad of that shape centred on the pin keeps 0.18 um. A
# step of one 0.005 um grid unit, or the pad turned, leaves 0.175 um or 0.14 um, so A has
# exactly one access point.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO access_none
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
        RECT 0.615 1.575 0.825 1.785 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 0.255 1.215 0.415 2.145 ;
      RECT 1.025 1.215 1.185 2.145 ;
      RECT 0.255 1.215 1.185 1.375 ;
      RECT 0.255 1.985 1.185 2.145 ;
  END
END access_none

MACRO access_one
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
        RECT 0.575 1.575 0.865 1.785 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 0.235 1.235 0.395 2.125 ;
      RECT 1.045 1.235 1.205 2.125 ;
      RECT 0.235 1.235 1.205 1.395 ;
      RECT 0.235 1.965 1.205 2.125 ;
  END
END access_one

END LIBRARY
