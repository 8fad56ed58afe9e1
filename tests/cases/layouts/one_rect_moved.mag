magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 0 -44 1344 44
rect 0 1470 1344 1556
<< properties >>
string FIXED_BBOX 0 0 1344 1512
<< end >>
