magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797818406
<< nwell >>
rect -48 350 1488 1162
<< psubdiff >>
rect 0 1528 1440 1542
rect 0 1496 32 1528
rect 64 1496 128 1528
rect 160 1496 224 1528
rect 256 1496 320 1528
rect 352 1496 416 1528
rect 448 1496 512 1528
rect 544 1496 608 1528
rect 640 1496 704 1528
rect 736 1496 800 1528
rect 832 1496 896 1528
rect 928 1496 992 1528
rect 1024 1496 1088 1528
rect 1120 1496 1184 1528
rect 1216 1496 1280 1528
rect 1312 1496 1376 1528
rect 1408 1496 1440 1528
rect 0 1482 1440 1496
rect 0 16 1440 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1440 16
rect 0 -30 1440 -16
<< nsubdiff >>
rect 0 772 1440 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1440 772
rect 0 726 1440 740
<< psubdiffcont >>
rect 32 1496 64 1528
rect 128 1496 160 1528
rect 224 1496 256 1528
rect 320 1496 352 1528
rect 416 1496 448 1528
rect 512 1496 544 1528
rect 608 1496 640 1528
rect 704 1496 736 1528
rect 800 1496 832 1528
rect 896 1496 928 1528
rect 992 1496 1024 1528
rect 1088 1496 1120 1528
rect 1184 1496 1216 1528
rect 1280 1496 1312 1528
rect 1376 1496 1408 1528
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
rect 1280 -16 1312 16
rect 1376 -16 1408 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
rect 896 740 928 772
rect 992 740 1024 772
rect 1088 740 1120 772
rect 1184 740 1216 772
rect 1280 740 1312 772
rect 1376 740 1408 772
<< metal1 >>
rect 0 1528 1440 1556
rect 0 1496 32 1528
rect 64 1496 128 1528
rect 160 1496 224 1528
rect 256 1496 320 1528
rect 352 1496 416 1528
rect 448 1496 512 1528
rect 544 1496 608 1528
rect 640 1496 704 1528
rect 736 1496 800 1528
rect 832 1496 896 1528
rect 928 1496 992 1528
rect 1024 1496 1088 1528
rect 1120 1496 1184 1528
rect 1216 1496 1280 1528
rect 1312 1496 1376 1528
rect 1408 1496 1440 1528
rect 0 1490 1440 1496
rect 0 1468 735 1490
rect 720 1450 735 1468
rect 775 1450 817 1490
rect 857 1450 899 1490
rect 939 1450 981 1490
rect 1021 1450 1063 1490
rect 1103 1450 1145 1490
rect 1185 1468 1440 1490
rect 1185 1450 1200 1468
rect 720 1448 1200 1450
rect 0 816 480 820
rect 0 776 16 816
rect 56 776 118 816
rect 158 776 220 816
rect 260 776 322 816
rect 362 776 424 816
rect 464 800 480 816
rect 464 776 1440 800
rect 0 772 1440 776
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1440 772
rect 0 734 1440 740
rect 0 694 16 734
rect 56 694 118 734
rect 158 694 220 734
rect 260 694 322 734
rect 362 694 424 734
rect 464 712 1440 734
rect 464 694 480 712
rect 0 692 480 694
rect 720 62 1200 64
rect 720 44 735 62
rect 0 22 735 44
rect 775 22 817 62
rect 857 22 899 62
rect 939 22 981 62
rect 1021 22 1063 62
rect 1103 22 1145 62
rect 1185 44 1200 62
rect 1185 22 1440 44
rect 0 16 1440 22
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1440 16
rect 0 -44 1440 -16
<< via1 >>
rect 735 1450 775 1490
rect 817 1450 857 1490
rect 899 1450 939 1490
rect 981 1450 1021 1490
rect 1063 1450 1103 1490
rect 1145 1450 1185 1490
rect 16 776 56 816
rect 118 776 158 816
rect 220 776 260 816
rect 322 776 362 816
rect 424 776 464 816
rect 16 694 56 734
rect 118 694 158 734
rect 220 694 260 734
rect 322 694 362 734
rect 424 694 464 734
rect 735 22 775 62
rect 817 22 857 62
rect 899 22 939 62
rect 981 22 1021 62
rect 1063 22 1103 62
rect 1145 22 1185 62
<< metal2 >>
rect 720 1450 735 1490
rect 775 1450 817 1490
rect 857 1450 899 1490
rect 939 1450 981 1490
rect 1021 1450 1063 1490
rect 1103 1450 1145 1490
rect 1185 1450 1200 1490
rect 720 1448 1200 1450
rect 0 816 480 840
rect 0 776 16 816
rect 56 776 118 816
rect 158 776 220 816
rect 260 776 322 816
rect 362 776 424 816
rect 464 776 480 816
rect 0 734 480 776
rect 0 694 16 734
rect 56 694 118 734
rect 158 694 220 734
rect 260 694 322 734
rect 362 694 424 734
rect 464 694 480 734
rect 0 672 480 694
rect 720 62 1200 64
rect 720 22 735 62
rect 775 22 817 62
rect 857 22 899 62
rect 939 22 981 62
rect 1021 22 1063 62
rect 1103 22 1145 62
rect 1185 22 1200 62
<< via2 >>
rect 735 1450 775 1490
rect 817 1450 857 1490
rect 899 1450 939 1490
rect 981 1450 1021 1490
rect 1063 1450 1103 1490
rect 1145 1450 1185 1490
rect 16 776 56 816
rect 118 776 158 816
rect 220 776 260 816
rect 322 776 362 816
rect 424 776 464 816
rect 16 694 56 734
rect 118 694 158 734
rect 220 694 260 734
rect 322 694 362 734
rect 424 694 464 734
rect 735 22 775 62
rect 817 22 857 62
rect 899 22 939 62
rect 981 22 1021 62
rect 1063 22 1103 62
rect 1145 22 1185 62
<< metal3 >>
rect 720 1450 735 1490
rect 776 1450 817 1490
rect 878 1450 899 1490
rect 939 1450 940 1490
rect 980 1450 981 1490
rect 1021 1450 1042 1490
rect 1103 1450 1144 1490
rect 1185 1450 1200 1490
rect 720 1408 1200 1450
rect 720 1368 736 1408
rect 776 1368 838 1408
rect 878 1368 940 1408
rect 980 1368 1042 1408
rect 1082 1368 1144 1408
rect 1184 1368 1200 1408
rect 720 1328 1200 1368
rect 0 1240 556 1280
rect 596 1240 1440 1280
rect 0 1072 1324 1112
rect 1364 1072 1440 1112
rect 0 816 480 840
rect 0 776 16 816
rect 56 776 118 816
rect 158 776 220 816
rect 260 776 322 816
rect 362 776 424 816
rect 464 776 480 816
rect 0 734 480 776
rect 0 694 16 734
rect 56 694 118 734
rect 158 694 220 734
rect 260 694 322 734
rect 362 694 424 734
rect 464 694 480 734
rect 0 672 480 694
rect 0 400 1324 440
rect 1364 400 1440 440
rect 0 232 556 272
rect 596 232 1440 272
rect 720 144 1200 184
rect 720 104 736 144
rect 776 104 838 144
rect 878 104 940 144
rect 980 104 1042 144
rect 1082 104 1144 144
rect 1184 104 1200 144
rect 720 62 1200 104
rect 720 22 735 62
rect 776 22 817 62
rect 878 22 899 62
rect 939 22 940 62
rect 980 22 981 62
rect 1021 22 1042 62
rect 1103 22 1144 62
rect 1185 22 1200 62
<< via3 >>
rect 736 1450 775 1490
rect 775 1450 776 1490
rect 838 1450 857 1490
rect 857 1450 878 1490
rect 940 1450 980 1490
rect 1042 1450 1063 1490
rect 1063 1450 1082 1490
rect 1144 1450 1145 1490
rect 1145 1450 1184 1490
rect 736 1368 776 1408
rect 838 1368 878 1408
rect 940 1368 980 1408
rect 1042 1368 1082 1408
rect 1144 1368 1184 1408
rect 556 1240 596 1280
rect 1324 1072 1364 1112
rect 16 776 56 816
rect 118 776 158 816
rect 220 776 260 816
rect 322 776 362 816
rect 424 776 464 816
rect 16 694 56 734
rect 118 694 158 734
rect 220 694 260 734
rect 322 694 362 734
rect 424 694 464 734
rect 1324 400 1364 440
rect 556 232 596 272
rect 736 104 776 144
rect 838 104 878 144
rect 940 104 980 144
rect 1042 104 1082 144
rect 1144 104 1184 144
rect 736 22 775 62
rect 775 22 776 62
rect 838 22 857 62
rect 857 22 878 62
rect 940 22 980 62
rect 1042 22 1063 62
rect 1063 22 1082 62
rect 1144 22 1145 62
rect 1145 22 1184 62
<< metal4 >>
rect 720 1450 736 1490
rect 776 1450 838 1490
rect 878 1450 940 1490
rect 980 1450 1042 1490
rect 1082 1450 1144 1490
rect 1184 1450 1200 1490
rect 720 1408 1200 1450
rect 720 1368 736 1408
rect 776 1368 838 1408
rect 878 1368 940 1408
rect 980 1368 1042 1408
rect 1082 1368 1144 1408
rect 1184 1368 1200 1408
rect 720 1328 1200 1368
rect 556 1280 596 1290
rect 0 816 480 840
rect 0 776 16 816
rect 56 776 118 816
rect 158 776 220 816
rect 260 776 322 816
rect 362 776 424 816
rect 464 776 480 816
rect 0 734 480 776
rect 0 694 16 734
rect 56 694 118 734
rect 158 694 220 734
rect 260 694 322 734
rect 362 694 424 734
rect 464 694 480 734
rect 0 672 480 694
rect 556 272 596 1240
rect 1324 1112 1364 1122
rect 1324 440 1364 1072
rect 1324 390 1364 400
rect 556 222 596 232
rect 720 144 1200 184
rect 720 104 736 144
rect 776 104 838 144
rect 878 104 940 144
rect 980 104 1042 144
rect 1082 104 1144 144
rect 1184 104 1200 144
rect 720 62 1200 104
rect 720 22 736 62
rect 776 22 838 62
rect 878 22 940 62
rect 980 22 1042 62
rect 1082 22 1144 62
rect 1184 22 1200 62
<< via4 >>
rect 736 1450 776 1490
rect 838 1450 878 1490
rect 940 1450 980 1490
rect 1042 1450 1082 1490
rect 1144 1450 1184 1490
rect 736 1368 776 1408
rect 838 1368 878 1408
rect 940 1368 980 1408
rect 1042 1368 1082 1408
rect 1144 1368 1184 1408
rect 16 776 56 816
rect 118 776 158 816
rect 220 776 260 816
rect 322 776 362 816
rect 424 776 464 816
rect 16 694 56 734
rect 118 694 158 734
rect 220 694 260 734
rect 322 694 362 734
rect 424 694 464 734
rect 736 104 776 144
rect 838 104 878 144
rect 940 104 980 144
rect 1042 104 1082 144
rect 1144 104 1184 144
rect 736 22 776 62
rect 838 22 878 62
rect 940 22 980 62
rect 1042 22 1082 62
rect 1144 22 1184 62
<< metal5 >>
rect 720 1450 736 1490
rect 776 1450 838 1490
rect 878 1450 940 1490
rect 980 1450 1042 1490
rect 1082 1450 1144 1490
rect 1184 1450 1200 1490
rect 720 1408 1200 1450
rect 720 1368 736 1408
rect 776 1368 838 1408
rect 878 1368 940 1408
rect 980 1368 1042 1408
rect 1082 1368 1144 1408
rect 1184 1368 1200 1408
rect 720 1328 1200 1368
rect 0 816 480 840
rect 0 776 16 816
rect 56 776 118 816
rect 158 776 220 816
rect 260 776 322 816
rect 362 776 424 816
rect 464 776 480 816
rect 0 734 480 776
rect 0 694 16 734
rect 56 694 118 734
rect 158 694 220 734
rect 260 694 322 734
rect 362 694 424 734
rect 464 694 480 734
rect 0 672 480 694
rect 720 144 1200 184
rect 720 104 736 144
rect 776 104 838 144
rect 878 104 940 144
rect 980 104 1042 144
rect 1082 104 1144 144
rect 1184 104 1200 144
rect 720 62 1200 104
rect 720 22 736 62
rect 776 22 838 62
rect 878 22 940 62
rect 980 22 1042 62
rect 1082 22 1144 62
rect 1184 22 1200 62
<< labels >>
flabel metal3 0 232 1440 272 0 FreeSans 320 0 0 0 TAILB
port 1 nsew signal bidirectional
flabel metal3 0 400 1440 440 0 FreeSans 320 0 0 0 SWREF
port 2 nsew signal bidirectional
flabel metal1 0 712 1440 800 0 FreeSans 320 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -44 1440 44 0 FreeSans 320 0 0 0 VSS
port 4 nsew ground bidirectional
flabel metal1 0 1468 1440 1556 0 FreeSans 320 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1440 1512
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
