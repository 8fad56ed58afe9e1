magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797859518
<< nwell >>
rect -48 350 2160 1162
<< psubdiff >>
rect 0 1528 2112 1542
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
rect 1504 1496 1568 1528
rect 1600 1496 1664 1528
rect 1696 1496 1760 1528
rect 1792 1496 1856 1528
rect 1888 1496 1952 1528
rect 1984 1496 2048 1528
rect 2080 1496 2112 1528
rect 0 1482 2112 1496
rect 0 16 2112 30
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
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2112 16
rect 0 -30 2112 -16
<< nsubdiff >>
rect 0 772 2112 786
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
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2048 772
rect 2080 740 2112 772
rect 0 726 2112 740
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
rect 1568 1496 1600 1528
rect 1664 1496 1696 1528
rect 1760 1496 1792 1528
rect 1856 1496 1888 1528
rect 1952 1496 1984 1528
rect 2048 1496 2080 1528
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
rect 1568 -16 1600 16
rect 1664 -16 1696 16
rect 1760 -16 1792 16
rect 1856 -16 1888 16
rect 1952 -16 1984 16
rect 2048 -16 2080 16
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
rect 1568 740 1600 772
rect 1664 740 1696 772
rect 1760 740 1792 772
rect 1856 740 1888 772
rect 1952 740 1984 772
rect 2048 740 2080 772
<< poly >>
rect 560 1421 1400 1435
rect 560 1389 574 1421
rect 1386 1389 1400 1421
rect 560 1349 1400 1389
rect 560 1209 1400 1249
rect 560 1177 574 1209
rect 1386 1177 1400 1209
rect 560 1163 1400 1177
rect 560 335 1400 349
rect 560 303 574 335
rect 1386 303 1400 335
rect 560 263 1400 303
rect 560 123 1400 163
rect 560 91 574 123
rect 1386 91 1400 123
rect 560 77 1400 91
<< polycont >>
rect 574 1389 1386 1421
rect 574 1177 1386 1209
rect 574 303 1386 335
rect 574 91 1386 123
<< ppolyres >>
rect 560 1249 1400 1349
rect 560 163 1400 263
<< metal1 >>
rect 0 1528 2112 1556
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
rect 1504 1496 1568 1528
rect 1600 1496 1664 1528
rect 1696 1496 1760 1528
rect 1792 1496 1856 1528
rect 1888 1496 1952 1528
rect 1984 1496 2048 1528
rect 2080 1496 2112 1528
rect 0 1468 2112 1496
rect 564 1389 574 1421
rect 1386 1389 1396 1421
rect 564 1375 591 1389
rect 631 1375 673 1389
rect 713 1375 755 1389
rect 795 1375 837 1389
rect 877 1375 919 1389
rect 959 1375 1001 1389
rect 1041 1375 1083 1389
rect 1123 1375 1165 1389
rect 1205 1375 1247 1389
rect 1287 1375 1329 1389
rect 1369 1375 1396 1389
rect 564 1333 1396 1375
rect 564 1293 591 1333
rect 631 1293 673 1333
rect 713 1293 755 1333
rect 795 1293 837 1333
rect 877 1293 919 1333
rect 959 1293 1001 1333
rect 1041 1293 1083 1333
rect 1123 1293 1165 1333
rect 1205 1293 1247 1333
rect 1287 1293 1329 1333
rect 1369 1293 1396 1333
rect 564 1273 1396 1293
rect 564 1209 1396 1229
rect 564 1177 574 1209
rect 1386 1177 1396 1209
rect 564 1147 1396 1177
rect 564 1107 884 1147
rect 924 1107 984 1147
rect 1024 1107 1084 1147
rect 1124 1107 1184 1147
rect 1224 1107 1284 1147
rect 1324 1107 1396 1147
rect 564 1065 1396 1107
rect 564 1025 884 1065
rect 924 1025 984 1065
rect 1024 1025 1084 1065
rect 1124 1025 1184 1065
rect 1224 1025 1284 1065
rect 1324 1025 1396 1065
rect 564 983 1396 1025
rect 564 943 884 983
rect 924 943 984 983
rect 1024 943 1084 983
rect 1124 943 1184 983
rect 1224 943 1284 983
rect 1324 943 1396 983
rect 564 901 1396 943
rect 564 861 884 901
rect 924 861 984 901
rect 1024 861 1084 901
rect 1124 861 1184 901
rect 1224 861 1284 901
rect 1324 861 1396 901
rect 564 844 1396 861
rect 1584 816 2064 820
rect 1584 800 1600 816
rect 0 776 1600 800
rect 1640 776 1702 816
rect 1742 776 1804 816
rect 1844 776 1906 816
rect 1946 776 2008 816
rect 2048 800 2064 816
rect 2048 776 2112 800
rect 0 772 2112 776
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
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2048 772
rect 2080 740 2112 772
rect 0 734 2112 740
rect 0 712 1600 734
rect 1584 694 1600 712
rect 1640 694 1702 734
rect 1742 694 1804 734
rect 1844 694 1906 734
rect 1946 694 2008 734
rect 2048 712 2112 734
rect 2048 694 2064 712
rect 1584 692 2064 694
rect 564 651 1396 668
rect 564 611 884 651
rect 924 611 984 651
rect 1024 611 1084 651
rect 1124 611 1184 651
rect 1224 611 1284 651
rect 1324 611 1396 651
rect 564 569 1396 611
rect 564 529 884 569
rect 924 529 984 569
rect 1024 529 1084 569
rect 1124 529 1184 569
rect 1224 529 1284 569
rect 1324 529 1396 569
rect 564 487 1396 529
rect 564 447 884 487
rect 924 447 984 487
rect 1024 447 1084 487
rect 1124 447 1184 487
rect 1224 447 1284 487
rect 1324 447 1396 487
rect 564 405 1396 447
rect 564 365 884 405
rect 924 365 984 405
rect 1024 365 1084 405
rect 1124 365 1184 405
rect 1224 365 1284 405
rect 1324 365 1396 405
rect 564 335 1396 365
rect 564 303 574 335
rect 1386 303 1396 335
rect 564 283 1396 303
rect 564 219 1396 239
rect 564 179 591 219
rect 631 179 673 219
rect 713 179 755 219
rect 795 179 837 219
rect 877 179 919 219
rect 959 179 1001 219
rect 1041 179 1083 219
rect 1123 179 1165 219
rect 1205 179 1247 219
rect 1287 179 1329 219
rect 1369 179 1396 219
rect 564 137 1396 179
rect 564 123 591 137
rect 631 123 673 137
rect 713 123 755 137
rect 795 123 837 137
rect 877 123 919 137
rect 959 123 1001 137
rect 1041 123 1083 137
rect 1123 123 1165 137
rect 1205 123 1247 137
rect 1287 123 1329 137
rect 1369 123 1396 137
rect 564 91 574 123
rect 1386 91 1396 123
rect 0 16 2112 44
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
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2112 16
rect 0 -44 2112 -16
<< via1 >>
rect 591 1389 631 1415
rect 673 1389 713 1415
rect 755 1389 795 1415
rect 837 1389 877 1415
rect 919 1389 959 1415
rect 1001 1389 1041 1415
rect 1083 1389 1123 1415
rect 1165 1389 1205 1415
rect 1247 1389 1287 1415
rect 1329 1389 1369 1415
rect 591 1375 631 1389
rect 673 1375 713 1389
rect 755 1375 795 1389
rect 837 1375 877 1389
rect 919 1375 959 1389
rect 1001 1375 1041 1389
rect 1083 1375 1123 1389
rect 1165 1375 1205 1389
rect 1247 1375 1287 1389
rect 1329 1375 1369 1389
rect 591 1293 631 1333
rect 673 1293 713 1333
rect 755 1293 795 1333
rect 837 1293 877 1333
rect 919 1293 959 1333
rect 1001 1293 1041 1333
rect 1083 1293 1123 1333
rect 1165 1293 1205 1333
rect 1247 1293 1287 1333
rect 1329 1293 1369 1333
rect 884 1107 924 1147
rect 984 1107 1024 1147
rect 1084 1107 1124 1147
rect 1184 1107 1224 1147
rect 1284 1107 1324 1147
rect 884 1025 924 1065
rect 984 1025 1024 1065
rect 1084 1025 1124 1065
rect 1184 1025 1224 1065
rect 1284 1025 1324 1065
rect 884 943 924 983
rect 984 943 1024 983
rect 1084 943 1124 983
rect 1184 943 1224 983
rect 1284 943 1324 983
rect 884 861 924 901
rect 984 861 1024 901
rect 1084 861 1124 901
rect 1184 861 1224 901
rect 1284 861 1324 901
rect 1600 776 1640 816
rect 1702 776 1742 816
rect 1804 776 1844 816
rect 1906 776 1946 816
rect 2008 776 2048 816
rect 1600 694 1640 734
rect 1702 694 1742 734
rect 1804 694 1844 734
rect 1906 694 1946 734
rect 2008 694 2048 734
rect 884 611 924 651
rect 984 611 1024 651
rect 1084 611 1124 651
rect 1184 611 1224 651
rect 1284 611 1324 651
rect 884 529 924 569
rect 984 529 1024 569
rect 1084 529 1124 569
rect 1184 529 1224 569
rect 1284 529 1324 569
rect 884 447 924 487
rect 984 447 1024 487
rect 1084 447 1124 487
rect 1184 447 1224 487
rect 1284 447 1324 487
rect 884 365 924 405
rect 984 365 1024 405
rect 1084 365 1124 405
rect 1184 365 1224 405
rect 1284 365 1324 405
rect 591 179 631 219
rect 673 179 713 219
rect 755 179 795 219
rect 837 179 877 219
rect 919 179 959 219
rect 1001 179 1041 219
rect 1083 179 1123 219
rect 1165 179 1205 219
rect 1247 179 1287 219
rect 1329 179 1369 219
rect 591 123 631 137
rect 673 123 713 137
rect 755 123 795 137
rect 837 123 877 137
rect 919 123 959 137
rect 1001 123 1041 137
rect 1083 123 1123 137
rect 1165 123 1205 137
rect 1247 123 1287 137
rect 1329 123 1369 137
rect 591 97 631 123
rect 673 97 713 123
rect 755 97 795 123
rect 837 97 877 123
rect 919 97 959 123
rect 1001 97 1041 123
rect 1083 97 1123 123
rect 1165 97 1205 123
rect 1247 97 1287 123
rect 1329 97 1369 123
<< metal2 >>
rect 456 1415 1396 1472
rect 456 1375 591 1415
rect 631 1375 673 1415
rect 713 1375 755 1415
rect 795 1375 837 1415
rect 877 1375 919 1415
rect 959 1375 1001 1415
rect 1041 1375 1083 1415
rect 1123 1375 1165 1415
rect 1205 1375 1247 1415
rect 1287 1375 1329 1415
rect 1369 1375 1396 1415
rect 456 1333 1396 1375
rect 456 1293 591 1333
rect 631 1293 673 1333
rect 713 1293 755 1333
rect 795 1293 837 1333
rect 877 1293 919 1333
rect 959 1293 1001 1333
rect 1041 1293 1083 1333
rect 1123 1293 1165 1333
rect 1205 1293 1247 1333
rect 1287 1293 1329 1333
rect 1369 1293 1396 1333
rect 456 1212 1396 1293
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
rect 456 981 816 1212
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
rect 864 1147 1344 1164
rect 864 1107 884 1147
rect 924 1107 984 1147
rect 1024 1107 1084 1147
rect 1124 1107 1184 1147
rect 1224 1107 1284 1147
rect 1324 1107 1344 1147
rect 864 1065 1344 1107
rect 864 1025 884 1065
rect 924 1025 984 1065
rect 1024 1025 1084 1065
rect 1124 1025 1184 1065
rect 1224 1025 1284 1065
rect 1324 1025 1344 1065
rect 864 983 1344 1025
rect 864 941 884 983
rect 924 941 984 983
rect 1024 941 1084 983
rect 1124 941 1184 983
rect 1224 941 1284 983
rect 1324 941 1344 983
rect 864 901 1344 941
rect 864 859 884 901
rect 924 859 984 901
rect 1024 859 1084 901
rect 1124 859 1184 901
rect 1224 859 1284 901
rect 1324 859 1344 901
rect 864 817 1344 859
rect 864 777 884 817
rect 924 777 984 817
rect 1024 777 1084 817
rect 1124 777 1184 817
rect 1224 777 1284 817
rect 1324 777 1344 817
rect 864 735 1344 777
rect 864 695 884 735
rect 924 695 984 735
rect 1024 695 1084 735
rect 1124 695 1184 735
rect 1224 695 1284 735
rect 1324 695 1344 735
rect 864 653 1344 695
rect 1584 816 2064 840
rect 1584 776 1600 816
rect 1640 776 1702 816
rect 1742 776 1804 816
rect 1844 776 1906 816
rect 1946 776 2008 816
rect 2048 776 2064 816
rect 1584 734 2064 776
rect 1584 694 1600 734
rect 1640 694 1702 734
rect 1742 694 1804 734
rect 1844 694 1906 734
rect 1946 694 2008 734
rect 2048 694 2064 734
rect 1584 672 2064 694
rect 864 611 884 653
rect 924 611 984 653
rect 1024 611 1084 653
rect 1124 611 1184 653
rect 1224 611 1284 653
rect 1324 611 1344 653
rect 864 571 1344 611
rect 864 529 884 571
rect 924 529 984 571
rect 1024 529 1084 571
rect 1124 529 1184 571
rect 1224 529 1284 571
rect 1324 529 1344 571
rect 864 487 1344 529
rect 864 447 884 487
rect 924 447 984 487
rect 1024 447 1084 487
rect 1124 447 1184 487
rect 1224 447 1284 487
rect 1324 447 1344 487
rect 864 405 1344 447
rect 48 300 816 370
rect 864 365 884 405
rect 924 365 984 405
rect 1024 365 1084 405
rect 1124 365 1184 405
rect 1224 365 1284 405
rect 1324 365 1344 405
rect 864 348 1344 365
rect 48 219 1396 300
rect 48 179 591 219
rect 631 179 673 219
rect 713 179 755 219
rect 795 179 837 219
rect 877 179 919 219
rect 959 179 1001 219
rect 1041 179 1083 219
rect 1123 179 1165 219
rect 1205 179 1247 219
rect 1287 179 1329 219
rect 1369 179 1396 219
rect 48 137 1396 179
rect 48 97 591 137
rect 631 97 673 137
rect 713 97 755 137
rect 795 97 837 137
rect 877 97 919 137
rect 959 97 1001 137
rect 1041 97 1083 137
rect 1123 97 1165 137
rect 1205 97 1247 137
rect 1287 97 1329 137
rect 1369 97 1396 137
rect 48 40 1396 97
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
rect 466 613 506 653
rect 566 613 606 653
rect 666 613 706 653
rect 766 613 806 653
rect 466 531 506 571
rect 566 531 606 571
rect 666 531 706 571
rect 766 531 806 571
rect 884 943 924 981
rect 884 941 924 943
rect 984 943 1024 981
rect 984 941 1024 943
rect 1084 943 1124 981
rect 1084 941 1124 943
rect 1184 943 1224 981
rect 1184 941 1224 943
rect 1284 943 1324 981
rect 1284 941 1324 943
rect 884 861 924 899
rect 884 859 924 861
rect 984 861 1024 899
rect 984 859 1024 861
rect 1084 861 1124 899
rect 1084 859 1124 861
rect 1184 861 1224 899
rect 1184 859 1224 861
rect 1284 861 1324 899
rect 1284 859 1324 861
rect 884 777 924 817
rect 984 777 1024 817
rect 1084 777 1124 817
rect 1184 777 1224 817
rect 1284 777 1324 817
rect 884 695 924 735
rect 984 695 1024 735
rect 1084 695 1124 735
rect 1184 695 1224 735
rect 1284 695 1324 735
rect 1600 776 1640 816
rect 1702 776 1742 816
rect 1804 776 1844 816
rect 1906 776 1946 816
rect 2008 776 2048 816
rect 1600 694 1640 734
rect 1702 694 1742 734
rect 1804 694 1844 734
rect 1906 694 1946 734
rect 2008 694 2048 734
rect 884 651 924 653
rect 884 613 924 651
rect 984 651 1024 653
rect 984 613 1024 651
rect 1084 651 1124 653
rect 1084 613 1124 651
rect 1184 651 1224 653
rect 1184 613 1224 651
rect 1284 651 1324 653
rect 1284 613 1324 651
rect 884 569 924 571
rect 884 531 924 569
rect 984 569 1024 571
rect 984 531 1024 569
rect 1084 569 1124 571
rect 1084 531 1124 569
rect 1184 569 1224 571
rect 1184 531 1224 569
rect 1284 569 1324 571
rect 1284 531 1324 569
<< metal3 >>
rect 0 1240 1392 1280
rect 1432 1240 2112 1280
rect 0 1072 1474 1112
rect 1514 1072 2112 1112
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
rect 864 981 1344 1024
rect 864 941 884 981
rect 924 941 984 981
rect 1024 941 1084 981
rect 1124 941 1184 981
rect 1224 941 1284 981
rect 1324 941 1344 981
rect 864 899 1344 941
rect 864 859 884 899
rect 924 859 984 899
rect 1024 859 1084 899
rect 1124 859 1184 899
rect 1224 859 1284 899
rect 1324 859 1344 899
rect 864 817 1344 859
rect 864 777 884 817
rect 924 777 984 817
rect 1024 777 1084 817
rect 1124 777 1184 817
rect 1224 777 1284 817
rect 1324 777 1344 817
rect 864 735 1344 777
rect 864 695 884 735
rect 924 695 984 735
rect 1024 695 1084 735
rect 1124 695 1184 735
rect 1224 695 1284 735
rect 1324 695 1344 735
rect 864 653 1344 695
rect 1584 816 2064 840
rect 1584 776 1600 816
rect 1640 776 1702 816
rect 1742 776 1804 816
rect 1844 776 1906 816
rect 1946 776 2008 816
rect 2048 776 2064 816
rect 1584 734 2064 776
rect 1584 694 1600 734
rect 1640 694 1702 734
rect 1742 694 1804 734
rect 1844 694 1906 734
rect 1946 694 2008 734
rect 2048 694 2064 734
rect 1584 672 2064 694
rect 864 613 884 653
rect 924 613 984 653
rect 1024 613 1084 653
rect 1124 613 1184 653
rect 1224 613 1284 653
rect 1324 613 1344 653
rect 864 571 1344 613
rect 864 531 884 571
rect 924 531 984 571
rect 1024 531 1084 571
rect 1124 531 1184 571
rect 1224 531 1284 571
rect 1324 531 1344 571
rect 864 488 1344 531
rect 0 400 1474 440
rect 1514 400 2112 440
rect 0 232 1392 272
rect 1432 232 2112 272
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
rect 466 613 506 653
rect 566 613 606 653
rect 666 613 706 653
rect 766 613 806 653
rect 466 531 506 571
rect 566 531 606 571
rect 666 531 706 571
rect 766 531 806 571
rect 884 941 924 981
rect 984 941 1024 981
rect 1084 941 1124 981
rect 1184 941 1224 981
rect 1284 941 1324 981
rect 884 859 924 899
rect 984 859 1024 899
rect 1084 859 1124 899
rect 1184 859 1224 899
rect 1284 859 1324 899
rect 884 777 924 817
rect 984 777 1024 817
rect 1084 777 1124 817
rect 1184 777 1224 817
rect 1284 777 1324 817
rect 884 695 924 735
rect 984 695 1024 735
rect 1084 695 1124 735
rect 1184 695 1224 735
rect 1284 695 1324 735
rect 1600 776 1640 816
rect 1702 776 1742 816
rect 1804 776 1844 816
rect 1906 776 1946 816
rect 2008 776 2048 816
rect 1600 694 1640 734
rect 1702 694 1742 734
rect 1804 694 1844 734
rect 1906 694 1946 734
rect 2008 694 2048 734
rect 884 613 924 653
rect 984 613 1024 653
rect 1084 613 1124 653
rect 1184 613 1224 653
rect 1284 613 1324 653
rect 884 531 924 571
rect 984 531 1024 571
rect 1084 531 1124 571
rect 1184 531 1224 571
rect 1284 531 1324 571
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
rect 864 1022 1344 1164
rect 864 982 884 1022
rect 924 982 984 1022
rect 1024 982 1084 1022
rect 1124 982 1184 1022
rect 1224 982 1284 1022
rect 1324 982 1344 1022
rect 864 981 1344 982
rect 864 941 884 981
rect 924 941 984 981
rect 1024 941 1084 981
rect 1124 941 1184 981
rect 1224 941 1284 981
rect 1324 941 1344 981
rect 864 940 1344 941
rect 864 900 884 940
rect 924 900 984 940
rect 1024 900 1084 940
rect 1124 900 1184 940
rect 1224 900 1284 940
rect 1324 900 1344 940
rect 864 899 1344 900
rect 864 859 884 899
rect 924 859 984 899
rect 1024 859 1084 899
rect 1124 859 1184 899
rect 1224 859 1284 899
rect 1324 859 1344 899
rect 864 858 1344 859
rect 864 818 884 858
rect 924 818 984 858
rect 1024 818 1084 858
rect 1124 818 1184 858
rect 1224 818 1284 858
rect 1324 818 1344 858
rect 864 817 1344 818
rect 864 777 884 817
rect 924 777 984 817
rect 1024 777 1084 817
rect 1124 777 1184 817
rect 1224 777 1284 817
rect 1324 777 1344 817
rect 864 776 1344 777
rect 864 736 884 776
rect 924 736 984 776
rect 1024 736 1084 776
rect 1124 736 1184 776
rect 1224 736 1284 776
rect 1324 736 1344 776
rect 864 735 1344 736
rect 864 695 884 735
rect 924 695 984 735
rect 1024 695 1084 735
rect 1124 695 1184 735
rect 1224 695 1284 735
rect 1324 695 1344 735
rect 864 694 1344 695
rect 864 654 884 694
rect 924 654 984 694
rect 1024 654 1084 694
rect 1124 654 1184 694
rect 1224 654 1284 694
rect 1324 654 1344 694
rect 864 653 1344 654
rect 864 613 884 653
rect 924 613 984 653
rect 1024 613 1084 653
rect 1124 613 1184 653
rect 1224 613 1284 653
rect 1324 613 1344 653
rect 864 612 1344 613
rect 864 572 884 612
rect 924 572 984 612
rect 1024 572 1084 612
rect 1124 572 1184 612
rect 1224 572 1284 612
rect 1324 572 1344 612
rect 864 571 1344 572
rect 864 531 884 571
rect 924 531 984 571
rect 1024 531 1084 571
rect 1124 531 1184 571
rect 1224 531 1284 571
rect 1324 531 1344 571
rect 864 530 1344 531
rect 864 490 884 530
rect 924 490 984 530
rect 1024 490 1084 530
rect 1124 490 1184 530
rect 1224 490 1284 530
rect 1324 490 1344 530
rect 864 348 1344 490
rect 1392 272 1432 1240
rect 1474 1112 1514 1122
rect 1474 440 1514 1072
rect 1584 816 2064 840
rect 1584 776 1600 816
rect 1640 776 1702 816
rect 1742 776 1804 816
rect 1844 776 1906 816
rect 1946 776 2008 816
rect 2048 776 2064 816
rect 1584 734 2064 776
rect 1584 694 1600 734
rect 1640 694 1702 734
rect 1742 694 1804 734
rect 1844 694 1906 734
rect 1946 694 2008 734
rect 2048 694 2064 734
rect 1584 672 2064 694
rect 1474 390 1514 400
rect 1392 222 1432 232
<< via4 >>
rect 884 982 924 1022
rect 984 982 1024 1022
rect 1084 982 1124 1022
rect 1184 982 1224 1022
rect 1284 982 1324 1022
rect 884 900 924 940
rect 984 900 1024 940
rect 1084 900 1124 940
rect 1184 900 1224 940
rect 1284 900 1324 940
rect 884 818 924 858
rect 984 818 1024 858
rect 1084 818 1124 858
rect 1184 818 1224 858
rect 1284 818 1324 858
rect 884 736 924 776
rect 984 736 1024 776
rect 1084 736 1124 776
rect 1184 736 1224 776
rect 1284 736 1324 776
rect 884 654 924 694
rect 984 654 1024 694
rect 1084 654 1124 694
rect 1184 654 1224 694
rect 1284 654 1324 694
rect 884 572 924 612
rect 984 572 1024 612
rect 1084 572 1124 612
rect 1184 572 1224 612
rect 1284 572 1324 612
rect 884 490 924 530
rect 984 490 1024 530
rect 1084 490 1124 530
rect 1184 490 1224 530
rect 1284 490 1324 530
rect 1600 776 1640 816
rect 1702 776 1742 816
rect 1804 776 1844 816
rect 1906 776 1946 816
rect 2008 776 2048 816
rect 1600 694 1640 734
rect 1702 694 1742 734
rect 1804 694 1844 734
rect 1906 694 1946 734
rect 2008 694 2048 734
<< metal5 >>
rect 864 1022 1344 1070
rect 864 982 884 1022
rect 924 982 984 1022
rect 1024 982 1084 1022
rect 1124 982 1184 1022
rect 1224 982 1284 1022
rect 1324 982 1344 1022
rect 864 940 1344 982
rect 864 900 884 940
rect 924 900 984 940
rect 1024 900 1084 940
rect 1124 900 1184 940
rect 1224 900 1284 940
rect 1324 900 1344 940
rect 864 858 1344 900
rect 864 818 884 858
rect 924 818 984 858
rect 1024 818 1084 858
rect 1124 818 1184 858
rect 1224 818 1284 858
rect 1324 818 1344 858
rect 864 776 1344 818
rect 864 736 884 776
rect 924 736 984 776
rect 1024 736 1084 776
rect 1124 736 1184 776
rect 1224 736 1284 776
rect 1324 736 1344 776
rect 864 694 1344 736
rect 864 654 884 694
rect 924 654 984 694
rect 1024 654 1084 694
rect 1124 654 1184 694
rect 1224 654 1284 694
rect 1324 654 1344 694
rect 1584 816 2064 840
rect 1584 776 1600 816
rect 1640 776 1702 816
rect 1742 776 1804 816
rect 1844 776 1906 816
rect 1946 776 2008 816
rect 2048 776 2064 816
rect 1584 734 2064 776
rect 1584 694 1600 734
rect 1640 694 1702 734
rect 1742 694 1804 734
rect 1844 694 1906 734
rect 1946 694 2008 734
rect 2048 694 2064 734
rect 1584 672 2064 694
rect 864 612 1344 654
rect 864 572 884 612
rect 924 572 984 612
rect 1024 572 1084 612
rect 1124 572 1184 612
rect 1224 572 1284 612
rect 1324 572 1344 612
rect 864 530 1344 572
rect 864 490 884 530
rect 924 490 984 530
rect 1024 490 1084 530
rect 1124 490 1184 530
rect 1224 490 1284 530
rect 1324 490 1344 530
rect 864 442 1344 490
<< labels >>
flabel metal4 48 232 408 1280 0 FreeSans 320 0 0 0 P
port 1 nsew signal bidirectional
flabel metal4 456 232 816 1280 0 FreeSans 320 0 0 0 N
port 2 nsew signal bidirectional
flabel metal5 864 442 1344 1070 0 FreeSans 320 0 0 0 VDDT
port 3 nsew power bidirectional
flabel metal3 0 232 2112 272 0 FreeSans 320 0 0 0 TAILB
port 4 nsew signal bidirectional
flabel metal3 0 400 2112 440 0 FreeSans 320 0 0 0 SWREF
port 5 nsew signal bidirectional
flabel metal1 0 712 2112 800 0 FreeSans 320 0 0 0 VDD
port 6 nsew power bidirectional
flabel metal1 0 -44 2112 44 0 FreeSans 320 0 0 0 VSS
port 7 nsew ground bidirectional
flabel metal1 0 1468 2112 1556 0 FreeSans 320 0 0 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2112 1512
string GENERATOR scripts/draw_TERM50.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
