magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< via1 >>
rect 9580 736 9620 776
<< via2 >>
rect 9380 660 9420 700
rect 9472 660 9512 700
rect 9564 660 9604 700
rect 9656 660 9696 700
rect 9748 660 9788 700
rect 9380 812 9420 852
rect 9472 812 9512 852
rect 9564 812 9604 852
rect 9656 812 9696 852
rect 9748 812 9788 852
<< via3 >>
rect 9380 660 9420 700
rect 9472 660 9512 700
rect 9564 660 9604 700
rect 9656 660 9696 700
rect 9748 660 9788 700
rect 9380 812 9420 852
rect 9472 812 9512 852
rect 9564 812 9604 852
rect 9656 812 9696 852
rect 9748 812 9788 852
<< via4 >>
rect 9380 660 9420 700
rect 9472 660 9512 700
rect 9564 660 9604 700
rect 9656 660 9696 700
rect 9748 660 9788 700
rect 9380 812 9420 852
rect 9472 812 9512 852
rect 9564 812 9604 852
rect 9656 812 9696 852
rect 9748 812 9788 852
<< properties >>
string FIXED_BBOX 0 0 19200 1512
<< end >>
