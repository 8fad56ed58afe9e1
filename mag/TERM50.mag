magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797784005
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
rect 272 1421 1072 1435
rect 272 1389 286 1421
rect 1058 1389 1072 1421
rect 272 1349 1072 1389
rect 272 1209 1072 1249
rect 272 1177 286 1209
rect 1058 1177 1072 1209
rect 272 1163 1072 1177
rect 272 335 1072 349
rect 272 303 286 335
rect 1058 303 1072 335
rect 272 263 1072 303
rect 272 123 1072 163
rect 272 91 286 123
rect 1058 91 1072 123
rect 272 77 1072 91
<< polycont >>
rect 286 1389 1058 1421
rect 286 1177 1058 1209
rect 286 303 1058 335
rect 286 91 1058 123
<< ppolyres >>
rect 272 1249 1072 1349
rect 272 163 1072 263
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
rect 1058 1389 1068 1421
rect 276 1375 324 1389
rect 364 1375 406 1389
rect 446 1375 488 1389
rect 528 1375 570 1389
rect 610 1375 652 1389
rect 692 1375 734 1389
rect 774 1375 816 1389
rect 856 1375 898 1389
rect 938 1375 980 1389
rect 1020 1375 1068 1389
rect 276 1369 1068 1375
rect 276 1209 1068 1229
rect 276 1177 286 1209
rect 1058 1177 1068 1209
rect 276 800 1068 1177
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
rect 276 335 1068 712
rect 276 303 286 335
rect 1058 303 1068 335
rect 276 283 1068 303
rect 276 137 1068 143
rect 276 123 324 137
rect 364 123 406 137
rect 446 123 488 137
rect 528 123 570 137
rect 610 123 652 137
rect 692 123 734 137
rect 774 123 816 137
rect 856 123 898 137
rect 938 123 980 137
rect 1020 123 1068 137
rect 276 91 286 123
rect 1058 91 1068 123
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
rect 324 1389 364 1415
rect 406 1389 446 1415
rect 488 1389 528 1415
rect 570 1389 610 1415
rect 652 1389 692 1415
rect 734 1389 774 1415
rect 816 1389 856 1415
rect 898 1389 938 1415
rect 980 1389 1020 1415
rect 324 1375 364 1389
rect 406 1375 446 1389
rect 488 1375 528 1389
rect 570 1375 610 1389
rect 652 1375 692 1389
rect 734 1375 774 1389
rect 816 1375 856 1389
rect 898 1375 938 1389
rect 980 1375 1020 1389
rect 324 123 364 137
rect 406 123 446 137
rect 488 123 528 137
rect 570 123 610 137
rect 652 123 692 137
rect 734 123 774 137
rect 816 123 856 137
rect 898 123 938 137
rect 980 123 1020 137
rect 324 97 364 123
rect 406 97 446 123
rect 488 97 528 123
rect 570 97 610 123
rect 652 97 692 123
rect 734 97 774 123
rect 816 97 856 123
rect 898 97 938 123
rect 980 97 1020 123
<< metal2 >>
rect 276 1415 1296 1472
rect 276 1375 324 1415
rect 364 1375 406 1415
rect 446 1375 488 1415
rect 528 1375 570 1415
rect 610 1375 652 1415
rect 692 1375 734 1415
rect 774 1375 816 1415
rect 856 1375 898 1415
rect 938 1375 980 1415
rect 1020 1375 1296 1415
rect 276 1142 1296 1375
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
rect 48 137 1068 370
rect 48 97 324 137
rect 364 97 406 137
rect 446 97 488 137
rect 528 97 570 137
rect 610 97 652 137
rect 692 97 734 137
rect 774 97 816 137
rect 856 97 898 137
rect 938 97 980 137
rect 1020 97 1068 137
rect 48 40 1068 97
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
