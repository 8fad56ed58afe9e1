magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797818338
<< nwell >>
rect -48 350 5232 1162
<< nmos >>
rect 180 96 206 196
rect 282 96 308 196
rect 384 96 410 196
rect 486 96 512 196
rect 700 96 726 196
rect 910 96 936 196
rect 1140 96 1240 256
rect 1316 96 1416 256
rect 1492 96 1592 256
rect 1668 96 1768 256
rect 1844 96 1944 256
<< pmos >>
rect 700 420 726 620
rect 910 420 936 620
rect 1012 420 1038 620
<< ndiff >>
rect 1072 242 1140 256
rect 112 182 180 196
rect 112 110 126 182
rect 158 110 180 182
rect 112 96 180 110
rect 206 182 282 196
rect 206 110 228 182
rect 260 110 282 182
rect 206 96 282 110
rect 308 182 384 196
rect 308 110 330 182
rect 362 110 384 182
rect 308 96 384 110
rect 410 182 486 196
rect 410 110 432 182
rect 464 110 486 182
rect 410 96 486 110
rect 512 182 580 196
rect 512 110 534 182
rect 566 110 580 182
rect 512 96 580 110
rect 632 182 700 196
rect 632 110 646 182
rect 678 110 700 182
rect 632 96 700 110
rect 726 182 794 196
rect 726 110 748 182
rect 780 110 794 182
rect 726 96 794 110
rect 842 182 910 196
rect 842 110 856 182
rect 888 110 910 182
rect 842 96 910 110
rect 936 182 1004 196
rect 936 110 958 182
rect 990 110 1004 182
rect 936 96 1004 110
rect 1072 110 1086 242
rect 1118 110 1140 242
rect 1072 96 1140 110
rect 1240 242 1316 256
rect 1240 110 1262 242
rect 1294 110 1316 242
rect 1240 96 1316 110
rect 1416 242 1492 256
rect 1416 110 1438 242
rect 1470 110 1492 242
rect 1416 96 1492 110
rect 1592 242 1668 256
rect 1592 110 1614 242
rect 1646 110 1668 242
rect 1592 96 1668 110
rect 1768 242 1844 256
rect 1768 110 1790 242
rect 1822 110 1844 242
rect 1768 96 1844 110
rect 1944 242 2012 256
rect 1944 110 1966 242
rect 1998 110 2012 242
rect 1944 96 2012 110
<< pdiff >>
rect 632 606 700 620
rect 632 434 646 606
rect 678 434 700 606
rect 632 420 700 434
rect 726 606 794 620
rect 726 434 748 606
rect 780 434 794 606
rect 726 420 794 434
rect 842 606 910 620
rect 842 434 856 606
rect 888 434 910 606
rect 842 420 910 434
rect 936 606 1012 620
rect 936 434 958 606
rect 990 434 1012 606
rect 936 420 1012 434
rect 1038 606 1106 620
rect 1038 434 1060 606
rect 1092 434 1106 606
rect 1038 420 1106 434
<< ndiffc >>
rect 126 110 158 182
rect 228 110 260 182
rect 330 110 362 182
rect 432 110 464 182
rect 534 110 566 182
rect 646 110 678 182
rect 748 110 780 182
rect 856 110 888 182
rect 958 110 990 182
rect 1086 110 1118 242
rect 1262 110 1294 242
rect 1438 110 1470 242
rect 1614 110 1646 242
rect 1790 110 1822 242
rect 1966 110 1998 242
<< pdiffc >>
rect 646 434 678 606
rect 748 434 780 606
rect 856 434 888 606
rect 958 434 990 606
rect 1060 434 1092 606
<< psubdiff >>
rect 0 1528 5184 1542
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
rect 3328 1496 3392 1528
rect 3424 1496 3488 1528
rect 3520 1496 3584 1528
rect 3616 1496 3680 1528
rect 3712 1496 3776 1528
rect 3808 1496 3872 1528
rect 3904 1496 3968 1528
rect 4000 1496 4064 1528
rect 4096 1496 4160 1528
rect 4192 1496 4256 1528
rect 4288 1496 4352 1528
rect 4384 1496 4448 1528
rect 4480 1496 4544 1528
rect 4576 1496 4640 1528
rect 4672 1496 4736 1528
rect 4768 1496 4832 1528
rect 4864 1496 4928 1528
rect 4960 1496 5024 1528
rect 5056 1496 5120 1528
rect 5152 1496 5184 1528
rect 0 1482 5184 1496
rect 0 16 5184 30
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
rect 3328 -16 3392 16
rect 3424 -16 3488 16
rect 3520 -16 3584 16
rect 3616 -16 3680 16
rect 3712 -16 3776 16
rect 3808 -16 3872 16
rect 3904 -16 3968 16
rect 4000 -16 4064 16
rect 4096 -16 4160 16
rect 4192 -16 4256 16
rect 4288 -16 4352 16
rect 4384 -16 4448 16
rect 4480 -16 4544 16
rect 4576 -16 4640 16
rect 4672 -16 4736 16
rect 4768 -16 4832 16
rect 4864 -16 4928 16
rect 4960 -16 5024 16
rect 5056 -16 5120 16
rect 5152 -16 5184 16
rect 0 -30 5184 -16
<< nsubdiff >>
rect 0 772 5184 786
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
rect 3328 740 3392 772
rect 3424 740 3488 772
rect 3520 740 3584 772
rect 3616 740 3680 772
rect 3712 740 3776 772
rect 3808 740 3872 772
rect 3904 740 3968 772
rect 4000 740 4064 772
rect 4096 740 4160 772
rect 4192 740 4256 772
rect 4288 740 4352 772
rect 4384 740 4448 772
rect 4480 740 4544 772
rect 4576 740 4640 772
rect 4672 740 4736 772
rect 4768 740 4832 772
rect 4864 740 4928 772
rect 4960 740 5024 772
rect 5056 740 5120 772
rect 5152 740 5184 772
rect 0 726 5184 740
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
rect 3392 1496 3424 1528
rect 3488 1496 3520 1528
rect 3584 1496 3616 1528
rect 3680 1496 3712 1528
rect 3776 1496 3808 1528
rect 3872 1496 3904 1528
rect 3968 1496 4000 1528
rect 4064 1496 4096 1528
rect 4160 1496 4192 1528
rect 4256 1496 4288 1528
rect 4352 1496 4384 1528
rect 4448 1496 4480 1528
rect 4544 1496 4576 1528
rect 4640 1496 4672 1528
rect 4736 1496 4768 1528
rect 4832 1496 4864 1528
rect 4928 1496 4960 1528
rect 5024 1496 5056 1528
rect 5120 1496 5152 1528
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
rect 3392 -16 3424 16
rect 3488 -16 3520 16
rect 3584 -16 3616 16
rect 3680 -16 3712 16
rect 3776 -16 3808 16
rect 3872 -16 3904 16
rect 3968 -16 4000 16
rect 4064 -16 4096 16
rect 4160 -16 4192 16
rect 4256 -16 4288 16
rect 4352 -16 4384 16
rect 4448 -16 4480 16
rect 4544 -16 4576 16
rect 4640 -16 4672 16
rect 4736 -16 4768 16
rect 4832 -16 4864 16
rect 4928 -16 4960 16
rect 5024 -16 5056 16
rect 5120 -16 5152 16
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
rect 3392 740 3424 772
rect 3488 740 3520 772
rect 3584 740 3616 772
rect 3680 740 3712 772
rect 3776 740 3808 772
rect 3872 740 3904 772
rect 3968 740 4000 772
rect 4064 740 4096 772
rect 4160 740 4192 772
rect 4256 740 4288 772
rect 4352 740 4384 772
rect 4448 740 4480 772
rect 4544 740 4576 772
rect 4640 740 4672 772
rect 4736 740 4768 772
rect 4832 740 4864 772
rect 4928 740 4960 772
rect 5024 740 5056 772
rect 5120 740 5152 772
<< poly >>
rect 114 1358 200 1372
rect 114 1286 128 1358
rect 160 1286 200 1358
rect 114 1272 200 1286
rect 2200 1358 2286 1372
rect 2200 1286 2240 1358
rect 2272 1286 2286 1358
rect 2200 1272 2286 1286
rect 2324 1358 2410 1372
rect 2324 1286 2338 1358
rect 2370 1286 2410 1358
rect 2324 1272 2410 1286
rect 4410 1358 4496 1372
rect 4410 1286 4450 1358
rect 4482 1286 4496 1358
rect 4410 1272 4496 1286
rect 234 1028 320 1042
rect 234 956 248 1028
rect 280 956 320 1028
rect 234 942 320 956
rect 2320 1028 2406 1042
rect 2320 956 2360 1028
rect 2392 956 2406 1028
rect 2320 942 2406 956
rect 2444 1028 2530 1042
rect 2444 956 2458 1028
rect 2490 956 2530 1028
rect 2444 942 2530 956
rect 4530 1028 4616 1042
rect 4530 956 4570 1028
rect 4602 956 4616 1028
rect 4530 942 4616 956
rect 700 620 726 656
rect 910 620 936 656
rect 1012 620 1038 656
rect 1134 556 1220 570
rect 1134 484 1148 556
rect 1180 484 1220 556
rect 1134 470 1220 484
rect 2880 556 2966 570
rect 2880 484 2920 556
rect 2952 484 2966 556
rect 2880 470 2966 484
rect 3004 556 3090 570
rect 3004 484 3018 556
rect 3050 484 3090 556
rect 3004 470 3090 484
rect 4750 556 4836 570
rect 4750 484 4790 556
rect 4822 484 4836 556
rect 4750 470 4836 484
rect 700 396 726 420
rect 910 396 936 420
rect 1012 396 1038 420
rect 683 382 743 396
rect 683 350 697 382
rect 729 350 743 382
rect 683 336 743 350
rect 910 382 1038 396
rect 910 350 958 382
rect 990 350 1038 382
rect 910 336 1038 350
rect 1140 326 1944 340
rect 1140 294 1526 326
rect 1558 294 1944 326
rect 1140 280 1944 294
rect 180 266 512 280
rect 180 234 330 266
rect 362 234 512 266
rect 180 220 512 234
rect 683 266 743 280
rect 683 234 697 266
rect 729 234 743 266
rect 683 220 743 234
rect 893 266 953 280
rect 893 234 907 266
rect 939 234 953 266
rect 1140 256 1240 280
rect 1316 256 1416 280
rect 1492 256 1592 280
rect 1668 256 1768 280
rect 1844 256 1944 280
rect 893 220 953 234
rect 180 196 206 220
rect 282 196 308 220
rect 384 196 410 220
rect 486 196 512 220
rect 700 196 726 220
rect 910 196 936 220
rect 2094 226 2180 240
rect 2094 154 2108 226
rect 2140 154 2180 226
rect 2094 140 2180 154
rect 3840 226 3926 240
rect 3840 154 3880 226
rect 3912 154 3926 226
rect 3840 140 3926 154
rect 180 60 206 96
rect 282 60 308 96
rect 384 60 410 96
rect 486 60 512 96
rect 700 60 726 96
rect 910 60 936 96
rect 1140 60 1240 96
rect 1316 60 1416 96
rect 1492 60 1592 96
rect 1668 60 1768 96
rect 1844 60 1944 96
<< polycont >>
rect 128 1286 160 1358
rect 2240 1286 2272 1358
rect 2338 1286 2370 1358
rect 4450 1286 4482 1358
rect 248 956 280 1028
rect 2360 956 2392 1028
rect 2458 956 2490 1028
rect 4570 956 4602 1028
rect 1148 484 1180 556
rect 2920 484 2952 556
rect 3018 484 3050 556
rect 4790 484 4822 556
rect 697 350 729 382
rect 958 350 990 382
rect 1526 294 1558 326
rect 330 234 362 266
rect 697 234 729 266
rect 907 234 939 266
rect 2108 154 2140 226
rect 3880 154 3912 226
<< ppolyres >>
rect 200 1272 2200 1372
rect 2410 1272 4410 1372
rect 320 942 2320 1042
rect 2530 942 4530 1042
rect 1220 470 2880 570
rect 3090 470 4750 570
rect 2180 140 3840 240
<< metal1 >>
rect 0 1528 5184 1556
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
rect 3328 1496 3392 1528
rect 3424 1496 3488 1528
rect 3520 1496 3584 1528
rect 3616 1496 3680 1528
rect 3712 1496 3776 1528
rect 3808 1496 3872 1528
rect 3904 1496 3968 1528
rect 4000 1496 4064 1528
rect 4096 1496 4160 1528
rect 4192 1496 4256 1528
rect 4288 1496 4352 1528
rect 4384 1496 4448 1528
rect 4480 1496 4544 1528
rect 4576 1496 4640 1528
rect 4672 1496 4736 1528
rect 4768 1496 4832 1528
rect 4864 1496 4928 1528
rect 4960 1496 5024 1528
rect 5056 1496 5120 1528
rect 5152 1496 5184 1528
rect 0 1468 5184 1496
rect 118 1342 128 1358
rect 160 1342 170 1358
rect 118 1302 124 1342
rect 164 1302 170 1342
rect 118 1286 128 1302
rect 160 1286 170 1302
rect 2230 1286 2240 1358
rect 2272 1342 2338 1358
rect 2272 1302 2285 1342
rect 2325 1302 2338 1342
rect 2272 1286 2338 1302
rect 2370 1286 2380 1358
rect 4440 1286 4450 1358
rect 4482 1286 4612 1358
rect 4560 1028 4612 1286
rect 238 1012 248 1028
rect 280 1012 290 1028
rect 238 972 244 1012
rect 284 972 290 1012
rect 238 956 248 972
rect 280 956 290 972
rect 2350 956 2360 1028
rect 2392 956 2458 1028
rect 2490 956 2500 1028
rect 4560 956 4570 1028
rect 4602 956 4612 1028
rect 672 816 1152 820
rect 672 800 688 816
rect 0 776 688 800
rect 728 776 790 816
rect 830 776 892 816
rect 932 776 994 816
rect 1034 776 1096 816
rect 1136 800 1152 816
rect 1136 776 5184 800
rect 0 772 124 776
rect 164 772 5184 776
rect 0 740 32 772
rect 64 740 124 772
rect 164 740 224 772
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
rect 3328 740 3392 772
rect 3424 740 3488 772
rect 3520 740 3584 772
rect 3616 740 3680 772
rect 3712 740 3776 772
rect 3808 740 3872 772
rect 3904 740 3968 772
rect 4000 740 4064 772
rect 4096 740 4160 772
rect 4192 740 4256 772
rect 4288 740 4352 772
rect 4384 740 4448 772
rect 4480 740 4544 772
rect 4576 740 4640 772
rect 4672 740 4736 772
rect 4768 740 4832 772
rect 4864 740 4928 772
rect 4960 740 5024 772
rect 5056 740 5120 772
rect 5152 740 5184 772
rect 0 736 124 740
rect 164 736 5184 740
rect 0 734 5184 736
rect 0 712 688 734
rect 636 694 688 712
rect 728 694 790 734
rect 830 694 892 734
rect 932 694 994 734
rect 1034 694 1096 734
rect 1136 712 5184 734
rect 1136 694 1152 712
rect 636 692 1152 694
rect 636 606 688 692
rect 846 606 898 692
rect 1050 606 1102 692
rect 636 434 646 606
rect 678 434 688 606
rect 738 434 748 606
rect 780 540 790 606
rect 789 500 790 540
rect 780 434 790 500
rect 846 434 856 606
rect 888 434 898 606
rect 948 540 958 606
rect 990 540 1000 606
rect 948 500 954 540
rect 994 500 1000 540
rect 948 434 958 500
rect 990 434 1000 500
rect 1050 434 1060 606
rect 1092 434 1102 606
rect 1138 540 1148 556
rect 1180 540 1190 556
rect 1138 500 1144 540
rect 1184 500 1190 540
rect 1138 484 1148 500
rect 1180 484 1190 500
rect 2910 484 2920 556
rect 2952 484 3018 556
rect 3050 484 3060 556
rect 4780 540 4790 556
rect 4822 540 4832 556
rect 4780 500 4786 540
rect 4826 500 4832 540
rect 4780 484 4790 500
rect 4822 484 4832 500
rect 653 382 773 392
rect 653 350 697 382
rect 729 350 773 382
rect 653 276 773 350
rect 914 386 1034 392
rect 914 346 954 386
rect 994 346 1034 386
rect 914 340 1034 346
rect 1252 330 2150 336
rect 1252 326 1780 330
rect 1252 294 1526 326
rect 1558 294 1780 326
rect 1252 290 1780 294
rect 1820 290 2150 330
rect 1252 284 2150 290
rect 286 270 773 276
rect 286 266 500 270
rect 286 234 330 266
rect 362 234 500 266
rect 286 230 500 234
rect 540 266 773 270
rect 540 234 697 266
rect 729 234 773 266
rect 540 230 773 234
rect 286 224 773 230
rect 863 270 983 276
rect 863 230 903 270
rect 943 230 983 270
rect 1252 242 1304 284
rect 1604 242 1656 284
rect 1956 242 2008 284
rect 863 224 983 230
rect 116 110 126 182
rect 158 110 168 182
rect 218 166 228 182
rect 260 166 270 182
rect 218 126 224 166
rect 264 126 270 166
rect 218 110 228 126
rect 260 110 270 126
rect 320 110 330 182
rect 362 110 372 182
rect 422 166 432 182
rect 464 166 474 182
rect 422 126 428 166
rect 468 126 474 166
rect 422 110 432 126
rect 464 110 474 126
rect 524 110 534 182
rect 566 110 576 182
rect 116 44 168 110
rect 320 44 372 110
rect 524 44 576 110
rect 636 110 646 182
rect 678 110 688 182
rect 738 110 748 182
rect 780 166 790 182
rect 789 126 790 166
rect 780 110 790 126
rect 846 110 856 182
rect 888 110 898 182
rect 948 166 958 182
rect 990 166 1000 182
rect 948 126 954 166
rect 994 126 1000 166
rect 948 110 958 126
rect 990 110 1000 126
rect 1076 110 1086 242
rect 1118 110 1128 242
rect 1252 166 1262 242
rect 1294 166 1304 242
rect 1252 126 1258 166
rect 1298 126 1304 166
rect 1252 110 1262 126
rect 1294 110 1304 126
rect 1428 110 1438 242
rect 1470 110 1480 242
rect 1604 110 1614 242
rect 1646 110 1656 242
rect 1780 110 1790 242
rect 1822 110 1832 242
rect 1956 110 1966 242
rect 1998 110 2008 242
rect 2098 226 2150 284
rect 2098 154 2108 226
rect 2140 154 2150 226
rect 3870 210 3880 226
rect 3912 210 3922 226
rect 3870 170 3876 210
rect 3916 170 3922 210
rect 3870 154 3880 170
rect 3912 154 3922 170
rect 636 44 688 110
rect 846 44 898 110
rect 1076 44 1128 110
rect 1428 44 1480 110
rect 1780 44 1832 110
rect 0 16 5184 44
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
rect 3328 -16 3392 16
rect 3424 -16 3488 16
rect 3520 -16 3584 16
rect 3616 -16 3680 16
rect 3712 -16 3776 16
rect 3808 -16 3872 16
rect 3904 -16 3968 16
rect 4000 -16 4064 16
rect 4096 -16 4160 16
rect 4192 -16 4256 16
rect 4288 -16 4352 16
rect 4384 -16 4448 16
rect 4480 -16 4544 16
rect 4576 -16 4640 16
rect 4672 -16 4736 16
rect 4768 -16 4832 16
rect 4864 -16 4928 16
rect 4960 -16 5024 16
rect 5056 -16 5120 16
rect 5152 -16 5184 16
rect 0 -44 5184 -16
<< via1 >>
rect 124 1302 128 1342
rect 128 1302 160 1342
rect 160 1302 164 1342
rect 2285 1302 2325 1342
rect 244 972 248 1012
rect 248 972 280 1012
rect 280 972 284 1012
rect 688 776 728 816
rect 790 776 830 816
rect 892 776 932 816
rect 994 776 1034 816
rect 1096 776 1136 816
rect 124 772 164 776
rect 124 740 128 772
rect 128 740 160 772
rect 160 740 164 772
rect 124 736 164 740
rect 688 694 728 734
rect 790 694 830 734
rect 892 694 932 734
rect 994 694 1034 734
rect 1096 694 1136 734
rect 749 500 780 540
rect 780 500 789 540
rect 954 500 958 540
rect 958 500 990 540
rect 990 500 994 540
rect 1144 500 1148 540
rect 1148 500 1180 540
rect 1180 500 1184 540
rect 4786 500 4790 540
rect 4790 500 4822 540
rect 4822 500 4826 540
rect 954 382 994 386
rect 954 350 958 382
rect 958 350 990 382
rect 990 350 994 382
rect 954 346 994 350
rect 1780 290 1820 330
rect 500 230 540 270
rect 903 266 943 270
rect 903 234 907 266
rect 907 234 939 266
rect 939 234 943 266
rect 903 230 943 234
rect 224 126 228 166
rect 228 126 260 166
rect 260 126 264 166
rect 428 126 432 166
rect 432 126 464 166
rect 464 126 468 166
rect 749 126 780 166
rect 780 126 789 166
rect 954 126 958 166
rect 958 126 990 166
rect 990 126 994 166
rect 1258 126 1262 166
rect 1262 126 1294 166
rect 1294 126 1298 166
rect 3876 170 3880 210
rect 3880 170 3912 210
rect 3912 170 3916 210
<< metal2 >>
rect 124 1342 164 1352
rect 124 776 164 1302
rect 2285 1342 2325 1352
rect 2285 1112 2325 1302
rect 2285 1062 2325 1072
rect 124 726 164 736
rect 244 1012 284 1022
rect 244 166 284 972
rect 672 816 1152 840
rect 672 776 688 816
rect 728 776 790 816
rect 830 776 892 816
rect 932 776 994 816
rect 1034 776 1096 816
rect 1136 776 1152 816
rect 672 734 1152 776
rect 672 694 688 734
rect 728 694 790 734
rect 830 694 892 734
rect 932 694 994 734
rect 1034 694 1096 734
rect 1136 694 1152 734
rect 672 672 1152 694
rect 500 270 540 670
rect 749 540 789 550
rect 944 500 954 540
rect 994 500 1144 540
rect 1184 500 1194 540
rect 749 386 789 500
rect 739 346 954 386
rect 994 346 1004 386
rect 749 270 789 346
rect 1780 330 1820 670
rect 1780 280 1820 290
rect 4786 540 4826 550
rect 739 230 903 270
rect 943 230 953 270
rect 500 220 540 230
rect 749 166 789 230
rect 4786 210 4826 500
rect 3866 170 3876 210
rect 3916 170 4836 210
rect 214 126 224 166
rect 264 126 428 166
rect 468 126 478 166
rect 944 126 954 166
rect 994 126 1258 166
rect 1298 126 1308 166
rect 4786 160 4826 170
rect 244 116 284 126
rect 749 116 789 126
<< via2 >>
rect 2285 1072 2325 1112
rect 688 776 728 816
rect 790 776 830 816
rect 892 776 932 816
rect 994 776 1034 816
rect 1096 776 1136 816
rect 688 694 728 734
rect 790 694 830 734
rect 892 694 932 734
rect 994 694 1034 734
rect 1096 694 1136 734
<< metal3 >>
rect 0 1240 4156 1280
rect 4196 1240 5184 1280
rect 0 1072 2285 1112
rect 2325 1072 4348 1112
rect 4388 1072 5184 1112
rect 672 816 1152 840
rect 672 776 688 816
rect 728 776 790 816
rect 830 776 892 816
rect 932 776 994 816
rect 1034 776 1096 816
rect 1136 776 1152 816
rect 672 734 1152 776
rect 672 694 688 734
rect 728 694 790 734
rect 830 694 892 734
rect 932 694 994 734
rect 1034 694 1096 734
rect 1136 694 1152 734
rect 672 672 1152 694
rect 0 400 4348 440
rect 4388 400 5184 440
rect 0 232 4156 272
rect 4196 232 5184 272
<< via3 >>
rect 4156 1240 4196 1280
rect 4348 1072 4388 1112
rect 688 776 728 816
rect 790 776 830 816
rect 892 776 932 816
rect 994 776 1034 816
rect 1096 776 1136 816
rect 688 694 728 734
rect 790 694 830 734
rect 892 694 932 734
rect 994 694 1034 734
rect 1096 694 1136 734
rect 4348 400 4388 440
rect 4156 232 4196 272
<< metal4 >>
rect 4156 1280 4196 1290
rect 672 816 1152 840
rect 672 776 688 816
rect 728 776 790 816
rect 830 776 892 816
rect 932 776 994 816
rect 1034 776 1096 816
rect 1136 776 1152 816
rect 672 734 1152 776
rect 672 694 688 734
rect 728 694 790 734
rect 830 694 892 734
rect 932 694 994 734
rect 1034 694 1096 734
rect 1136 694 1152 734
rect 672 672 1152 694
rect 4156 272 4196 1240
rect 4348 1112 4388 1122
rect 4348 440 4388 1072
rect 4348 390 4388 400
rect 4156 222 4196 232
<< via4 >>
rect 688 776 728 816
rect 790 776 830 816
rect 892 776 932 816
rect 994 776 1034 816
rect 1096 776 1136 816
rect 688 694 728 734
rect 790 694 830 734
rect 892 694 932 734
rect 994 694 1034 734
rect 1096 694 1136 734
<< metal5 >>
rect 672 816 1152 840
rect 672 776 688 816
rect 728 776 790 816
rect 830 776 892 816
rect 932 776 994 816
rect 1034 776 1096 816
rect 1136 776 1152 816
rect 672 734 1152 776
rect 672 694 688 734
rect 728 694 790 734
rect 830 694 892 734
rect 932 694 994 734
rect 1034 694 1096 734
rect 1136 694 1152 734
rect 672 672 1152 694
<< labels >>
flabel metal2 500 488 540 668 0 FreeSans 320 0 0 0 EN
port 1 nsew signal bidirectional
flabel metal2 1780 488 1820 668 0 FreeSans 320 0 0 0 NB
port 2 nsew signal bidirectional
flabel metal3 0 1072 5184 1112 0 FreeSans 320 0 0 0 SWREF
port 3 nsew signal bidirectional
flabel metal3 0 232 5184 272 0 FreeSans 320 0 0 0 TAILB
port 4 nsew signal bidirectional
flabel metal1 0 712 1096 800 0 FreeSans 320 0 0 0 VDD
port 5 nsew power bidirectional
flabel metal1 0 -44 5184 44 0 FreeSans 320 0 0 0 VSS
port 6 nsew ground bidirectional
flabel metal1 0 1468 5184 1556 0 FreeSans 320 0 0 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 5184 1512
string GENERATOR scripts/draw_BIASMIR.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
