magic
tech ihp-sg13g2
timestamp 1797784004
<< nwell >>
rect -24 175 168 581
<< psubdiff >>
rect 0 764 144 771
rect 0 748 16 764
rect 32 748 64 764
rect 80 748 112 764
rect 128 748 144 764
rect 0 741 144 748
rect 0 8 144 15
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 144 8
rect 0 -15 144 -8
<< nsubdiff >>
rect 0 386 144 393
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 144 386
rect 0 363 144 370
<< psubdiffcont >>
rect 16 748 32 764
rect 64 748 80 764
rect 112 748 128 764
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
<< nsubdiffcont >>
rect 16 370 32 386
rect 64 370 80 386
rect 112 370 128 386
<< metal1 >>
rect 0 764 144 778
rect 0 748 16 764
rect 32 748 64 764
rect 80 748 112 764
rect 128 748 144 764
rect 0 734 144 748
rect 0 386 144 400
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 144 386
rect 0 356 144 370
rect 0 8 144 22
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 144 8
rect 0 -22 144 -8
<< metal3 >>
rect 0 620 38 640
rect 58 620 144 640
rect 0 536 86 556
rect 106 536 144 556
rect 0 200 86 220
rect 106 200 144 220
rect 0 116 38 136
rect 58 116 144 136
<< via3 >>
rect 38 620 58 640
rect 86 536 106 556
rect 86 200 106 220
rect 38 116 58 136
<< metal4 >>
rect 38 640 58 645
rect 38 136 58 620
rect 86 556 106 561
rect 86 220 106 536
rect 86 195 106 200
rect 38 111 58 116
<< labels >>
flabel metal3 0 116 144 136 0 FreeSans 160 0 0 0 TAILB
port 1 nsew signal bidirectional
flabel metal3 0 200 144 220 0 FreeSans 160 0 0 0 SWREF
port 2 nsew signal bidirectional
flabel metal1 0 356 144 400 0 FreeSans 160 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -22 144 22 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
flabel metal1 0 734 144 778 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 144 756
string GENERATOR scripts/draw_ibric_template.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
