magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< polycont >>
rect 600 200 632 300
<< via1 >>
rect 200 260 300 322
rect 300 260 404 322
rect 200 200 404 260
rect 40 40 60 80
rect 60 40 80 80
<< via2 >>
rect 200 750 500 900
rect 200 600 500 750
<< via3 >>
rect 200 1000 238 1038
<< via4 >>
rect 640 640 680 680
rect 600 600 640 640
<< properties >>
string FIXED_BBOX 0 0 960 1512
<< end >>
