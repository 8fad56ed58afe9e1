magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -2000 -2044 2480 3556
<< metal1 >>
rect 0 1468 480 1556
rect 0 712 480 800
rect 0 -44 480 44
<< metal2 >>
rect 101 540 139 1000
rect 290 390 350 450
<< via2 >>
rect 300 400 340 440
<< metal3 >>
rect 0 1240 120 1280
rect 160 1240 480 1280
rect 0 1072 400 1112
rect 440 1072 480 1112
rect 96 560 384 940
rect 0 400 300 440
rect 340 400 400 440
rect 440 400 480 440
rect 0 232 120 272
rect 160 232 480 272
<< via3 >>
rect 120 1240 160 1280
rect 400 1072 440 1112
rect 400 400 440 440
rect 120 232 160 272
<< metal4 >>
rect 120 272 160 1240
rect 400 440 440 1072
<< labels >>
flabel metal3 s 0 232 480 272 0 FreeSans 320 0 0 0 TAILB
port 1 nsew
rlabel metal3 0 1240 480 1280 0 TAILB
port 1 nsew
flabel metal3 0 400 480 440 0 FreeSans 320 0 0 0 SWREF
port 2 nsew
rlabel metal3 0 1072 480 1112 0 SWREF
port 2 nsew
rlabel metal2 101 540 139 1000 0 A
port 3 nsew
rlabel metal1 0 712 480 800 0 VDD
port 4 nsew
rlabel metal1 0 -44 480 44 0 VSS
port 5 nsew
<< properties >>
<< end >>
