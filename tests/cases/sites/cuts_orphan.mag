magic
tech ihp-sg13g2
timestamp 0
use missing  only
timestamp 0
transform 1 0 0 0 1 0
box 0 0 480 756
<< properties >>
string FIXED_BBOX 0 0 480 756
<< end >>
