magic
tech ihp-sg13g2
timestamp 1797818336
<< nwell >>
rect -24 175 408 581
<< psubdiff >>
rect 0 764 384 771
rect 0 748 16 764
rect 32 748 64 764
rect 80 748 112 764
rect 128 748 160 764
rect 176 748 208 764
rect 224 748 256 764
rect 272 748 304 764
rect 320 748 352 764
rect 368 748 384 764
rect 0 741 384 748
rect 0 8 384 15
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 384 8
rect 0 -15 384 -8
<< nsubdiff >>
rect 0 386 384 393
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 160 386
rect 176 370 208 386
rect 224 370 256 386
rect 272 370 304 386
rect 320 370 352 386
rect 368 370 384 386
rect 0 363 384 370
<< psubdiffcont >>
rect 16 748 32 764
rect 64 748 80 764
rect 112 748 128 764
rect 160 748 176 764
rect 208 748 224 764
rect 256 748 272 764
rect 304 748 320 764
rect 352 748 368 764
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
rect 160 -8 176 8
rect 208 -8 224 8
rect 256 -8 272 8
rect 304 -8 320 8
rect 352 -8 368 8
<< nsubdiffcont >>
rect 16 370 32 386
rect 64 370 80 386
rect 112 370 128 386
rect 160 370 176 386
rect 208 370 224 386
rect 256 370 272 386
rect 304 370 320 386
rect 352 370 368 386
<< metal1 >>
rect 0 764 384 778
rect 0 748 16 764
rect 32 748 64 764
rect 80 748 112 764
rect 128 748 160 764
rect 176 748 208 764
rect 224 748 256 764
rect 272 748 304 764
rect 320 748 352 764
rect 368 748 384 764
rect 0 734 384 748
rect 24 408 264 410
rect 24 400 32 408
rect 0 388 32 400
rect 52 388 83 408
rect 103 388 134 408
rect 154 388 185 408
rect 205 388 236 408
rect 256 400 264 408
rect 256 388 384 400
rect 0 386 384 388
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 160 386
rect 176 370 208 386
rect 224 370 256 386
rect 272 370 304 386
rect 320 370 352 386
rect 368 370 384 386
rect 0 367 384 370
rect 0 356 32 367
rect 24 347 32 356
rect 52 347 83 367
rect 103 347 134 367
rect 154 347 185 367
rect 205 347 236 367
rect 256 356 384 367
rect 256 347 264 356
rect 24 346 264 347
rect 0 8 384 22
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 384 8
rect 0 -22 384 -8
<< via1 >>
rect 32 388 52 408
rect 83 388 103 408
rect 134 388 154 408
rect 185 388 205 408
rect 236 388 256 408
rect 32 347 52 367
rect 83 347 103 367
rect 134 347 154 367
rect 185 347 205 367
rect 236 347 256 367
<< metal2 >>
rect 24 408 264 420
rect 24 388 32 408
rect 52 388 83 408
rect 103 388 134 408
rect 154 388 185 408
rect 205 388 236 408
rect 256 388 264 408
rect 24 367 264 388
rect 24 347 32 367
rect 52 347 83 367
rect 103 347 134 367
rect 154 347 185 367
rect 205 347 236 367
rect 256 347 264 367
rect 24 336 264 347
<< via2 >>
rect 32 388 52 408
rect 83 388 103 408
rect 134 388 154 408
rect 185 388 205 408
rect 236 388 256 408
rect 32 347 52 367
rect 83 347 103 367
rect 134 347 154 367
rect 185 347 205 367
rect 236 347 256 367
<< metal3 >>
rect 0 620 290 640
rect 310 620 384 640
rect 0 536 338 556
rect 358 536 384 556
rect 24 408 264 420
rect 24 388 32 408
rect 52 388 83 408
rect 103 388 134 408
rect 154 388 185 408
rect 205 388 236 408
rect 256 388 264 408
rect 24 367 264 388
rect 24 347 32 367
rect 52 347 83 367
rect 103 347 134 367
rect 154 347 185 367
rect 205 347 236 367
rect 256 347 264 367
rect 24 336 264 347
rect 0 200 338 220
rect 358 200 384 220
rect 0 116 290 136
rect 310 116 384 136
<< via3 >>
rect 290 620 310 640
rect 338 536 358 556
rect 32 388 52 408
rect 83 388 103 408
rect 134 388 154 408
rect 185 388 205 408
rect 236 388 256 408
rect 32 347 52 367
rect 83 347 103 367
rect 134 347 154 367
rect 185 347 205 367
rect 236 347 256 367
rect 338 200 358 220
rect 290 116 310 136
<< metal4 >>
rect 290 640 310 645
rect 24 408 264 420
rect 24 388 32 408
rect 52 388 83 408
rect 103 388 134 408
rect 154 388 185 408
rect 205 388 236 408
rect 256 388 264 408
rect 24 367 264 388
rect 24 347 32 367
rect 52 347 83 367
rect 103 347 134 367
rect 154 347 185 367
rect 205 347 236 367
rect 256 347 264 367
rect 24 336 264 347
rect 290 136 310 620
rect 338 556 358 561
rect 338 220 358 536
rect 338 195 358 200
rect 290 111 310 116
<< via4 >>
rect 32 388 52 408
rect 83 388 103 408
rect 134 388 154 408
rect 185 388 205 408
rect 236 388 256 408
rect 32 347 52 367
rect 83 347 103 367
rect 134 347 154 367
rect 185 347 205 367
rect 236 347 256 367
<< metal5 >>
rect 24 408 264 420
rect 24 388 32 408
rect 52 388 83 408
rect 103 388 134 408
rect 154 388 185 408
rect 205 388 236 408
rect 256 388 264 408
rect 24 367 264 388
rect 24 347 32 367
rect 52 347 83 367
rect 103 347 134 367
rect 154 347 185 367
rect 205 347 236 367
rect 256 347 264 367
rect 24 336 264 347
<< labels >>
flabel metal3 0 116 384 136 0 FreeSans 160 0 0 0 TAILB
port 1 nsew signal bidirectional
flabel metal3 0 200 384 220 0 FreeSans 160 0 0 0 SWREF
port 2 nsew signal bidirectional
flabel metal1 0 356 384 400 0 FreeSans 160 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -22 384 22 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
flabel metal1 0 734 384 778 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 756
string GENERATOR scripts/draw_ibric_template.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
