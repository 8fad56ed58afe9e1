magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
use CUTS  row
array 0 1 960 0 0 1512
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 960 1512
<< properties >>
string FIXED_BBOX 0 0 1920 1512
<< end >>
