magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< polycont >>
rect 1334 280 1366 312
rect 1334 212 1366 244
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
rect 16 694 36 734
rect 36 694 56 734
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
rect 1605 422 1645 462
rect 1605 340 1645 380
rect 735 22 775 62
rect 817 22 857 62
rect 899 22 939 62
rect 981 22 1021 62
rect 1063 22 1103 62
rect 1145 22 1185 62
<< via3 >>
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
rect 16 720 56 734
rect 118 694 158 734
rect 220 694 260 734
rect 322 694 362 734
rect 424 694 464 734
rect 16 708 56 720
rect 16 694 56 708
rect 1840 404 1880 444
rect 1922 404 1962 444
rect 2004 404 2044 444
rect 1840 322 1880 362
rect 1922 322 1962 362
rect 2004 322 2044 362
rect 1840 240 1880 280
rect 1922 240 1962 280
rect 2004 240 2044 280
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
<< properties >>
string FIXED_BBOX 0 0 2304 1512
<< end >>
