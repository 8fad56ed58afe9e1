magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797823060
<< nwell >>
rect -48 350 1584 1162
<< psubdiff >>
rect 0 1528 1536 1542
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
rect 1408 1496 1472 1528
rect 1504 1496 1536 1528
rect 0 1482 1536 1496
rect 0 16 1536 30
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
rect 1408 -16 1472 16
rect 1504 -16 1536 16
rect 0 -30 1536 -16
<< nsubdiff >>
rect 0 772 1536 786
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
rect 1408 740 1472 772
rect 1504 740 1536 772
rect 0 726 1536 740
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
rect 1472 1496 1504 1528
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
rect 1472 -16 1504 16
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
rect 1472 740 1504 772
<< poly >>
rect 560 1421 1390 1435
rect 560 1389 574 1421
rect 1376 1389 1390 1421
rect 560 1349 1390 1389
rect 560 1209 1390 1249
rect 560 1177 574 1209
rect 1376 1177 1390 1209
rect 560 1163 1390 1177
rect 560 335 1390 349
rect 560 303 574 335
rect 1376 303 1390 335
rect 560 263 1390 303
rect 560 123 1390 163
rect 560 91 574 123
rect 1376 91 1390 123
rect 560 77 1390 91
<< polycont >>
rect 574 1389 1376 1421
rect 574 1177 1376 1209
rect 574 303 1376 335
rect 574 91 1376 123
<< ppolyres >>
rect 560 1249 1390 1349
rect 560 163 1390 263
<< metal1 >>
rect 0 1528 1536 1556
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
rect 1408 1496 1472 1528
rect 1504 1496 1536 1528
rect 0 1468 1536 1496
rect 564 1389 574 1421
rect 1376 1389 1386 1421
rect 564 1375 586 1389
rect 626 1375 668 1389
rect 708 1375 750 1389
rect 790 1375 832 1389
rect 872 1375 914 1389
rect 954 1375 996 1389
rect 1036 1375 1078 1389
rect 1118 1375 1160 1389
rect 1200 1375 1242 1389
rect 1282 1375 1324 1389
rect 1364 1375 1386 1389
rect 564 1333 1386 1375
rect 564 1293 586 1333
rect 626 1293 668 1333
rect 708 1293 750 1333
rect 790 1293 832 1333
rect 872 1293 914 1333
rect 954 1293 996 1333
rect 1036 1293 1078 1333
rect 1118 1293 1160 1333
rect 1200 1293 1242 1333
rect 1282 1293 1324 1333
rect 1364 1293 1386 1333
rect 564 1273 1386 1293
rect 564 1209 1386 1229
rect 564 1177 574 1209
rect 1376 1177 1386 1209
rect 564 816 1386 1177
rect 564 800 880 816
rect 0 776 880 800
rect 920 776 982 816
rect 1022 776 1084 816
rect 1124 776 1186 816
rect 1226 776 1288 816
rect 1328 800 1386 816
rect 1328 776 1536 800
rect 0 772 1536 776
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
rect 1408 740 1472 772
rect 1504 740 1536 772
rect 0 734 1536 740
rect 0 712 880 734
rect 564 694 880 712
rect 920 694 982 734
rect 1022 694 1084 734
rect 1124 694 1186 734
rect 1226 694 1288 734
rect 1328 712 1536 734
rect 1328 694 1386 712
rect 564 335 1386 694
rect 564 303 574 335
rect 1376 303 1386 335
rect 564 283 1386 303
rect 564 219 1386 239
rect 564 179 586 219
rect 626 179 668 219
rect 708 179 750 219
rect 790 179 832 219
rect 872 179 914 219
rect 954 179 996 219
rect 1036 179 1078 219
rect 1118 179 1160 219
rect 1200 179 1242 219
rect 1282 179 1324 219
rect 1364 179 1386 219
rect 564 137 1386 179
rect 564 123 586 137
rect 626 123 668 137
rect 708 123 750 137
rect 790 123 832 137
rect 872 123 914 137
rect 954 123 996 137
rect 1036 123 1078 137
rect 1118 123 1160 137
rect 1200 123 1242 137
rect 1282 123 1324 137
rect 1364 123 1386 137
rect 564 91 574 123
rect 1376 91 1386 123
rect 0 16 1536 44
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
rect 1408 -16 1472 16
rect 1504 -16 1536 16
rect 0 -44 1536 -16
<< via1 >>
rect 586 1389 626 1415
rect 668 1389 708 1415
rect 750 1389 790 1415
rect 832 1389 872 1415
rect 914 1389 954 1415
rect 996 1389 1036 1415
rect 1078 1389 1118 1415
rect 1160 1389 1200 1415
rect 1242 1389 1282 1415
rect 1324 1389 1364 1415
rect 586 1375 626 1389
rect 668 1375 708 1389
rect 750 1375 790 1389
rect 832 1375 872 1389
rect 914 1375 954 1389
rect 996 1375 1036 1389
rect 1078 1375 1118 1389
rect 1160 1375 1200 1389
rect 1242 1375 1282 1389
rect 1324 1375 1364 1389
rect 586 1293 626 1333
rect 668 1293 708 1333
rect 750 1293 790 1333
rect 832 1293 872 1333
rect 914 1293 954 1333
rect 996 1293 1036 1333
rect 1078 1293 1118 1333
rect 1160 1293 1200 1333
rect 1242 1293 1282 1333
rect 1324 1293 1364 1333
rect 880 776 920 816
rect 982 776 1022 816
rect 1084 776 1124 816
rect 1186 776 1226 816
rect 1288 776 1328 816
rect 880 694 920 734
rect 982 694 1022 734
rect 1084 694 1124 734
rect 1186 694 1226 734
rect 1288 694 1328 734
rect 586 179 626 219
rect 668 179 708 219
rect 750 179 790 219
rect 832 179 872 219
rect 914 179 954 219
rect 996 179 1036 219
rect 1078 179 1118 219
rect 1160 179 1200 219
rect 1242 179 1282 219
rect 1324 179 1364 219
rect 586 123 626 137
rect 668 123 708 137
rect 750 123 790 137
rect 832 123 872 137
rect 914 123 954 137
rect 996 123 1036 137
rect 1078 123 1118 137
rect 1160 123 1200 137
rect 1242 123 1282 137
rect 1324 123 1364 137
rect 586 97 626 123
rect 668 97 708 123
rect 750 97 790 123
rect 832 97 872 123
rect 914 97 954 123
rect 996 97 1036 123
rect 1078 97 1118 123
rect 1160 97 1200 123
rect 1242 97 1282 123
rect 1324 97 1364 123
<< metal2 >>
rect 456 1415 1386 1472
rect 456 1375 586 1415
rect 626 1375 668 1415
rect 708 1375 750 1415
rect 790 1375 832 1415
rect 872 1375 914 1415
rect 954 1375 996 1415
rect 1036 1375 1078 1415
rect 1118 1375 1160 1415
rect 1200 1375 1242 1415
rect 1282 1375 1324 1415
rect 1364 1375 1386 1415
rect 456 1333 1386 1375
rect 456 1293 586 1333
rect 626 1293 668 1333
rect 708 1293 750 1333
rect 790 1293 832 1333
rect 872 1293 914 1333
rect 954 1293 996 1333
rect 1036 1293 1078 1333
rect 1118 1293 1160 1333
rect 1200 1293 1242 1333
rect 1282 1293 1324 1333
rect 1364 1293 1386 1333
rect 456 1142 1386 1293
rect 48 981 408 1028
rect 48 941 58 981
rect 98 941 158 981
rect 198 941 258 981
rect 298 941 358 981
rect 398 941 408 981
rect 48 899 408 941
rect 48 859 58 899
rect 98 859 158 899
rect 198 859 258 899
rect 298 859 358 899
rect 398 859 408 899
rect 48 817 408 859
rect 48 777 58 817
rect 98 777 158 817
rect 198 777 258 817
rect 298 777 358 817
rect 398 777 408 817
rect 48 735 408 777
rect 48 695 58 735
rect 98 695 158 735
rect 198 695 258 735
rect 298 695 358 735
rect 398 695 408 735
rect 48 653 408 695
rect 48 613 58 653
rect 98 613 158 653
rect 198 613 258 653
rect 298 613 358 653
rect 398 613 408 653
rect 48 571 408 613
rect 48 531 58 571
rect 98 531 158 571
rect 198 531 258 571
rect 298 531 358 571
rect 398 531 408 571
rect 48 370 408 531
rect 456 981 816 1142
rect 456 941 466 981
rect 506 941 566 981
rect 606 941 666 981
rect 706 941 766 981
rect 806 941 816 981
rect 456 899 816 941
rect 456 859 466 899
rect 506 859 566 899
rect 606 859 666 899
rect 706 859 766 899
rect 806 859 816 899
rect 456 817 816 859
rect 456 777 466 817
rect 506 777 566 817
rect 606 777 666 817
rect 706 777 766 817
rect 806 777 816 817
rect 456 735 816 777
rect 456 695 466 735
rect 506 695 566 735
rect 606 695 666 735
rect 706 695 766 735
rect 806 695 816 735
rect 456 653 816 695
rect 864 816 1344 840
rect 864 776 880 816
rect 920 776 982 816
rect 1022 776 1084 816
rect 1124 776 1186 816
rect 1226 776 1288 816
rect 1328 776 1344 816
rect 864 734 1344 776
rect 864 694 880 734
rect 920 694 982 734
rect 1022 694 1084 734
rect 1124 694 1186 734
rect 1226 694 1288 734
rect 1328 694 1344 734
rect 864 672 1344 694
rect 456 613 466 653
rect 506 613 566 653
rect 606 613 666 653
rect 706 613 766 653
rect 806 613 816 653
rect 456 571 816 613
rect 456 531 466 571
rect 506 531 566 571
rect 606 531 666 571
rect 706 531 766 571
rect 806 531 816 571
rect 456 484 816 531
rect 48 219 1386 370
rect 48 179 586 219
rect 626 179 668 219
rect 708 179 750 219
rect 790 179 832 219
rect 872 179 914 219
rect 954 179 996 219
rect 1036 179 1078 219
rect 1118 179 1160 219
rect 1200 179 1242 219
rect 1282 179 1324 219
rect 1364 179 1386 219
rect 48 137 1386 179
rect 48 97 586 137
rect 626 97 668 137
rect 708 97 750 137
rect 790 97 832 137
rect 872 97 914 137
rect 954 97 996 137
rect 1036 97 1078 137
rect 1118 97 1160 137
rect 1200 97 1242 137
rect 1282 97 1324 137
rect 1364 97 1386 137
rect 48 40 1386 97
<< via2 >>
rect 58 941 98 981
rect 158 941 198 981
rect 258 941 298 981
rect 358 941 398 981
rect 58 859 98 899
rect 158 859 198 899
rect 258 859 298 899
rect 358 859 398 899
rect 58 777 98 817
rect 158 777 198 817
rect 258 777 298 817
rect 358 777 398 817
rect 58 695 98 735
rect 158 695 198 735
rect 258 695 298 735
rect 358 695 398 735
rect 58 613 98 653
rect 158 613 198 653
rect 258 613 298 653
rect 358 613 398 653
rect 58 531 98 571
rect 158 531 198 571
rect 258 531 298 571
rect 358 531 398 571
rect 466 941 506 981
rect 566 941 606 981
rect 666 941 706 981
rect 766 941 806 981
rect 466 859 506 899
rect 566 859 606 899
rect 666 859 706 899
rect 766 859 806 899
rect 466 777 506 817
rect 566 777 606 817
rect 666 777 706 817
rect 766 777 806 817
rect 466 695 506 735
rect 566 695 606 735
rect 666 695 706 735
rect 766 695 806 735
rect 880 776 920 816
rect 982 776 1022 816
rect 1084 776 1124 816
rect 1186 776 1226 816
rect 1288 776 1328 816
rect 880 694 920 734
rect 982 694 1022 734
rect 1084 694 1124 734
rect 1186 694 1226 734
rect 1288 694 1328 734
rect 466 613 506 653
rect 566 613 606 653
rect 666 613 706 653
rect 766 613 806 653
rect 466 531 506 571
rect 566 531 606 571
rect 666 531 706 571
rect 766 531 806 571
<< metal3 >>
rect 0 1240 1392 1280
rect 1432 1240 1536 1280
rect 0 1072 1474 1112
rect 1514 1072 1536 1112
rect 48 981 408 1024
rect 48 941 58 981
rect 98 941 158 981
rect 198 941 258 981
rect 298 941 358 981
rect 398 941 408 981
rect 48 899 408 941
rect 48 859 58 899
rect 98 859 158 899
rect 198 859 258 899
rect 298 859 358 899
rect 398 859 408 899
rect 48 817 408 859
rect 48 777 58 817
rect 98 777 158 817
rect 198 777 258 817
rect 298 777 358 817
rect 398 777 408 817
rect 48 735 408 777
rect 48 695 58 735
rect 98 695 158 735
rect 198 695 258 735
rect 298 695 358 735
rect 398 695 408 735
rect 48 653 408 695
rect 48 613 58 653
rect 98 613 158 653
rect 198 613 258 653
rect 298 613 358 653
rect 398 613 408 653
rect 48 571 408 613
rect 48 531 58 571
rect 98 531 158 571
rect 198 531 258 571
rect 298 531 358 571
rect 398 531 408 571
rect 48 488 408 531
rect 456 981 816 1024
rect 456 941 466 981
rect 506 941 566 981
rect 606 941 666 981
rect 706 941 766 981
rect 806 941 816 981
rect 456 899 816 941
rect 456 859 466 899
rect 506 859 566 899
rect 606 859 666 899
rect 706 859 766 899
rect 806 859 816 899
rect 456 817 816 859
rect 456 777 466 817
rect 506 777 566 817
rect 606 777 666 817
rect 706 777 766 817
rect 806 777 816 817
rect 456 735 816 777
rect 456 695 466 735
rect 506 695 566 735
rect 606 695 666 735
rect 706 695 766 735
rect 806 695 816 735
rect 456 653 816 695
rect 864 816 1344 840
rect 864 776 880 816
rect 920 776 982 816
rect 1022 776 1084 816
rect 1124 776 1186 816
rect 1226 776 1288 816
rect 1328 776 1344 816
rect 864 734 1344 776
rect 864 694 880 734
rect 920 694 982 734
rect 1022 694 1084 734
rect 1124 694 1186 734
rect 1226 694 1288 734
rect 1328 694 1344 734
rect 864 672 1344 694
rect 456 613 466 653
rect 506 613 566 653
rect 606 613 666 653
rect 706 613 766 653
rect 806 613 816 653
rect 456 571 816 613
rect 456 531 466 571
rect 506 531 566 571
rect 606 531 666 571
rect 706 531 766 571
rect 806 531 816 571
rect 456 488 816 531
rect 0 400 1474 440
rect 1514 400 1536 440
rect 0 232 1392 272
rect 1432 232 1536 272
<< via3 >>
rect 1392 1240 1432 1280
rect 1474 1072 1514 1112
rect 58 941 98 981
rect 158 941 198 981
rect 258 941 298 981
rect 358 941 398 981
rect 58 859 98 899
rect 158 859 198 899
rect 258 859 298 899
rect 358 859 398 899
rect 58 777 98 817
rect 158 777 198 817
rect 258 777 298 817
rect 358 777 398 817
rect 58 695 98 735
rect 158 695 198 735
rect 258 695 298 735
rect 358 695 398 735
rect 58 613 98 653
rect 158 613 198 653
rect 258 613 298 653
rect 358 613 398 653
rect 58 531 98 571
rect 158 531 198 571
rect 258 531 298 571
rect 358 531 398 571
rect 466 941 506 981
rect 566 941 606 981
rect 666 941 706 981
rect 766 941 806 981
rect 466 859 506 899
rect 566 859 606 899
rect 666 859 706 899
rect 766 859 806 899
rect 466 777 506 817
rect 566 777 606 817
rect 666 777 706 817
rect 766 777 806 817
rect 466 695 506 735
rect 566 695 606 735
rect 666 695 706 735
rect 766 695 806 735
rect 880 776 920 816
rect 982 776 1022 816
rect 1084 776 1124 816
rect 1186 776 1226 816
rect 1288 776 1328 816
rect 880 694 920 734
rect 982 694 1022 734
rect 1084 694 1124 734
rect 1186 694 1226 734
rect 1288 694 1328 734
rect 466 613 506 653
rect 566 613 606 653
rect 666 613 706 653
rect 766 613 806 653
rect 466 531 506 571
rect 566 531 606 571
rect 666 531 706 571
rect 766 531 806 571
rect 1474 400 1514 440
rect 1392 232 1432 272
<< metal4 >>
rect 1392 1280 1432 1290
rect 48 981 408 1280
rect 48 941 58 981
rect 98 941 158 981
rect 198 941 258 981
rect 298 941 358 981
rect 398 941 408 981
rect 48 899 408 941
rect 48 859 58 899
rect 98 859 158 899
rect 198 859 258 899
rect 298 859 358 899
rect 398 859 408 899
rect 48 817 408 859
rect 48 777 58 817
rect 98 777 158 817
rect 198 777 258 817
rect 298 777 358 817
rect 398 777 408 817
rect 48 735 408 777
rect 48 695 58 735
rect 98 695 158 735
rect 198 695 258 735
rect 298 695 358 735
rect 398 695 408 735
rect 48 653 408 695
rect 48 613 58 653
rect 98 613 158 653
rect 198 613 258 653
rect 298 613 358 653
rect 398 613 408 653
rect 48 571 408 613
rect 48 531 58 571
rect 98 531 158 571
rect 198 531 258 571
rect 298 531 358 571
rect 398 531 408 571
rect 48 232 408 531
rect 456 981 816 1280
rect 456 941 466 981
rect 506 941 566 981
rect 606 941 666 981
rect 706 941 766 981
rect 806 941 816 981
rect 456 899 816 941
rect 456 859 466 899
rect 506 859 566 899
rect 606 859 666 899
rect 706 859 766 899
rect 806 859 816 899
rect 456 817 816 859
rect 456 777 466 817
rect 506 777 566 817
rect 606 777 666 817
rect 706 777 766 817
rect 806 777 816 817
rect 456 735 816 777
rect 456 695 466 735
rect 506 695 566 735
rect 606 695 666 735
rect 706 695 766 735
rect 806 695 816 735
rect 456 653 816 695
rect 864 816 1344 840
rect 864 776 880 816
rect 920 776 982 816
rect 1022 776 1084 816
rect 1124 776 1186 816
rect 1226 776 1288 816
rect 1328 776 1344 816
rect 864 734 1344 776
rect 864 694 880 734
rect 920 694 982 734
rect 1022 694 1084 734
rect 1124 694 1186 734
rect 1226 694 1288 734
rect 1328 694 1344 734
rect 864 672 1344 694
rect 456 613 466 653
rect 506 613 566 653
rect 606 613 666 653
rect 706 613 766 653
rect 806 613 816 653
rect 456 571 816 613
rect 456 531 466 571
rect 506 531 566 571
rect 606 531 666 571
rect 706 531 766 571
rect 806 531 816 571
rect 456 232 816 531
rect 1392 272 1432 1240
rect 1474 1112 1514 1122
rect 1474 440 1514 1072
rect 1474 390 1514 400
rect 1392 222 1432 232
<< via4 >>
rect 880 776 920 816
rect 982 776 1022 816
rect 1084 776 1124 816
rect 1186 776 1226 816
rect 1288 776 1328 816
rect 880 694 920 734
rect 982 694 1022 734
rect 1084 694 1124 734
rect 1186 694 1226 734
rect 1288 694 1328 734
<< metal5 >>
rect 864 816 1344 1024
rect 864 776 880 816
rect 920 776 982 816
rect 1022 776 1084 816
rect 1124 776 1186 816
rect 1226 776 1288 816
rect 1328 776 1344 816
rect 864 734 1344 776
rect 864 694 880 734
rect 920 694 982 734
rect 1022 694 1084 734
rect 1124 694 1186 734
rect 1226 694 1288 734
rect 1328 694 1344 734
rect 864 488 1344 694
<< labels >>
flabel metal4 48 232 408 1280 0 FreeSans 320 0 0 0 P
port 1 nsew signal bidirectional
flabel metal4 456 232 816 1280 0 FreeSans 320 0 0 0 N
port 2 nsew signal bidirectional
flabel metal3 0 232 1536 272 0 FreeSans 320 0 0 0 TAILB
port 3 nsew signal bidirectional
flabel metal3 0 400 1536 440 0 FreeSans 320 0 0 0 SWREF
port 4 nsew signal bidirectional
flabel metal1 0 712 1536 800 0 FreeSans 320 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -44 1536 44 0 FreeSans 320 0 0 0 VSS
port 6 nsew ground bidirectional
flabel metal1 0 1468 1536 1556 0 FreeSans 320 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1536 1512
string GENERATOR scripts/draw_TERM50.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
