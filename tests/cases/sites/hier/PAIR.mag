magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< via2 >>
rect 1000 600 1100 650
use CUTS  left
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 960 1512
use CUTS  right
timestamp 1700000000
transform -1 0 1920 0 1 0
box 0 0 960 1512
<< properties >>
string FIXED_BBOX 0 0 1920 1512
<< end >>
