magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797818342
<< nwell >>
rect -48 350 3408 1162
<< nmos >>
rect 280 1256 380 1416
rect 456 1256 556 1416
rect 632 1256 732 1416
rect 808 1256 834 1416
rect 910 1256 936 1416
rect 1012 1256 1112 1416
rect 1188 1256 1288 1416
rect 1364 1256 1464 1416
rect 1540 1256 1640 1416
rect 2650 1316 2676 1416
rect 2930 1316 2956 1416
rect 280 96 380 256
rect 456 96 556 256
rect 632 96 732 256
rect 808 96 834 256
rect 910 96 936 256
rect 1012 96 1112 256
rect 1188 96 1288 256
rect 1364 96 1464 256
rect 1540 96 1640 256
rect 1716 96 1816 256
<< pmos >>
rect 2116 892 2142 1092
rect 2218 892 2244 1092
rect 2320 892 2346 1092
rect 2650 892 2676 1092
rect 2930 892 2956 1092
rect 2116 420 2142 620
rect 2218 420 2244 620
rect 2320 420 2346 620
<< ndiff >>
rect 212 1402 280 1416
rect 212 1270 226 1402
rect 258 1270 280 1402
rect 212 1256 280 1270
rect 380 1402 456 1416
rect 380 1270 402 1402
rect 434 1270 456 1402
rect 380 1256 456 1270
rect 556 1402 632 1416
rect 556 1270 578 1402
rect 610 1270 632 1402
rect 556 1256 632 1270
rect 732 1402 808 1416
rect 732 1270 754 1402
rect 786 1270 808 1402
rect 732 1256 808 1270
rect 834 1402 910 1416
rect 834 1270 856 1402
rect 888 1270 910 1402
rect 834 1256 910 1270
rect 936 1402 1012 1416
rect 936 1270 958 1402
rect 990 1270 1012 1402
rect 936 1256 1012 1270
rect 1112 1402 1188 1416
rect 1112 1270 1134 1402
rect 1166 1270 1188 1402
rect 1112 1256 1188 1270
rect 1288 1402 1364 1416
rect 1288 1270 1310 1402
rect 1342 1270 1364 1402
rect 1288 1256 1364 1270
rect 1464 1402 1540 1416
rect 1464 1270 1486 1402
rect 1518 1270 1540 1402
rect 1464 1256 1540 1270
rect 1640 1402 1708 1416
rect 1640 1270 1662 1402
rect 1694 1270 1708 1402
rect 2582 1402 2650 1416
rect 2582 1330 2596 1402
rect 2628 1330 2650 1402
rect 2582 1316 2650 1330
rect 2676 1402 2744 1416
rect 2676 1330 2698 1402
rect 2730 1330 2744 1402
rect 2676 1316 2744 1330
rect 2862 1402 2930 1416
rect 2862 1330 2876 1402
rect 2908 1330 2930 1402
rect 2862 1316 2930 1330
rect 2956 1402 3024 1416
rect 2956 1330 2978 1402
rect 3010 1330 3024 1402
rect 2956 1316 3024 1330
rect 1640 1256 1708 1270
rect 212 242 280 256
rect 212 110 226 242
rect 258 110 280 242
rect 212 96 280 110
rect 380 242 456 256
rect 380 110 402 242
rect 434 110 456 242
rect 380 96 456 110
rect 556 242 632 256
rect 556 110 578 242
rect 610 110 632 242
rect 556 96 632 110
rect 732 242 808 256
rect 732 110 754 242
rect 786 110 808 242
rect 732 96 808 110
rect 834 242 910 256
rect 834 110 856 242
rect 888 110 910 242
rect 834 96 910 110
rect 936 242 1012 256
rect 936 110 958 242
rect 990 110 1012 242
rect 936 96 1012 110
rect 1112 242 1188 256
rect 1112 110 1134 242
rect 1166 110 1188 242
rect 1112 96 1188 110
rect 1288 242 1364 256
rect 1288 110 1310 242
rect 1342 110 1364 242
rect 1288 96 1364 110
rect 1464 242 1540 256
rect 1464 110 1486 242
rect 1518 110 1540 242
rect 1464 96 1540 110
rect 1640 242 1716 256
rect 1640 110 1662 242
rect 1694 110 1716 242
rect 1640 96 1716 110
rect 1816 242 1884 256
rect 1816 110 1838 242
rect 1870 110 1884 242
rect 1816 96 1884 110
<< pdiff >>
rect 2048 1078 2116 1092
rect 2048 906 2062 1078
rect 2094 906 2116 1078
rect 2048 892 2116 906
rect 2142 1078 2218 1092
rect 2142 906 2164 1078
rect 2196 906 2218 1078
rect 2142 892 2218 906
rect 2244 1078 2320 1092
rect 2244 906 2266 1078
rect 2298 906 2320 1078
rect 2244 892 2320 906
rect 2346 1078 2414 1092
rect 2346 906 2368 1078
rect 2400 906 2414 1078
rect 2346 892 2414 906
rect 2582 1078 2650 1092
rect 2582 906 2596 1078
rect 2628 906 2650 1078
rect 2582 892 2650 906
rect 2676 1078 2744 1092
rect 2676 906 2698 1078
rect 2730 906 2744 1078
rect 2676 892 2744 906
rect 2862 1078 2930 1092
rect 2862 906 2876 1078
rect 2908 906 2930 1078
rect 2862 892 2930 906
rect 2956 1078 3024 1092
rect 2956 906 2978 1078
rect 3010 906 3024 1078
rect 2956 892 3024 906
rect 2048 606 2116 620
rect 2048 434 2062 606
rect 2094 434 2116 606
rect 2048 420 2116 434
rect 2142 606 2218 620
rect 2142 434 2164 606
rect 2196 434 2218 606
rect 2142 420 2218 434
rect 2244 606 2320 620
rect 2244 434 2266 606
rect 2298 434 2320 606
rect 2244 420 2320 434
rect 2346 606 2414 620
rect 2346 434 2368 606
rect 2400 434 2414 606
rect 2346 420 2414 434
<< ndiffc >>
rect 226 1270 258 1402
rect 402 1270 434 1402
rect 578 1270 610 1402
rect 754 1270 786 1402
rect 856 1270 888 1402
rect 958 1270 990 1402
rect 1134 1270 1166 1402
rect 1310 1270 1342 1402
rect 1486 1270 1518 1402
rect 1662 1270 1694 1402
rect 2596 1330 2628 1402
rect 2698 1330 2730 1402
rect 2876 1330 2908 1402
rect 2978 1330 3010 1402
rect 226 110 258 242
rect 402 110 434 242
rect 578 110 610 242
rect 754 110 786 242
rect 856 110 888 242
rect 958 110 990 242
rect 1134 110 1166 242
rect 1310 110 1342 242
rect 1486 110 1518 242
rect 1662 110 1694 242
rect 1838 110 1870 242
<< pdiffc >>
rect 2062 906 2094 1078
rect 2164 906 2196 1078
rect 2266 906 2298 1078
rect 2368 906 2400 1078
rect 2596 906 2628 1078
rect 2698 906 2730 1078
rect 2876 906 2908 1078
rect 2978 906 3010 1078
rect 2062 434 2094 606
rect 2164 434 2196 606
rect 2266 434 2298 606
rect 2368 434 2400 606
<< psubdiff >>
rect 0 1528 3360 1542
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
rect 2080 1496 2144 1528
rect 2176 1496 2240 1528
rect 2272 1496 2336 1528
rect 2368 1496 2432 1528
rect 2464 1496 2528 1528
rect 2560 1496 2624 1528
rect 2656 1496 2720 1528
rect 2752 1496 2816 1528
rect 2848 1496 2912 1528
rect 2944 1496 3008 1528
rect 3040 1496 3104 1528
rect 3136 1496 3200 1528
rect 3232 1496 3296 1528
rect 3328 1496 3360 1528
rect 0 1482 3360 1496
rect 0 16 3360 30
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
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3360 16
rect 0 -30 3360 -16
<< nsubdiff >>
rect 0 772 3360 786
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
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2432 772
rect 2464 740 2528 772
rect 2560 740 2624 772
rect 2656 740 2720 772
rect 2752 740 2816 772
rect 2848 740 2912 772
rect 2944 740 3008 772
rect 3040 740 3104 772
rect 3136 740 3200 772
rect 3232 740 3296 772
rect 3328 740 3360 772
rect 0 726 3360 740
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
rect 2144 1496 2176 1528
rect 2240 1496 2272 1528
rect 2336 1496 2368 1528
rect 2432 1496 2464 1528
rect 2528 1496 2560 1528
rect 2624 1496 2656 1528
rect 2720 1496 2752 1528
rect 2816 1496 2848 1528
rect 2912 1496 2944 1528
rect 3008 1496 3040 1528
rect 3104 1496 3136 1528
rect 3200 1496 3232 1528
rect 3296 1496 3328 1528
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
rect 2144 -16 2176 16
rect 2240 -16 2272 16
rect 2336 -16 2368 16
rect 2432 -16 2464 16
rect 2528 -16 2560 16
rect 2624 -16 2656 16
rect 2720 -16 2752 16
rect 2816 -16 2848 16
rect 2912 -16 2944 16
rect 3008 -16 3040 16
rect 3104 -16 3136 16
rect 3200 -16 3232 16
rect 3296 -16 3328 16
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
rect 2144 740 2176 772
rect 2240 740 2272 772
rect 2336 740 2368 772
rect 2432 740 2464 772
rect 2528 740 2560 772
rect 2624 740 2656 772
rect 2720 740 2752 772
rect 2816 740 2848 772
rect 2912 740 2944 772
rect 3008 740 3040 772
rect 3104 740 3136 772
rect 3200 740 3232 772
rect 3296 740 3328 772
<< poly >>
rect 280 1416 380 1452
rect 456 1416 556 1452
rect 632 1416 732 1452
rect 808 1416 834 1452
rect 910 1416 936 1452
rect 1012 1416 1112 1452
rect 1188 1416 1288 1452
rect 1364 1416 1464 1452
rect 1540 1416 1640 1452
rect 2650 1416 2676 1452
rect 2930 1416 2956 1452
rect 280 1232 380 1256
rect 456 1232 556 1256
rect 632 1232 732 1256
rect 280 1218 732 1232
rect 280 1186 578 1218
rect 610 1186 732 1218
rect 280 1172 732 1186
rect 808 1232 834 1256
rect 910 1232 936 1256
rect 808 1218 936 1232
rect 808 1186 856 1218
rect 888 1186 936 1218
rect 808 1172 936 1186
rect 1012 1232 1112 1256
rect 1188 1232 1288 1256
rect 1364 1232 1464 1256
rect 1540 1232 1640 1256
rect 1012 1218 1640 1232
rect 2650 1230 2676 1316
rect 2930 1230 2956 1316
rect 1012 1186 1134 1218
rect 1166 1186 1640 1218
rect 1012 1172 1640 1186
rect 2530 1216 2676 1230
rect 2530 1184 2560 1216
rect 2592 1184 2676 1216
rect 2116 1162 2346 1176
rect 2530 1170 2676 1184
rect 2810 1216 2956 1230
rect 2810 1184 2840 1216
rect 2872 1184 2956 1216
rect 2810 1170 2956 1184
rect 2116 1130 2215 1162
rect 2247 1130 2346 1162
rect 2116 1116 2346 1130
rect 2116 1092 2142 1116
rect 2218 1092 2244 1116
rect 2320 1092 2346 1116
rect 2650 1092 2676 1170
rect 2930 1092 2956 1170
rect 2116 856 2142 892
rect 2218 856 2244 892
rect 2320 856 2346 892
rect 2650 856 2676 892
rect 2930 856 2956 892
rect 2116 620 2142 656
rect 2218 620 2244 656
rect 2320 620 2346 656
rect 2116 396 2142 420
rect 2218 396 2244 420
rect 2320 396 2346 420
rect 2116 382 2346 396
rect 2116 350 2215 382
rect 2247 350 2346 382
rect 280 326 732 340
rect 280 294 578 326
rect 610 294 732 326
rect 280 280 732 294
rect 280 256 380 280
rect 456 256 556 280
rect 632 256 732 280
rect 808 326 936 340
rect 808 294 856 326
rect 888 294 936 326
rect 808 280 936 294
rect 808 256 834 280
rect 910 256 936 280
rect 1012 326 1816 340
rect 2116 336 2346 350
rect 1012 294 1486 326
rect 1518 294 1816 326
rect 1012 280 1816 294
rect 1012 256 1112 280
rect 1188 256 1288 280
rect 1364 256 1464 280
rect 1540 256 1640 280
rect 1716 256 1816 280
rect 280 60 380 96
rect 456 60 556 96
rect 632 60 732 96
rect 808 60 834 96
rect 910 60 936 96
rect 1012 60 1112 96
rect 1188 60 1288 96
rect 1364 60 1464 96
rect 1540 60 1640 96
rect 1716 60 1816 96
<< polycont >>
rect 578 1186 610 1218
rect 856 1186 888 1218
rect 1134 1186 1166 1218
rect 2560 1184 2592 1216
rect 2840 1184 2872 1216
rect 2215 1130 2247 1162
rect 2215 350 2247 382
rect 578 294 610 326
rect 856 294 888 326
rect 1486 294 1518 326
<< metal1 >>
rect 0 1528 3360 1556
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
rect 2080 1496 2144 1528
rect 2176 1496 2240 1528
rect 2272 1496 2336 1528
rect 2368 1496 2432 1528
rect 2464 1496 2528 1528
rect 2560 1496 2624 1528
rect 2656 1496 2720 1528
rect 2752 1496 2816 1528
rect 2848 1496 2912 1528
rect 2944 1496 3008 1528
rect 3040 1496 3104 1528
rect 3136 1496 3200 1528
rect 3232 1496 3296 1528
rect 3328 1496 3360 1528
rect 0 1468 3360 1496
rect 216 1402 268 1468
rect 568 1402 620 1468
rect 1124 1402 1176 1468
rect 1476 1402 1528 1468
rect 2586 1402 2638 1468
rect 2866 1402 2918 1468
rect 216 1270 226 1402
rect 258 1270 268 1402
rect 392 1392 402 1402
rect 434 1392 444 1402
rect 392 1352 398 1392
rect 438 1352 444 1392
rect 392 1270 402 1352
rect 434 1270 444 1352
rect 568 1270 578 1402
rect 610 1270 620 1402
rect 744 1392 754 1402
rect 786 1392 796 1402
rect 744 1352 750 1392
rect 790 1352 796 1392
rect 744 1270 754 1352
rect 786 1270 796 1352
rect 846 1320 856 1402
rect 888 1320 898 1402
rect 846 1280 852 1320
rect 892 1280 898 1320
rect 846 1270 856 1280
rect 888 1270 898 1280
rect 948 1392 958 1402
rect 990 1392 1000 1402
rect 948 1352 954 1392
rect 994 1352 1000 1392
rect 948 1270 958 1352
rect 990 1270 1000 1352
rect 1124 1270 1134 1402
rect 1166 1270 1176 1402
rect 1300 1392 1310 1402
rect 1342 1392 1352 1402
rect 1300 1352 1306 1392
rect 1346 1352 1352 1392
rect 1300 1270 1310 1352
rect 1342 1270 1352 1352
rect 1476 1270 1486 1402
rect 1518 1270 1528 1402
rect 1652 1392 1662 1402
rect 1694 1392 1704 1402
rect 1652 1352 1658 1392
rect 1698 1352 1704 1392
rect 1652 1270 1662 1352
rect 1694 1270 1704 1352
rect 2586 1330 2596 1402
rect 2628 1330 2638 1402
rect 2688 1330 2698 1402
rect 2730 1330 2740 1402
rect 2866 1330 2876 1402
rect 2908 1330 2918 1402
rect 2968 1330 2978 1402
rect 3010 1330 3020 1402
rect 534 1222 654 1228
rect 534 1182 574 1222
rect 614 1182 654 1222
rect 534 1176 654 1182
rect 812 1218 932 1228
rect 812 1186 856 1218
rect 888 1186 932 1218
rect 812 1176 932 1186
rect 1090 1222 1210 1228
rect 2688 1226 2740 1330
rect 1090 1182 1130 1222
rect 1170 1182 1210 1222
rect 1090 1176 1210 1182
rect 2540 1220 2612 1226
rect 2540 1180 2556 1220
rect 2596 1180 2612 1220
rect 846 1140 898 1176
rect 2540 1174 2612 1180
rect 2688 1216 2892 1226
rect 2688 1184 2840 1216
rect 2872 1184 2892 1216
rect 2688 1174 2892 1184
rect 1936 1166 2291 1172
rect 70 1134 1580 1140
rect 70 1094 80 1134
rect 120 1094 1580 1134
rect 1936 1126 1946 1166
rect 1986 1162 2291 1166
rect 1986 1130 2215 1162
rect 2247 1130 2291 1162
rect 1986 1126 2291 1130
rect 1936 1120 2291 1126
rect 70 1088 1580 1094
rect 2688 1078 2740 1174
rect 2968 1078 3020 1330
rect 2052 964 2062 1078
rect 842 958 2062 964
rect 2094 958 2104 1078
rect 842 918 852 958
rect 892 918 2058 958
rect 2098 918 2104 958
rect 842 912 2062 918
rect 2052 906 2062 912
rect 2094 906 2104 918
rect 2154 906 2164 1078
rect 2196 906 2206 1078
rect 2256 958 2266 1078
rect 2298 958 2308 1078
rect 2256 918 2262 958
rect 2302 918 2308 958
rect 2256 906 2266 918
rect 2298 906 2308 918
rect 2358 906 2368 1078
rect 2400 906 2410 1078
rect 1104 816 1584 820
rect 1104 800 1120 816
rect 0 776 1120 800
rect 1160 776 1222 816
rect 1262 776 1324 816
rect 1364 776 1426 816
rect 1466 776 1528 816
rect 1568 800 1584 816
rect 2154 800 2206 906
rect 2358 800 2410 906
rect 2586 906 2596 1078
rect 2628 906 2638 1078
rect 2688 906 2698 1078
rect 2730 906 2740 1078
rect 2866 906 2876 1078
rect 2908 906 2918 1078
rect 2968 1014 2978 1078
rect 3010 1014 3020 1078
rect 2968 974 2974 1014
rect 3014 974 3020 1014
rect 2968 906 2978 974
rect 3010 906 3020 974
rect 2586 800 2638 906
rect 2866 800 2918 906
rect 1568 776 3360 800
rect 0 772 3360 776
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
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2432 772
rect 2464 740 2528 772
rect 2560 740 2624 772
rect 2656 740 2720 772
rect 2752 740 2816 772
rect 2848 740 2912 772
rect 2944 740 3008 772
rect 3040 740 3104 772
rect 3136 740 3200 772
rect 3232 740 3296 772
rect 3328 740 3360 772
rect 0 734 3360 740
rect 0 712 1120 734
rect 1104 694 1120 712
rect 1160 694 1222 734
rect 1262 694 1324 734
rect 1364 694 1426 734
rect 1466 694 1528 734
rect 1568 712 3360 734
rect 1568 694 1584 712
rect 1104 692 1584 694
rect 2154 606 2206 712
rect 2358 606 2410 712
rect 2052 600 2062 606
rect 842 594 2062 600
rect 2094 594 2104 606
rect 842 554 852 594
rect 892 554 1946 594
rect 1986 554 2058 594
rect 2098 554 2104 594
rect 842 548 2062 554
rect 2052 434 2062 548
rect 2094 434 2104 554
rect 2154 434 2164 606
rect 2196 434 2206 606
rect 2256 594 2266 606
rect 2298 594 2308 606
rect 2256 554 2262 594
rect 2302 554 2308 594
rect 2256 434 2266 554
rect 2298 434 2308 554
rect 2358 434 2368 606
rect 2400 434 2410 606
rect 70 418 1756 424
rect 70 378 80 418
rect 120 378 1756 418
rect 70 372 1756 378
rect 1936 386 2291 392
rect 846 336 898 372
rect 1936 346 1946 386
rect 1986 382 2291 386
rect 1986 350 2215 382
rect 2247 350 2291 382
rect 1986 346 2291 350
rect 1936 340 2291 346
rect 534 330 654 336
rect 534 290 574 330
rect 614 290 654 330
rect 534 284 654 290
rect 812 326 932 336
rect 812 294 856 326
rect 888 294 932 326
rect 812 284 932 294
rect 1442 330 1562 336
rect 1442 290 1482 330
rect 1522 290 1562 330
rect 1442 284 1562 290
rect 216 110 226 242
rect 258 110 268 242
rect 392 160 402 242
rect 434 160 444 242
rect 392 120 398 160
rect 438 120 444 160
rect 392 110 402 120
rect 434 110 444 120
rect 568 110 578 242
rect 610 110 620 242
rect 744 160 754 242
rect 786 160 796 242
rect 744 120 750 160
rect 790 120 796 160
rect 744 110 754 120
rect 786 110 796 120
rect 846 232 856 242
rect 888 232 898 242
rect 846 192 852 232
rect 892 192 898 232
rect 846 110 856 192
rect 888 110 898 192
rect 948 160 958 242
rect 990 160 1000 242
rect 948 120 954 160
rect 994 120 1000 160
rect 948 110 958 120
rect 990 110 1000 120
rect 1124 110 1134 242
rect 1166 110 1176 242
rect 1300 160 1310 242
rect 1342 160 1352 242
rect 1300 120 1306 160
rect 1346 120 1352 160
rect 1300 110 1310 120
rect 1342 110 1352 120
rect 1476 110 1486 242
rect 1518 110 1528 242
rect 1652 160 1662 242
rect 1694 160 1704 242
rect 1652 120 1658 160
rect 1698 120 1704 160
rect 1652 110 1662 120
rect 1694 110 1704 120
rect 1828 110 1838 242
rect 1870 110 1880 242
rect 216 44 268 110
rect 568 44 620 110
rect 1124 44 1176 110
rect 1476 44 1528 110
rect 1828 44 1880 110
rect 0 16 3360 44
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
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3360 16
rect 0 -44 3360 -16
<< via1 >>
rect 398 1352 402 1392
rect 402 1352 434 1392
rect 434 1352 438 1392
rect 750 1352 754 1392
rect 754 1352 786 1392
rect 786 1352 790 1392
rect 852 1280 856 1320
rect 856 1280 888 1320
rect 888 1280 892 1320
rect 954 1352 958 1392
rect 958 1352 990 1392
rect 990 1352 994 1392
rect 1306 1352 1310 1392
rect 1310 1352 1342 1392
rect 1342 1352 1346 1392
rect 1658 1352 1662 1392
rect 1662 1352 1694 1392
rect 1694 1352 1698 1392
rect 574 1218 614 1222
rect 574 1186 578 1218
rect 578 1186 610 1218
rect 610 1186 614 1218
rect 574 1182 614 1186
rect 1130 1218 1170 1222
rect 1130 1186 1134 1218
rect 1134 1186 1166 1218
rect 1166 1186 1170 1218
rect 1130 1182 1170 1186
rect 2556 1216 2596 1220
rect 2556 1184 2560 1216
rect 2560 1184 2592 1216
rect 2592 1184 2596 1216
rect 2556 1180 2596 1184
rect 80 1094 120 1134
rect 1946 1126 1986 1166
rect 852 918 892 958
rect 2058 918 2062 958
rect 2062 918 2094 958
rect 2094 918 2098 958
rect 2262 918 2266 958
rect 2266 918 2298 958
rect 2298 918 2302 958
rect 1120 776 1160 816
rect 1222 776 1262 816
rect 1324 776 1364 816
rect 1426 776 1466 816
rect 1528 776 1568 816
rect 2974 974 2978 1014
rect 2978 974 3010 1014
rect 3010 974 3014 1014
rect 1120 694 1160 734
rect 1222 694 1262 734
rect 1324 694 1364 734
rect 1426 694 1466 734
rect 1528 694 1568 734
rect 852 554 892 594
rect 1946 554 1986 594
rect 2058 554 2062 594
rect 2062 554 2094 594
rect 2094 554 2098 594
rect 2262 554 2266 594
rect 2266 554 2298 594
rect 2298 554 2302 594
rect 80 378 120 418
rect 1946 346 1986 386
rect 574 326 614 330
rect 574 294 578 326
rect 578 294 610 326
rect 610 294 614 326
rect 574 290 614 294
rect 1482 326 1522 330
rect 1482 294 1486 326
rect 1486 294 1518 326
rect 1518 294 1522 326
rect 1482 290 1522 294
rect 398 120 402 160
rect 402 120 434 160
rect 434 120 438 160
rect 750 120 754 160
rect 754 120 786 160
rect 786 120 790 160
rect 852 192 856 232
rect 856 192 888 232
rect 888 192 892 232
rect 954 120 958 160
rect 958 120 990 160
rect 990 120 994 160
rect 1306 120 1310 160
rect 1310 120 1342 160
rect 1342 120 1346 160
rect 1658 120 1662 160
rect 1662 120 1694 160
rect 1694 120 1698 160
<< metal2 >>
rect 398 1392 438 1402
rect 954 1392 994 1402
rect 388 1352 398 1392
rect 438 1352 750 1392
rect 790 1352 800 1392
rect 944 1352 954 1392
rect 994 1352 1306 1392
rect 1346 1352 1658 1392
rect 1698 1352 1708 1392
rect 80 1134 120 1144
rect 80 844 120 1094
rect 398 776 438 1352
rect 852 1320 892 1330
rect 568 1280 620 1290
rect 568 1240 574 1280
rect 614 1240 620 1280
rect 568 1222 620 1240
rect 568 1182 574 1222
rect 614 1182 620 1222
rect 568 1172 620 1182
rect 852 958 892 1280
rect 852 908 892 918
rect 954 776 994 1352
rect 1124 1280 1176 1290
rect 1124 1240 1130 1280
rect 1170 1240 1176 1280
rect 1124 1222 1176 1240
rect 1124 1182 1130 1222
rect 1170 1182 1176 1222
rect 1124 1172 1176 1182
rect 2556 1220 2596 1230
rect 1946 1166 1986 1176
rect 1104 816 1584 840
rect 1104 776 1120 816
rect 1160 776 1222 816
rect 1262 776 1324 816
rect 1364 776 1426 816
rect 1466 776 1528 816
rect 1568 776 1584 816
rect 388 736 1004 776
rect 80 418 120 668
rect 80 368 120 378
rect 398 160 438 736
rect 852 594 892 604
rect 568 330 620 340
rect 568 290 574 330
rect 614 290 620 330
rect 568 272 620 290
rect 568 232 574 272
rect 614 232 620 272
rect 568 222 620 232
rect 852 232 892 554
rect 852 182 892 192
rect 954 160 994 736
rect 1104 734 1584 776
rect 1104 694 1120 734
rect 1160 694 1222 734
rect 1262 694 1324 734
rect 1364 694 1426 734
rect 1466 694 1528 734
rect 1568 694 1584 734
rect 1104 672 1584 694
rect 1946 594 1986 1126
rect 2556 958 2596 1180
rect 2974 1014 3014 1024
rect 2048 918 2058 958
rect 2098 918 2262 958
rect 2302 918 2606 958
rect 2556 908 2596 918
rect 2974 844 3014 974
rect 1936 554 1946 594
rect 1986 554 2058 594
rect 2098 554 2262 594
rect 2302 554 2312 594
rect 1946 386 1986 554
rect 1476 330 1528 340
rect 1946 336 1986 346
rect 1476 290 1482 330
rect 1522 290 1528 330
rect 1476 272 1528 290
rect 1476 232 1482 272
rect 1522 232 1528 272
rect 1476 222 1528 232
rect 388 120 398 160
rect 438 120 750 160
rect 790 120 800 160
rect 944 120 954 160
rect 994 120 1306 160
rect 1346 120 1658 160
rect 1698 120 1708 160
rect 398 110 438 120
rect 954 110 994 120
<< via2 >>
rect 574 1240 614 1280
rect 1130 1240 1170 1280
rect 1120 776 1160 816
rect 1222 776 1262 816
rect 1324 776 1364 816
rect 1426 776 1466 816
rect 1528 776 1568 816
rect 574 232 614 272
rect 1120 694 1160 734
rect 1222 694 1262 734
rect 1324 694 1364 734
rect 1426 694 1466 734
rect 1528 694 1568 734
rect 1482 232 1522 272
<< metal3 >>
rect 0 1240 574 1280
rect 614 1240 1130 1280
rect 1170 1240 3148 1280
rect 3188 1240 3360 1280
rect 0 1072 3244 1112
rect 3284 1072 3360 1112
rect 1104 816 1584 840
rect 1104 776 1120 816
rect 1160 776 1222 816
rect 1262 776 1324 816
rect 1364 776 1426 816
rect 1466 776 1528 816
rect 1568 776 1584 816
rect 1104 734 1584 776
rect 1104 694 1120 734
rect 1160 694 1222 734
rect 1262 694 1324 734
rect 1364 694 1426 734
rect 1466 694 1528 734
rect 1568 694 1584 734
rect 1104 672 1584 694
rect 0 400 3244 440
rect 3284 400 3360 440
rect 0 232 574 272
rect 614 232 1482 272
rect 1522 232 3148 272
rect 3188 232 3360 272
<< via3 >>
rect 3148 1240 3188 1280
rect 3244 1072 3284 1112
rect 1120 776 1160 816
rect 1222 776 1262 816
rect 1324 776 1364 816
rect 1426 776 1466 816
rect 1528 776 1568 816
rect 1120 694 1160 734
rect 1222 694 1262 734
rect 1324 694 1364 734
rect 1426 694 1466 734
rect 1528 694 1568 734
rect 3244 400 3284 440
rect 3148 232 3188 272
<< metal4 >>
rect 3148 1280 3188 1290
rect 1104 816 1584 840
rect 1104 776 1120 816
rect 1160 776 1222 816
rect 1262 776 1324 816
rect 1364 776 1426 816
rect 1466 776 1528 816
rect 1568 776 1584 816
rect 1104 734 1584 776
rect 1104 694 1120 734
rect 1160 694 1222 734
rect 1262 694 1324 734
rect 1364 694 1426 734
rect 1466 694 1528 734
rect 1568 694 1584 734
rect 1104 672 1584 694
rect 3148 272 3188 1240
rect 3244 1112 3284 1122
rect 3244 440 3284 1072
rect 3244 390 3284 400
rect 3148 222 3188 232
<< via4 >>
rect 1120 776 1160 816
rect 1222 776 1262 816
rect 1324 776 1364 816
rect 1426 776 1466 816
rect 1528 776 1568 816
rect 1120 694 1160 734
rect 1222 694 1262 734
rect 1324 694 1364 734
rect 1426 694 1466 734
rect 1528 694 1568 734
<< metal5 >>
rect 1104 816 1584 840
rect 1104 776 1120 816
rect 1160 776 1222 816
rect 1262 776 1324 816
rect 1364 776 1426 816
rect 1466 776 1528 816
rect 1568 776 1584 816
rect 1104 734 1584 776
rect 1104 694 1120 734
rect 1160 694 1222 734
rect 1262 694 1324 734
rect 1364 694 1426 734
rect 1466 694 1528 734
rect 1568 694 1584 734
rect 1104 672 1584 694
<< labels >>
flabel metal2 80 488 120 668 0 FreeSans 320 0 0 0 A
port 1 nsew signal bidirectional
flabel metal2 80 844 120 1024 0 FreeSans 320 0 0 0 A_N
port 2 nsew signal bidirectional
flabel metal2 2974 844 3014 1024 0 FreeSans 320 0 0 0 Y
port 3 nsew signal bidirectional
flabel metal3 0 232 3360 272 0 FreeSans 320 0 0 0 TAILB
port 4 nsew signal bidirectional
flabel metal3 0 400 3360 440 0 FreeSans 320 0 0 0 SWREF
port 5 nsew signal bidirectional
flabel metal1 0 712 3360 800 0 FreeSans 320 0 0 0 VDD
port 6 nsew power bidirectional
flabel metal1 0 -44 3360 44 0 FreeSans 320 0 0 0 VSS
port 7 nsew ground bidirectional
flabel metal1 0 1468 3360 1556 0 FreeSans 320 0 0 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 3360 1512
string GENERATOR scripts/draw_C2S.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
