magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< via1 >>
rect 16 694 56 734
rect 118 694 158 734
rect 220 694 260 734
rect 322 694 362 734
rect 424 694 464 734
rect 16 776 56 816
rect 118 776 158 816
rect 220 776 260 816
rect 322 776 362 816
rect 424 776 464 816
rect 1000 300 1040 340
rect 1102 300 1142 340
rect 1204 300 1244 340
rect 1306 300 1346 340
<< via2 >>
rect 16 694 56 734
rect 118 694 158 734
rect 220 694 260 734
rect 322 694 362 734
rect 424 694 464 734
rect 16 776 56 816
rect 118 776 158 816
rect 220 776 260 816
rect 322 776 362 816
rect 424 776 464 816
rect 976 520 1016 560
rect 1078 520 1118 560
rect 1180 520 1220 560
rect 1282 520 1322 560
rect 1384 520 1424 560
rect 976 602 1016 642
rect 1078 602 1118 642
rect 1180 602 1220 642
rect 1282 602 1322 642
rect 1384 602 1424 642
<< via3 >>
rect 16 694 56 734
rect 118 694 158 734
rect 220 694 260 734
rect 322 694 362 734
rect 424 694 464 734
rect 16 776 56 816
rect 118 776 158 816
rect 220 776 260 816
rect 322 776 362 816
rect 424 776 464 816
rect 976 520 1016 560
rect 1078 520 1118 560
rect 1180 520 1220 560
rect 1282 520 1322 560
rect 1384 520 1424 560
rect 976 602 1016 642
rect 1078 602 1118 642
rect 1180 602 1220 642
rect 1282 602 1322 642
rect 1384 602 1424 642
<< via4 >>
rect 16 694 56 734
rect 118 694 158 734
rect 220 694 260 734
rect 322 694 362 734
rect 424 694 464 734
rect 16 776 56 816
rect 118 776 158 816
rect 220 776 260 816
rect 322 776 362 816
rect 424 776 464 816
rect 976 520 1016 560
rect 1078 520 1118 560
rect 1180 520 1220 560
rect 1282 520 1322 560
rect 1384 520 1424 560
rect 976 602 1016 642
rect 1078 602 1118 642
rect 1180 602 1220 642
rect 1282 602 1322 642
rect 1384 602 1424 642
<< properties >>
string FIXED_BBOX 0 0 1920 1512
<< end >>
