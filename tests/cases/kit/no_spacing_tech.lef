# Small technology LEF in which M5 has no SPACING
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
 DATABASE MICRONS 1000 ;
END UNITS

PROPERTYDEFINITIONS
  LAYER LEF58_SPACING STRING ;
  LAYER LEF58_WIDTHTABLE STRING ;
END PROPERTYDEFINITIONS

LAYER M1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
 PITCH 0.036 ;
 WIDTH 0.018 ;
 SPACING 0.018 ;
 SPACING 0.030 RANGE 0.036 1.0 ;
 PROPERTY LEF58_SPACING "SPACING 0.5 ENDOFLINE 0.025 WITHIN 0.02 ;" ;
END M1

LAYER V1
  TYPE CUT ;
 SPACING 0.5 ;
 WIDTH 0.5 ;
END V1

LAYER M2
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
 WIDTH 0.018 ; # WIDTH 0.9 in a comment
 SPACING 0.018 ;
 PITCH 0.045 0.036 ;
END M2

LAYER M3
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
 PITCH 0.036 0.045 ;
 WIDTH 0.018 ;
 SPACING 0.018 ;
END M3

LAYER M4
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
 PITCH 0.048 ;
 WIDTH 0.024 ;
 SPACING 0.024 ;
  SPACINGTABLE
 PARALLELRUNLENGTH 0.0
 WIDTH 0.0 0.030
 WIDTH 0.025 0.072 ;
END M4

LAYER M5
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
 PITCH 0.036 0.048 ;
 WIDTH 0.024 ;
END M5

LAYER M6
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
 PITCH 0.064 0.050 ;
 WIDTH 0.032 ;
 SPACING 0.032 ;
END M6

LAYER M7
  TYPE ROUTING ;
 PROPERTY LEF58_WIDTHTABLE
 " WIDTH 0.9 ;
   SPACING 0.9 ;
   PITCH 0.9 ; " ;
  DIRECTION VERTICAL ;
 PITCH 0.064 ;
 WIDTH 0.032 ;
 SPACING 0.032 ;
END M7

LAYER M8
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
 PITCH 0.08 0.08 ;
 WIDTH 0.04 ;
  SPACINGTABLE
 PARALLELRUNLENGTH 0.0 0.4
 WIDTH 0.0 0.040 0.050
 WIDTH 0.06 0.060 0.070 ;
END M8

LAYER M9
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
 PITCH 0.08 0.08 ;
 WIDTH 0.04 ;
  SPACINGTABLE
 PARALLELRUNLENGTH 0.4 0.0
 WIDTH 0.06 0.070 0.060
 WIDTH 0.0 0.050 0.044 ;
END M9

VIA VIA12 Default
  LAYER M1 ;
 RECT -0.009 -0.009 0.009 0.009 ;
  LAYER M2 ;
 RECT -0.009 -0.009 0.009 0.009 ;
END VIA12

END LIBRARY
