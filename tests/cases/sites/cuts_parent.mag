magic
tech ihp-sg13g2
timestamp 0
<< metal1 >>
rect 0 0 960 22
use cuts  left
timestamp 0
transform 1 0 0 0 1 0
box 0 0 480 756
use cuts  right
timestamp 0
transform -1 0 960 0 1 0
box 0 0 480 756
<< properties >>
string FIXED_BBOX 0 0 960 756
<< end >>
