magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797786976
<< nwell >>
rect -48 350 1392 1162
<< psubdiff >>
rect 0 1528 1344 1542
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
rect 1312 1496 1344 1528
rect 0 1482 1344 1496
rect 0 16 1344 30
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
rect 1312 -16 1344 16
rect 0 -30 1344 -16
<< nsubdiff >>
rect 0 772 1344 786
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
rect 1312 740 1344 772
rect 0 726 1344 740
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
<< poly >>
rect 272 1421 1098 1435
rect 272 1389 286 1421
rect 1084 1389 1098 1421
rect 272 1349 1098 1389
rect 272 1209 1098 1249
rect 272 1177 286 1209
rect 1084 1177 1098 1209
rect 272 1163 1098 1177
rect 272 335 1098 349
rect 272 303 286 335
rect 1084 303 1098 335
rect 272 263 1098 303
rect 272 123 1098 163
rect 272 91 286 123
rect 1084 91 1098 123
rect 272 77 1098 91
<< polycont >>
rect 286 1389 1084 1421
rect 286 1177 1084 1209
rect 286 303 1084 335
rect 286 91 1084 123
<< ppolyres >>
rect 272 1249 1098 1349
rect 272 163 1098 263
<< metal1 >>
rect 0 1528 1344 1556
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
rect 1312 1496 1344 1528
rect 0 1468 1344 1496
rect 276 1389 286 1421
rect 1084 1389 1094 1421
rect 276 1375 296 1389
rect 336 1375 378 1389
rect 418 1375 460 1389
rect 500 1375 542 1389
rect 582 1375 624 1389
rect 664 1375 706 1389
rect 746 1375 788 1389
rect 828 1375 870 1389
rect 910 1375 952 1389
rect 992 1375 1034 1389
rect 1074 1375 1094 1389
rect 276 1333 1094 1375
rect 276 1293 296 1333
rect 336 1293 378 1333
rect 418 1293 460 1333
rect 500 1293 542 1333
rect 582 1293 624 1333
rect 664 1293 706 1333
rect 746 1293 788 1333
rect 828 1293 870 1333
rect 910 1293 952 1333
rect 992 1293 1034 1333
rect 1074 1293 1094 1333
rect 276 1273 1094 1293
rect 276 1209 1094 1229
rect 276 1177 286 1209
rect 1084 1177 1094 1209
rect 276 800 1094 1177
rect 0 772 1344 800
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
rect 1312 740 1344 772
rect 0 712 1344 740
rect 276 335 1094 712
rect 276 303 286 335
rect 1084 303 1094 335
rect 276 283 1094 303
rect 276 219 1094 239
rect 276 179 296 219
rect 336 179 378 219
rect 418 179 460 219
rect 500 179 542 219
rect 582 179 624 219
rect 664 179 706 219
rect 746 179 788 219
rect 828 179 870 219
rect 910 179 952 219
rect 992 179 1034 219
rect 1074 179 1094 219
rect 276 137 1094 179
rect 276 123 296 137
rect 336 123 378 137
rect 418 123 460 137
rect 500 123 542 137
rect 582 123 624 137
rect 664 123 706 137
rect 746 123 788 137
rect 828 123 870 137
rect 910 123 952 137
rect 992 123 1034 137
rect 1074 123 1094 137
rect 276 91 286 123
rect 1084 91 1094 123
rect 0 16 1344 44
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
rect 1312 -16 1344 16
rect 0 -44 1344 -16
<< via1 >>
rect 296 1389 336 1415
rect 378 1389 418 1415
rect 460 1389 500 1415
rect 542 1389 582 1415
rect 624 1389 664 1415
rect 706 1389 746 1415
rect 788 1389 828 1415
rect 870 1389 910 1415
rect 952 1389 992 1415
rect 1034 1389 1074 1415
rect 296 1375 336 1389
rect 378 1375 418 1389
rect 460 1375 500 1389
rect 542 1375 582 1389
rect 624 1375 664 1389
rect 706 1375 746 1389
rect 788 1375 828 1389
rect 870 1375 910 1389
rect 952 1375 992 1389
rect 1034 1375 1074 1389
rect 296 1293 336 1333
rect 378 1293 418 1333
rect 460 1293 500 1333
rect 542 1293 582 1333
rect 624 1293 664 1333
rect 706 1293 746 1333
rect 788 1293 828 1333
rect 870 1293 910 1333
rect 952 1293 992 1333
rect 1034 1293 1074 1333
rect 296 179 336 219
rect 378 179 418 219
rect 460 179 500 219
rect 542 179 582 219
rect 624 179 664 219
rect 706 179 746 219
rect 788 179 828 219
rect 870 179 910 219
rect 952 179 992 219
rect 1034 179 1074 219
rect 296 123 336 137
rect 378 123 418 137
rect 460 123 500 137
rect 542 123 582 137
rect 624 123 664 137
rect 706 123 746 137
rect 788 123 828 137
rect 870 123 910 137
rect 952 123 992 137
rect 1034 123 1074 137
rect 296 97 336 123
rect 378 97 418 123
rect 460 97 500 123
rect 542 97 582 123
rect 624 97 664 123
rect 706 97 746 123
rect 788 97 828 123
rect 870 97 910 123
rect 952 97 992 123
rect 1034 97 1074 123
<< metal2 >>
rect 276 1415 1296 1472
rect 276 1375 296 1415
rect 336 1375 378 1415
rect 418 1375 460 1415
rect 500 1375 542 1415
rect 582 1375 624 1415
rect 664 1375 706 1415
rect 746 1375 788 1415
rect 828 1375 870 1415
rect 910 1375 952 1415
rect 992 1375 1034 1415
rect 1074 1375 1296 1415
rect 276 1333 1296 1375
rect 276 1293 296 1333
rect 336 1293 378 1333
rect 418 1293 460 1333
rect 500 1293 542 1333
rect 582 1293 624 1333
rect 664 1293 706 1333
rect 746 1293 788 1333
rect 828 1293 870 1333
rect 910 1293 952 1333
rect 992 1293 1034 1333
rect 1074 1293 1296 1333
rect 276 1142 1296 1293
rect 48 981 368 1028
rect 48 941 88 981
rect 128 941 188 981
rect 228 941 288 981
rect 328 941 368 981
rect 48 899 368 941
rect 48 859 88 899
rect 128 859 188 899
rect 228 859 288 899
rect 328 859 368 899
rect 48 817 368 859
rect 48 777 88 817
rect 128 777 188 817
rect 228 777 288 817
rect 328 777 368 817
rect 48 735 368 777
rect 48 695 88 735
rect 128 695 188 735
rect 228 695 288 735
rect 328 695 368 735
rect 48 653 368 695
rect 48 613 88 653
rect 128 613 188 653
rect 228 613 288 653
rect 328 613 368 653
rect 48 571 368 613
rect 48 531 88 571
rect 128 531 188 571
rect 228 531 288 571
rect 328 531 368 571
rect 48 370 368 531
rect 976 981 1296 1142
rect 976 941 1016 981
rect 1056 941 1116 981
rect 1156 941 1216 981
rect 1256 941 1296 981
rect 976 899 1296 941
rect 976 859 1016 899
rect 1056 859 1116 899
rect 1156 859 1216 899
rect 1256 859 1296 899
rect 976 817 1296 859
rect 976 777 1016 817
rect 1056 777 1116 817
rect 1156 777 1216 817
rect 1256 777 1296 817
rect 976 735 1296 777
rect 976 695 1016 735
rect 1056 695 1116 735
rect 1156 695 1216 735
rect 1256 695 1296 735
rect 976 653 1296 695
rect 976 613 1016 653
rect 1056 613 1116 653
rect 1156 613 1216 653
rect 1256 613 1296 653
rect 976 571 1296 613
rect 976 531 1016 571
rect 1056 531 1116 571
rect 1156 531 1216 571
rect 1256 531 1296 571
rect 976 484 1296 531
rect 48 219 1094 370
rect 48 179 296 219
rect 336 179 378 219
rect 418 179 460 219
rect 500 179 542 219
rect 582 179 624 219
rect 664 179 706 219
rect 746 179 788 219
rect 828 179 870 219
rect 910 179 952 219
rect 992 179 1034 219
rect 1074 179 1094 219
rect 48 137 1094 179
rect 48 97 296 137
rect 336 97 378 137
rect 418 97 460 137
rect 500 97 542 137
rect 582 97 624 137
rect 664 97 706 137
rect 746 97 788 137
rect 828 97 870 137
rect 910 97 952 137
rect 992 97 1034 137
rect 1074 97 1094 137
rect 48 40 1094 97
<< via2 >>
rect 88 941 128 981
rect 188 941 228 981
rect 288 941 328 981
rect 88 859 128 899
rect 188 859 228 899
rect 288 859 328 899
rect 88 777 128 817
rect 188 777 228 817
rect 288 777 328 817
rect 88 695 128 735
rect 188 695 228 735
rect 288 695 328 735
rect 88 613 128 653
rect 188 613 228 653
rect 288 613 328 653
rect 88 531 128 571
rect 188 531 228 571
rect 288 531 328 571
rect 1016 941 1056 981
rect 1116 941 1156 981
rect 1216 941 1256 981
rect 1016 859 1056 899
rect 1116 859 1156 899
rect 1216 859 1256 899
rect 1016 777 1056 817
rect 1116 777 1156 817
rect 1216 777 1256 817
rect 1016 695 1056 735
rect 1116 695 1156 735
rect 1216 695 1256 735
rect 1016 613 1056 653
rect 1116 613 1156 653
rect 1216 613 1256 653
rect 1016 531 1056 571
rect 1116 531 1156 571
rect 1216 531 1256 571
<< metal3 >>
rect 0 1240 556 1280
rect 596 1240 1344 1280
rect 0 1072 748 1112
rect 788 1072 1344 1112
rect 48 981 368 1024
rect 48 941 88 981
rect 128 941 188 981
rect 228 941 288 981
rect 328 941 368 981
rect 48 899 368 941
rect 48 859 88 899
rect 128 859 188 899
rect 228 859 288 899
rect 328 859 368 899
rect 48 817 368 859
rect 48 777 88 817
rect 128 777 188 817
rect 228 777 288 817
rect 328 777 368 817
rect 48 735 368 777
rect 48 695 88 735
rect 128 695 188 735
rect 228 695 288 735
rect 328 695 368 735
rect 48 653 368 695
rect 48 613 88 653
rect 128 613 188 653
rect 228 613 288 653
rect 328 613 368 653
rect 48 571 368 613
rect 48 531 88 571
rect 128 531 188 571
rect 228 531 288 571
rect 328 531 368 571
rect 48 488 368 531
rect 976 981 1296 1024
rect 976 941 1016 981
rect 1056 941 1116 981
rect 1156 941 1216 981
rect 1256 941 1296 981
rect 976 899 1296 941
rect 976 859 1016 899
rect 1056 859 1116 899
rect 1156 859 1216 899
rect 1256 859 1296 899
rect 976 817 1296 859
rect 976 777 1016 817
rect 1056 777 1116 817
rect 1156 777 1216 817
rect 1256 777 1296 817
rect 976 735 1296 777
rect 976 695 1016 735
rect 1056 695 1116 735
rect 1156 695 1216 735
rect 1256 695 1296 735
rect 976 653 1296 695
rect 976 613 1016 653
rect 1056 613 1116 653
rect 1156 613 1216 653
rect 1256 613 1296 653
rect 976 571 1296 613
rect 976 531 1016 571
rect 1056 531 1116 571
rect 1156 531 1216 571
rect 1256 531 1296 571
rect 976 488 1296 531
rect 0 400 748 440
rect 788 400 1344 440
rect 0 232 556 272
rect 596 232 1344 272
<< via3 >>
rect 556 1240 596 1280
rect 748 1072 788 1112
rect 748 400 788 440
rect 556 232 596 272
<< metal4 >>
rect 556 1280 596 1290
rect 556 272 596 1240
rect 748 1112 788 1122
rect 748 440 788 1072
rect 748 390 788 400
rect 556 222 596 232
<< labels >>
flabel metal3 48 488 368 1024 0 FreeSans 320 0 0 0 P
port 1 nsew signal bidirectional
flabel metal3 976 488 1296 1024 0 FreeSans 320 0 0 0 N
port 2 nsew signal bidirectional
flabel metal3 0 232 1344 272 0 FreeSans 320 0 0 0 TAILB
port 3 nsew signal bidirectional
flabel metal3 0 400 1344 440 0 FreeSans 320 0 0 0 SWREF
port 4 nsew signal bidirectional
flabel metal1 0 712 1344 800 0 FreeSans 320 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -44 1344 44 0 FreeSans 320 0 0 0 VSS
port 6 nsew ground bidirectional
flabel metal1 0 1468 1344 1556 0 FreeSans 320 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1344 1512
string GENERATOR scripts/draw_TERM50.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
