magic
tech ihp-sg13g2
timestamp 1700000000
<< checkpaint >>
rect -1000 -1022 1240 1778
<< metal1 >>
rect 0 734 240 778
rect 0 356 240 400
rect 0 -22 240 22
<< metal2 >>
rect 50 270 70 500
rect 145 195 175 225
<< via2 >>
rect 150 200 170 220
<< metal3 >>
rect 0 620 60 640
rect 80 620 240 640
rect 0 536 200 556
rect 220 536 240 556
rect 48 280 192 470
rect 0 200 150 220
rect 170 200 200 220
rect 220 200 240 220
rect 0 116 60 136
rect 80 116 240 136
<< via3 >>
rect 60 620 80 640
rect 200 536 220 556
rect 200 200 220 220
rect 60 116 80 136
<< metal4 >>
rect 60 136 80 620
rect 200 220 220 536
<< labels >>
flabel metal3 s 0 116 240 136 0 FreeSans 160 0 0 0 TAILB
port 1 nsew
rlabel metal3 0 620 240 640 0 TAILB
port 1 nsew
flabel metal3 0 200 240 220 0 FreeSans 160 0 0 0 SWREF
port 2 nsew
rlabel metal3 0 536 240 556 0 SWREF
port 2 nsew
rlabel metal2 50 270 70 500 0 A
port 3 nsew
rlabel metal1 0 356 240 400 0 VDD
port 4 nsew
rlabel metal1 0 -22 240 22 0 VSS
port 5 nsew
<< properties >>
string FIXED_BBOX 0 0 240 756
<< end >>
