# ==============================================================================
# line_vias.lef  Via arrays of the line nets' non-default rule
# ==============================================================================

# Eight cuts of 0.19 um on a 0.48 um pitch carry 3.2 mA at the kit's 0.4 mA a
# cut, against the 2.4 mA of DC line current. Two rows keep the landing within
# the 1.22 um line pins of TXDRV_X1.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

VIA Via2_line
  LAYER Metal2 ;
    RECT -0.865 -0.385 0.865 0.385 ;
  LAYER Via2 ;
    RECT -0.815 -0.335 -0.625 -0.145 ;
    RECT -0.335 -0.335 -0.145 -0.145 ;
    RECT 0.145 -0.335 0.335 -0.145 ;
    RECT 0.625 -0.335 0.815 -0.145 ;
    RECT -0.815 0.145 -0.625 0.335 ;
    RECT -0.335 0.145 -0.145 0.335 ;
    RECT 0.145 0.145 0.335 0.335 ;
    RECT 0.625 0.145 0.815 0.335 ;
  LAYER Metal3 ;
    RECT -0.865 -0.385 0.865 0.385 ;
END Via2_line

VIA Via3_line
  LAYER Metal3 ;
    RECT -0.865 -0.385 0.865 0.385 ;
  LAYER Via3 ;
    RECT -0.815 -0.335 -0.625 -0.145 ;
    RECT -0.335 -0.335 -0.145 -0.145 ;
    RECT 0.145 -0.335 0.335 -0.145 ;
    RECT 0.625 -0.335 0.815 -0.145 ;
    RECT -0.815 0.145 -0.625 0.335 ;
    RECT -0.335 0.145 -0.145 0.335 ;
    RECT 0.145 0.145 0.335 0.335 ;
    RECT 0.625 0.145 0.815 0.335 ;
  LAYER Metal4 ;
    RECT -0.865 -0.385 0.865 0.385 ;
END Via3_line

VIA Via4_line
  LAYER Metal4 ;
    RECT -0.865 -0.385 0.865 0.385 ;
  LAYER Via4 ;
    RECT -0.815 -0.335 -0.625 -0.145 ;
    RECT -0.335 -0.335 -0.145 -0.145 ;
    RECT 0.145 -0.335 0.335 -0.145 ;
    RECT 0.625 -0.335 0.815 -0.145 ;
    RECT -0.815 0.145 -0.625 0.335 ;
    RECT -0.335 0.145 -0.145 0.335 ;
    RECT 0.145 0.145 0.335 0.335 ;
    RECT 0.625 0.145 0.815 0.335 ;
  LAYER Metal5 ;
    RECT -0.865 -0.385 0.865 0.385 ;
END Via4_line

END LIBRARY
