# ==============================================================================
# line_vias.lef  Via arrays of the line nets and the strap-site feeds
# ==============================================================================

# A line wire is 1.80 um of Metal5 over a 1.80 um Metal4 pin, so Via4_line
# holds four by four cuts of 0.19 um on a 0.48 um pitch: 6.4 mA at the kit's
# 0.4 mA a cut against 2.97 mA of leg current at ff. A receiver input draws no
# DC current, so its tap takes one cut a layer (Via2_tap to Via4_tap).
# TopVia1_site lands a strap on a site's Metal5 pad with one 0.42 um cut
# (1.4 mA), enclosed by 0.10 um of Metal5 and 0.42 um of TopMetal1.
# TopVia2_strap joins a 1.64 um strap to a TopMetal2 ring segment through a
# 1.90 um TopMetal1 patch, the least that encloses a 0.90 um cut by 0.50 um.

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

VIA Via4_line
  LAYER Metal4 ;
    RECT -0.900 -0.900 0.900 0.900 ;
  LAYER Via4 ;
    RECT -0.815 -0.815 -0.625 -0.625 ;
    RECT -0.335 -0.815 -0.145 -0.625 ;
    RECT 0.145 -0.815 0.335 -0.625 ;
    RECT 0.625 -0.815 0.815 -0.625 ;
    RECT -0.815 -0.335 -0.625 -0.145 ;
    RECT -0.335 -0.335 -0.145 -0.145 ;
    RECT 0.145 -0.335 0.335 -0.145 ;
    RECT 0.625 -0.335 0.815 -0.145 ;
    RECT -0.815 0.145 -0.625 0.335 ;
    RECT -0.335 0.145 -0.145 0.335 ;
    RECT 0.145 0.145 0.335 0.335 ;
    RECT 0.625 0.145 0.815 0.335 ;
    RECT -0.815 0.625 -0.625 0.815 ;
    RECT -0.335 0.625 -0.145 0.815 ;
    RECT 0.145 0.625 0.335 0.815 ;
    RECT 0.625 0.625 0.815 0.815 ;
  LAYER Metal5 ;
    RECT -0.900 -0.900 0.900 0.900 ;
END Via4_line

VIA Via2_tap
  LAYER Metal2 ;
    RECT -0.100 -0.145 0.100 0.145 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal3 ;
    RECT -0.200 -0.200 0.200 0.200 ;
END Via2_tap

VIA Via3_tap
  LAYER Metal3 ;
    RECT -0.200 -0.200 0.200 0.200 ;
  LAYER Via3 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal4 ;
    RECT -0.200 -0.200 0.200 0.200 ;
END Via3_tap

VIA Via4_tap
  LAYER Metal4 ;
    RECT -0.200 -0.200 0.200 0.200 ;
  LAYER Via4 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal5 ;
    RECT -0.200 -0.200 0.200 0.200 ;
END Via4_tap

VIA TopVia1_site
  LAYER Metal5 ;
    RECT -0.310 -0.310 0.310 0.310 ;
  LAYER TopVia1 ;
    RECT -0.210 -0.210 0.210 0.210 ;
  LAYER TopMetal1 ;
    RECT -0.630 -0.630 0.630 0.630 ;
END TopVia1_site

VIA TopVia2_strap
  LAYER TopMetal1 ;
    RECT -0.950 -0.950 0.950 0.950 ;
  LAYER TopVia2 ;
    RECT -0.450 -0.450 0.450 0.450 ;
  LAYER TopMetal2 ;
    RECT -0.950 -0.950 0.950 0.950 ;
END TopVia2_strap

END LIBRARY
