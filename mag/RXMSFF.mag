magic
tech ihp-sg13g2
timestamp 1797842533
<< nwell >>
rect -24 175 11064 581
<< psubdiff >>
rect 0 764 11040 771
rect 0 748 16 764
rect 32 748 64 764
rect 80 748 112 764
rect 128 748 160 764
rect 176 748 208 764
rect 224 748 256 764
rect 272 748 304 764
rect 320 748 352 764
rect 368 748 400 764
rect 416 748 448 764
rect 464 748 496 764
rect 512 748 544 764
rect 560 748 592 764
rect 608 748 640 764
rect 656 748 688 764
rect 704 748 736 764
rect 752 748 784 764
rect 800 748 832 764
rect 848 748 880 764
rect 896 748 928 764
rect 944 748 976 764
rect 992 748 1024 764
rect 1040 748 1072 764
rect 1088 748 1120 764
rect 1136 748 1168 764
rect 1184 748 1216 764
rect 1232 748 1264 764
rect 1280 748 1312 764
rect 1328 748 1360 764
rect 1376 748 1408 764
rect 1424 748 1456 764
rect 1472 748 1504 764
rect 1520 748 1552 764
rect 1568 748 1600 764
rect 1616 748 1648 764
rect 1664 748 1696 764
rect 1712 748 1744 764
rect 1760 748 1792 764
rect 1808 748 1840 764
rect 1856 748 1888 764
rect 1904 748 1936 764
rect 1952 748 1984 764
rect 2000 748 2032 764
rect 2048 748 2080 764
rect 2096 748 2128 764
rect 2144 748 2176 764
rect 2192 748 2224 764
rect 2240 748 2272 764
rect 2288 748 2320 764
rect 2336 748 2368 764
rect 2384 748 2416 764
rect 2432 748 2464 764
rect 2480 748 2512 764
rect 2528 748 2560 764
rect 2576 748 2608 764
rect 2624 748 2656 764
rect 2672 748 2704 764
rect 2720 748 2752 764
rect 2768 748 2800 764
rect 2816 748 2848 764
rect 2864 748 2896 764
rect 2912 748 2944 764
rect 2960 748 2992 764
rect 3008 748 3040 764
rect 3056 748 3088 764
rect 3104 748 3136 764
rect 3152 748 3184 764
rect 3200 748 3232 764
rect 3248 748 3280 764
rect 3296 748 3328 764
rect 3344 748 3376 764
rect 3392 748 3424 764
rect 3440 748 3472 764
rect 3488 748 3520 764
rect 3536 748 3568 764
rect 3584 748 3616 764
rect 3632 748 3664 764
rect 3680 748 3712 764
rect 3728 748 3760 764
rect 3776 748 3808 764
rect 3824 748 3856 764
rect 3872 748 3904 764
rect 3920 748 3952 764
rect 3968 748 4000 764
rect 4016 748 4048 764
rect 4064 748 4096 764
rect 4112 748 4144 764
rect 4160 748 4192 764
rect 4208 748 4240 764
rect 4256 748 4288 764
rect 4304 748 4336 764
rect 4352 748 4384 764
rect 4400 748 4432 764
rect 4448 748 4480 764
rect 4496 748 4528 764
rect 4544 748 4576 764
rect 4592 748 4624 764
rect 4640 748 4672 764
rect 4688 748 4720 764
rect 4736 748 4768 764
rect 4784 748 4816 764
rect 4832 748 4864 764
rect 4880 748 4912 764
rect 4928 748 4960 764
rect 4976 748 5008 764
rect 5024 748 5056 764
rect 5072 748 5104 764
rect 5120 748 5152 764
rect 5168 748 5200 764
rect 5216 748 5248 764
rect 5264 748 5296 764
rect 5312 748 5344 764
rect 5360 748 5392 764
rect 5408 748 5440 764
rect 5456 748 5488 764
rect 5504 748 5536 764
rect 5552 748 5584 764
rect 5600 748 5632 764
rect 5648 748 5680 764
rect 5696 748 5728 764
rect 5744 748 5776 764
rect 5792 748 5824 764
rect 5840 748 5872 764
rect 5888 748 5920 764
rect 5936 748 5968 764
rect 5984 748 6016 764
rect 6032 748 6064 764
rect 6080 748 6112 764
rect 6128 748 6160 764
rect 6176 748 6208 764
rect 6224 748 6256 764
rect 6272 748 6304 764
rect 6320 748 6352 764
rect 6368 748 6400 764
rect 6416 748 6448 764
rect 6464 748 6496 764
rect 6512 748 6544 764
rect 6560 748 6592 764
rect 6608 748 6640 764
rect 6656 748 6688 764
rect 6704 748 6736 764
rect 6752 748 6784 764
rect 6800 748 6832 764
rect 6848 748 6880 764
rect 6896 748 6928 764
rect 6944 748 6976 764
rect 6992 748 7024 764
rect 7040 748 7072 764
rect 7088 748 7120 764
rect 7136 748 7168 764
rect 7184 748 7216 764
rect 7232 748 7264 764
rect 7280 748 7312 764
rect 7328 748 7360 764
rect 7376 748 7408 764
rect 7424 748 7456 764
rect 7472 748 7504 764
rect 7520 748 7552 764
rect 7568 748 7600 764
rect 7616 748 7648 764
rect 7664 748 7696 764
rect 7712 748 7744 764
rect 7760 748 7792 764
rect 7808 748 7840 764
rect 7856 748 7888 764
rect 7904 748 7936 764
rect 7952 748 7984 764
rect 8000 748 8032 764
rect 8048 748 8080 764
rect 8096 748 8128 764
rect 8144 748 8176 764
rect 8192 748 8224 764
rect 8240 748 8272 764
rect 8288 748 8320 764
rect 8336 748 8368 764
rect 8384 748 8416 764
rect 8432 748 8464 764
rect 8480 748 8512 764
rect 8528 748 8560 764
rect 8576 748 8608 764
rect 8624 748 8656 764
rect 8672 748 8704 764
rect 8720 748 8752 764
rect 8768 748 8800 764
rect 8816 748 8848 764
rect 8864 748 8896 764
rect 8912 748 8944 764
rect 8960 748 8992 764
rect 9008 748 9040 764
rect 9056 748 9088 764
rect 9104 748 9136 764
rect 9152 748 9184 764
rect 9200 748 9232 764
rect 9248 748 9280 764
rect 9296 748 9328 764
rect 9344 748 9376 764
rect 9392 748 9424 764
rect 9440 748 9472 764
rect 9488 748 9520 764
rect 9536 748 9568 764
rect 9584 748 9616 764
rect 9632 748 9664 764
rect 9680 748 9712 764
rect 9728 748 9760 764
rect 9776 748 9808 764
rect 9824 748 9856 764
rect 9872 748 9904 764
rect 9920 748 9952 764
rect 9968 748 10000 764
rect 10016 748 10048 764
rect 10064 748 10096 764
rect 10112 748 10144 764
rect 10160 748 10192 764
rect 10208 748 10240 764
rect 10256 748 10288 764
rect 10304 748 10336 764
rect 10352 748 10384 764
rect 10400 748 10432 764
rect 10448 748 10480 764
rect 10496 748 10528 764
rect 10544 748 10576 764
rect 10592 748 10624 764
rect 10640 748 10672 764
rect 10688 748 10720 764
rect 10736 748 10768 764
rect 10784 748 10816 764
rect 10832 748 10864 764
rect 10880 748 10912 764
rect 10928 748 10960 764
rect 10976 748 11008 764
rect 11024 748 11040 764
rect 0 741 11040 748
rect 0 8 11040 15
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 400 8
rect 416 -8 448 8
rect 464 -8 496 8
rect 512 -8 544 8
rect 560 -8 592 8
rect 608 -8 640 8
rect 656 -8 688 8
rect 704 -8 736 8
rect 752 -8 784 8
rect 800 -8 832 8
rect 848 -8 880 8
rect 896 -8 928 8
rect 944 -8 976 8
rect 992 -8 1024 8
rect 1040 -8 1072 8
rect 1088 -8 1120 8
rect 1136 -8 1168 8
rect 1184 -8 1216 8
rect 1232 -8 1264 8
rect 1280 -8 1312 8
rect 1328 -8 1360 8
rect 1376 -8 1408 8
rect 1424 -8 1456 8
rect 1472 -8 1504 8
rect 1520 -8 1552 8
rect 1568 -8 1600 8
rect 1616 -8 1648 8
rect 1664 -8 1696 8
rect 1712 -8 1744 8
rect 1760 -8 1792 8
rect 1808 -8 1840 8
rect 1856 -8 1888 8
rect 1904 -8 1936 8
rect 1952 -8 1984 8
rect 2000 -8 2032 8
rect 2048 -8 2080 8
rect 2096 -8 2128 8
rect 2144 -8 2176 8
rect 2192 -8 2224 8
rect 2240 -8 2272 8
rect 2288 -8 2320 8
rect 2336 -8 2368 8
rect 2384 -8 2416 8
rect 2432 -8 2464 8
rect 2480 -8 2512 8
rect 2528 -8 2560 8
rect 2576 -8 2608 8
rect 2624 -8 2656 8
rect 2672 -8 2704 8
rect 2720 -8 2752 8
rect 2768 -8 2800 8
rect 2816 -8 2848 8
rect 2864 -8 2896 8
rect 2912 -8 2944 8
rect 2960 -8 2992 8
rect 3008 -8 3040 8
rect 3056 -8 3088 8
rect 3104 -8 3136 8
rect 3152 -8 3184 8
rect 3200 -8 3232 8
rect 3248 -8 3280 8
rect 3296 -8 3328 8
rect 3344 -8 3376 8
rect 3392 -8 3424 8
rect 3440 -8 3472 8
rect 3488 -8 3520 8
rect 3536 -8 3568 8
rect 3584 -8 3616 8
rect 3632 -8 3664 8
rect 3680 -8 3712 8
rect 3728 -8 3760 8
rect 3776 -8 3808 8
rect 3824 -8 3856 8
rect 3872 -8 3904 8
rect 3920 -8 3952 8
rect 3968 -8 4000 8
rect 4016 -8 4048 8
rect 4064 -8 4096 8
rect 4112 -8 4144 8
rect 4160 -8 4192 8
rect 4208 -8 4240 8
rect 4256 -8 4288 8
rect 4304 -8 4336 8
rect 4352 -8 4384 8
rect 4400 -8 4432 8
rect 4448 -8 4480 8
rect 4496 -8 4528 8
rect 4544 -8 4576 8
rect 4592 -8 4624 8
rect 4640 -8 4672 8
rect 4688 -8 4720 8
rect 4736 -8 4768 8
rect 4784 -8 4816 8
rect 4832 -8 4864 8
rect 4880 -8 4912 8
rect 4928 -8 4960 8
rect 4976 -8 5008 8
rect 5024 -8 5056 8
rect 5072 -8 5104 8
rect 5120 -8 5152 8
rect 5168 -8 5200 8
rect 5216 -8 5248 8
rect 5264 -8 5296 8
rect 5312 -8 5344 8
rect 5360 -8 5392 8
rect 5408 -8 5440 8
rect 5456 -8 5488 8
rect 5504 -8 5536 8
rect 5552 -8 5584 8
rect 5600 -8 5632 8
rect 5648 -8 5680 8
rect 5696 -8 5728 8
rect 5744 -8 5776 8
rect 5792 -8 5824 8
rect 5840 -8 5872 8
rect 5888 -8 5920 8
rect 5936 -8 5968 8
rect 5984 -8 6016 8
rect 6032 -8 6064 8
rect 6080 -8 6112 8
rect 6128 -8 6160 8
rect 6176 -8 6208 8
rect 6224 -8 6256 8
rect 6272 -8 6304 8
rect 6320 -8 6352 8
rect 6368 -8 6400 8
rect 6416 -8 6448 8
rect 6464 -8 6496 8
rect 6512 -8 6544 8
rect 6560 -8 6592 8
rect 6608 -8 6640 8
rect 6656 -8 6688 8
rect 6704 -8 6736 8
rect 6752 -8 6784 8
rect 6800 -8 6832 8
rect 6848 -8 6880 8
rect 6896 -8 6928 8
rect 6944 -8 6976 8
rect 6992 -8 7024 8
rect 7040 -8 7072 8
rect 7088 -8 7120 8
rect 7136 -8 7168 8
rect 7184 -8 7216 8
rect 7232 -8 7264 8
rect 7280 -8 7312 8
rect 7328 -8 7360 8
rect 7376 -8 7408 8
rect 7424 -8 7456 8
rect 7472 -8 7504 8
rect 7520 -8 7552 8
rect 7568 -8 7600 8
rect 7616 -8 7648 8
rect 7664 -8 7696 8
rect 7712 -8 7744 8
rect 7760 -8 7792 8
rect 7808 -8 7840 8
rect 7856 -8 7888 8
rect 7904 -8 7936 8
rect 7952 -8 7984 8
rect 8000 -8 8032 8
rect 8048 -8 8080 8
rect 8096 -8 8128 8
rect 8144 -8 8176 8
rect 8192 -8 8224 8
rect 8240 -8 8272 8
rect 8288 -8 8320 8
rect 8336 -8 8368 8
rect 8384 -8 8416 8
rect 8432 -8 8464 8
rect 8480 -8 8512 8
rect 8528 -8 8560 8
rect 8576 -8 8608 8
rect 8624 -8 8656 8
rect 8672 -8 8704 8
rect 8720 -8 8752 8
rect 8768 -8 8800 8
rect 8816 -8 8848 8
rect 8864 -8 8896 8
rect 8912 -8 8944 8
rect 8960 -8 8992 8
rect 9008 -8 9040 8
rect 9056 -8 9088 8
rect 9104 -8 9136 8
rect 9152 -8 9184 8
rect 9200 -8 9232 8
rect 9248 -8 9280 8
rect 9296 -8 9328 8
rect 9344 -8 9376 8
rect 9392 -8 9424 8
rect 9440 -8 9472 8
rect 9488 -8 9520 8
rect 9536 -8 9568 8
rect 9584 -8 9616 8
rect 9632 -8 9664 8
rect 9680 -8 9712 8
rect 9728 -8 9760 8
rect 9776 -8 9808 8
rect 9824 -8 9856 8
rect 9872 -8 9904 8
rect 9920 -8 9952 8
rect 9968 -8 10000 8
rect 10016 -8 10048 8
rect 10064 -8 10096 8
rect 10112 -8 10144 8
rect 10160 -8 10192 8
rect 10208 -8 10240 8
rect 10256 -8 10288 8
rect 10304 -8 10336 8
rect 10352 -8 10384 8
rect 10400 -8 10432 8
rect 10448 -8 10480 8
rect 10496 -8 10528 8
rect 10544 -8 10576 8
rect 10592 -8 10624 8
rect 10640 -8 10672 8
rect 10688 -8 10720 8
rect 10736 -8 10768 8
rect 10784 -8 10816 8
rect 10832 -8 10864 8
rect 10880 -8 10912 8
rect 10928 -8 10960 8
rect 10976 -8 11008 8
rect 11024 -8 11040 8
rect 0 -15 11040 -8
<< nsubdiff >>
rect 0 386 11040 393
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 160 386
rect 176 370 208 386
rect 224 370 256 386
rect 272 370 304 386
rect 320 370 352 386
rect 368 370 400 386
rect 416 370 448 386
rect 464 370 496 386
rect 512 370 544 386
rect 560 370 592 386
rect 608 370 640 386
rect 656 370 688 386
rect 704 370 736 386
rect 752 370 784 386
rect 800 370 832 386
rect 848 370 880 386
rect 896 370 928 386
rect 944 370 976 386
rect 992 370 1024 386
rect 1040 370 1072 386
rect 1088 370 1120 386
rect 1136 370 1168 386
rect 1184 370 1216 386
rect 1232 370 1264 386
rect 1280 370 1312 386
rect 1328 370 1360 386
rect 1376 370 1408 386
rect 1424 370 1456 386
rect 1472 370 1504 386
rect 1520 370 1552 386
rect 1568 370 1600 386
rect 1616 370 1648 386
rect 1664 370 1696 386
rect 1712 370 1744 386
rect 1760 370 1792 386
rect 1808 370 1840 386
rect 1856 370 1888 386
rect 1904 370 1936 386
rect 1952 370 1984 386
rect 2000 370 2032 386
rect 2048 370 2080 386
rect 2096 370 2128 386
rect 2144 370 2176 386
rect 2192 370 2224 386
rect 2240 370 2272 386
rect 2288 370 2320 386
rect 2336 370 2368 386
rect 2384 370 2416 386
rect 2432 370 2464 386
rect 2480 370 2512 386
rect 2528 370 2560 386
rect 2576 370 2608 386
rect 2624 370 2656 386
rect 2672 370 2704 386
rect 2720 370 2752 386
rect 2768 370 2800 386
rect 2816 370 2848 386
rect 2864 370 2896 386
rect 2912 370 2944 386
rect 2960 370 2992 386
rect 3008 370 3040 386
rect 3056 370 3088 386
rect 3104 370 3136 386
rect 3152 370 3184 386
rect 3200 370 3232 386
rect 3248 370 3280 386
rect 3296 370 3328 386
rect 3344 370 3376 386
rect 3392 370 3424 386
rect 3440 370 3472 386
rect 3488 370 3520 386
rect 3536 370 3568 386
rect 3584 370 3616 386
rect 3632 370 3664 386
rect 3680 370 3712 386
rect 3728 370 3760 386
rect 3776 370 3808 386
rect 3824 370 3856 386
rect 3872 370 3904 386
rect 3920 370 3952 386
rect 3968 370 4000 386
rect 4016 370 4048 386
rect 4064 370 4096 386
rect 4112 370 4144 386
rect 4160 370 4192 386
rect 4208 370 4240 386
rect 4256 370 4288 386
rect 4304 370 4336 386
rect 4352 370 4384 386
rect 4400 370 4432 386
rect 4448 370 4480 386
rect 4496 370 4528 386
rect 4544 370 4576 386
rect 4592 370 4624 386
rect 4640 370 4672 386
rect 4688 370 4720 386
rect 4736 370 4768 386
rect 4784 370 4816 386
rect 4832 370 4864 386
rect 4880 370 4912 386
rect 4928 370 4960 386
rect 4976 370 5008 386
rect 5024 370 5056 386
rect 5072 370 5104 386
rect 5120 370 5152 386
rect 5168 370 5200 386
rect 5216 370 5248 386
rect 5264 370 5296 386
rect 5312 370 5344 386
rect 5360 370 5392 386
rect 5408 370 5440 386
rect 5456 370 5488 386
rect 5504 370 5536 386
rect 5552 370 5584 386
rect 5600 370 5632 386
rect 5648 370 5680 386
rect 5696 370 5728 386
rect 5744 370 5776 386
rect 5792 370 5824 386
rect 5840 370 5872 386
rect 5888 370 5920 386
rect 5936 370 5968 386
rect 5984 370 6016 386
rect 6032 370 6064 386
rect 6080 370 6112 386
rect 6128 370 6160 386
rect 6176 370 6208 386
rect 6224 370 6256 386
rect 6272 370 6304 386
rect 6320 370 6352 386
rect 6368 370 6400 386
rect 6416 370 6448 386
rect 6464 370 6496 386
rect 6512 370 6544 386
rect 6560 370 6592 386
rect 6608 370 6640 386
rect 6656 370 6688 386
rect 6704 370 6736 386
rect 6752 370 6784 386
rect 6800 370 6832 386
rect 6848 370 6880 386
rect 6896 370 6928 386
rect 6944 370 6976 386
rect 6992 370 7024 386
rect 7040 370 7072 386
rect 7088 370 7120 386
rect 7136 370 7168 386
rect 7184 370 7216 386
rect 7232 370 7264 386
rect 7280 370 7312 386
rect 7328 370 7360 386
rect 7376 370 7408 386
rect 7424 370 7456 386
rect 7472 370 7504 386
rect 7520 370 7552 386
rect 7568 370 7600 386
rect 7616 370 7648 386
rect 7664 370 7696 386
rect 7712 370 7744 386
rect 7760 370 7792 386
rect 7808 370 7840 386
rect 7856 370 7888 386
rect 7904 370 7936 386
rect 7952 370 7984 386
rect 8000 370 8032 386
rect 8048 370 8080 386
rect 8096 370 8128 386
rect 8144 370 8176 386
rect 8192 370 8224 386
rect 8240 370 8272 386
rect 8288 370 8320 386
rect 8336 370 8368 386
rect 8384 370 8416 386
rect 8432 370 8464 386
rect 8480 370 8512 386
rect 8528 370 8560 386
rect 8576 370 8608 386
rect 8624 370 8656 386
rect 8672 370 8704 386
rect 8720 370 8752 386
rect 8768 370 8800 386
rect 8816 370 8848 386
rect 8864 370 8896 386
rect 8912 370 8944 386
rect 8960 370 8992 386
rect 9008 370 9040 386
rect 9056 370 9088 386
rect 9104 370 9136 386
rect 9152 370 9184 386
rect 9200 370 9232 386
rect 9248 370 9280 386
rect 9296 370 9328 386
rect 9344 370 9376 386
rect 9392 370 9424 386
rect 9440 370 9472 386
rect 9488 370 9520 386
rect 9536 370 9568 386
rect 9584 370 9616 386
rect 9632 370 9664 386
rect 9680 370 9712 386
rect 9728 370 9760 386
rect 9776 370 9808 386
rect 9824 370 9856 386
rect 9872 370 9904 386
rect 9920 370 9952 386
rect 9968 370 10000 386
rect 10016 370 10048 386
rect 10064 370 10096 386
rect 10112 370 10144 386
rect 10160 370 10192 386
rect 10208 370 10240 386
rect 10256 370 10288 386
rect 10304 370 10336 386
rect 10352 370 10384 386
rect 10400 370 10432 386
rect 10448 370 10480 386
rect 10496 370 10528 386
rect 10544 370 10576 386
rect 10592 370 10624 386
rect 10640 370 10672 386
rect 10688 370 10720 386
rect 10736 370 10768 386
rect 10784 370 10816 386
rect 10832 370 10864 386
rect 10880 370 10912 386
rect 10928 370 10960 386
rect 10976 370 11008 386
rect 11024 370 11040 386
rect 0 363 11040 370
<< psubdiffcont >>
rect 16 748 32 764
rect 64 748 80 764
rect 112 748 128 764
rect 160 748 176 764
rect 208 748 224 764
rect 256 748 272 764
rect 304 748 320 764
rect 352 748 368 764
rect 400 748 416 764
rect 448 748 464 764
rect 496 748 512 764
rect 544 748 560 764
rect 592 748 608 764
rect 640 748 656 764
rect 688 748 704 764
rect 736 748 752 764
rect 784 748 800 764
rect 832 748 848 764
rect 880 748 896 764
rect 928 748 944 764
rect 976 748 992 764
rect 1024 748 1040 764
rect 1072 748 1088 764
rect 1120 748 1136 764
rect 1168 748 1184 764
rect 1216 748 1232 764
rect 1264 748 1280 764
rect 1312 748 1328 764
rect 1360 748 1376 764
rect 1408 748 1424 764
rect 1456 748 1472 764
rect 1504 748 1520 764
rect 1552 748 1568 764
rect 1600 748 1616 764
rect 1648 748 1664 764
rect 1696 748 1712 764
rect 1744 748 1760 764
rect 1792 748 1808 764
rect 1840 748 1856 764
rect 1888 748 1904 764
rect 1936 748 1952 764
rect 1984 748 2000 764
rect 2032 748 2048 764
rect 2080 748 2096 764
rect 2128 748 2144 764
rect 2176 748 2192 764
rect 2224 748 2240 764
rect 2272 748 2288 764
rect 2320 748 2336 764
rect 2368 748 2384 764
rect 2416 748 2432 764
rect 2464 748 2480 764
rect 2512 748 2528 764
rect 2560 748 2576 764
rect 2608 748 2624 764
rect 2656 748 2672 764
rect 2704 748 2720 764
rect 2752 748 2768 764
rect 2800 748 2816 764
rect 2848 748 2864 764
rect 2896 748 2912 764
rect 2944 748 2960 764
rect 2992 748 3008 764
rect 3040 748 3056 764
rect 3088 748 3104 764
rect 3136 748 3152 764
rect 3184 748 3200 764
rect 3232 748 3248 764
rect 3280 748 3296 764
rect 3328 748 3344 764
rect 3376 748 3392 764
rect 3424 748 3440 764
rect 3472 748 3488 764
rect 3520 748 3536 764
rect 3568 748 3584 764
rect 3616 748 3632 764
rect 3664 748 3680 764
rect 3712 748 3728 764
rect 3760 748 3776 764
rect 3808 748 3824 764
rect 3856 748 3872 764
rect 3904 748 3920 764
rect 3952 748 3968 764
rect 4000 748 4016 764
rect 4048 748 4064 764
rect 4096 748 4112 764
rect 4144 748 4160 764
rect 4192 748 4208 764
rect 4240 748 4256 764
rect 4288 748 4304 764
rect 4336 748 4352 764
rect 4384 748 4400 764
rect 4432 748 4448 764
rect 4480 748 4496 764
rect 4528 748 4544 764
rect 4576 748 4592 764
rect 4624 748 4640 764
rect 4672 748 4688 764
rect 4720 748 4736 764
rect 4768 748 4784 764
rect 4816 748 4832 764
rect 4864 748 4880 764
rect 4912 748 4928 764
rect 4960 748 4976 764
rect 5008 748 5024 764
rect 5056 748 5072 764
rect 5104 748 5120 764
rect 5152 748 5168 764
rect 5200 748 5216 764
rect 5248 748 5264 764
rect 5296 748 5312 764
rect 5344 748 5360 764
rect 5392 748 5408 764
rect 5440 748 5456 764
rect 5488 748 5504 764
rect 5536 748 5552 764
rect 5584 748 5600 764
rect 5632 748 5648 764
rect 5680 748 5696 764
rect 5728 748 5744 764
rect 5776 748 5792 764
rect 5824 748 5840 764
rect 5872 748 5888 764
rect 5920 748 5936 764
rect 5968 748 5984 764
rect 6016 748 6032 764
rect 6064 748 6080 764
rect 6112 748 6128 764
rect 6160 748 6176 764
rect 6208 748 6224 764
rect 6256 748 6272 764
rect 6304 748 6320 764
rect 6352 748 6368 764
rect 6400 748 6416 764
rect 6448 748 6464 764
rect 6496 748 6512 764
rect 6544 748 6560 764
rect 6592 748 6608 764
rect 6640 748 6656 764
rect 6688 748 6704 764
rect 6736 748 6752 764
rect 6784 748 6800 764
rect 6832 748 6848 764
rect 6880 748 6896 764
rect 6928 748 6944 764
rect 6976 748 6992 764
rect 7024 748 7040 764
rect 7072 748 7088 764
rect 7120 748 7136 764
rect 7168 748 7184 764
rect 7216 748 7232 764
rect 7264 748 7280 764
rect 7312 748 7328 764
rect 7360 748 7376 764
rect 7408 748 7424 764
rect 7456 748 7472 764
rect 7504 748 7520 764
rect 7552 748 7568 764
rect 7600 748 7616 764
rect 7648 748 7664 764
rect 7696 748 7712 764
rect 7744 748 7760 764
rect 7792 748 7808 764
rect 7840 748 7856 764
rect 7888 748 7904 764
rect 7936 748 7952 764
rect 7984 748 8000 764
rect 8032 748 8048 764
rect 8080 748 8096 764
rect 8128 748 8144 764
rect 8176 748 8192 764
rect 8224 748 8240 764
rect 8272 748 8288 764
rect 8320 748 8336 764
rect 8368 748 8384 764
rect 8416 748 8432 764
rect 8464 748 8480 764
rect 8512 748 8528 764
rect 8560 748 8576 764
rect 8608 748 8624 764
rect 8656 748 8672 764
rect 8704 748 8720 764
rect 8752 748 8768 764
rect 8800 748 8816 764
rect 8848 748 8864 764
rect 8896 748 8912 764
rect 8944 748 8960 764
rect 8992 748 9008 764
rect 9040 748 9056 764
rect 9088 748 9104 764
rect 9136 748 9152 764
rect 9184 748 9200 764
rect 9232 748 9248 764
rect 9280 748 9296 764
rect 9328 748 9344 764
rect 9376 748 9392 764
rect 9424 748 9440 764
rect 9472 748 9488 764
rect 9520 748 9536 764
rect 9568 748 9584 764
rect 9616 748 9632 764
rect 9664 748 9680 764
rect 9712 748 9728 764
rect 9760 748 9776 764
rect 9808 748 9824 764
rect 9856 748 9872 764
rect 9904 748 9920 764
rect 9952 748 9968 764
rect 10000 748 10016 764
rect 10048 748 10064 764
rect 10096 748 10112 764
rect 10144 748 10160 764
rect 10192 748 10208 764
rect 10240 748 10256 764
rect 10288 748 10304 764
rect 10336 748 10352 764
rect 10384 748 10400 764
rect 10432 748 10448 764
rect 10480 748 10496 764
rect 10528 748 10544 764
rect 10576 748 10592 764
rect 10624 748 10640 764
rect 10672 748 10688 764
rect 10720 748 10736 764
rect 10768 748 10784 764
rect 10816 748 10832 764
rect 10864 748 10880 764
rect 10912 748 10928 764
rect 10960 748 10976 764
rect 11008 748 11024 764
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
rect 160 -8 176 8
rect 208 -8 224 8
rect 256 -8 272 8
rect 304 -8 320 8
rect 352 -8 368 8
rect 400 -8 416 8
rect 448 -8 464 8
rect 496 -8 512 8
rect 544 -8 560 8
rect 592 -8 608 8
rect 640 -8 656 8
rect 688 -8 704 8
rect 736 -8 752 8
rect 784 -8 800 8
rect 832 -8 848 8
rect 880 -8 896 8
rect 928 -8 944 8
rect 976 -8 992 8
rect 1024 -8 1040 8
rect 1072 -8 1088 8
rect 1120 -8 1136 8
rect 1168 -8 1184 8
rect 1216 -8 1232 8
rect 1264 -8 1280 8
rect 1312 -8 1328 8
rect 1360 -8 1376 8
rect 1408 -8 1424 8
rect 1456 -8 1472 8
rect 1504 -8 1520 8
rect 1552 -8 1568 8
rect 1600 -8 1616 8
rect 1648 -8 1664 8
rect 1696 -8 1712 8
rect 1744 -8 1760 8
rect 1792 -8 1808 8
rect 1840 -8 1856 8
rect 1888 -8 1904 8
rect 1936 -8 1952 8
rect 1984 -8 2000 8
rect 2032 -8 2048 8
rect 2080 -8 2096 8
rect 2128 -8 2144 8
rect 2176 -8 2192 8
rect 2224 -8 2240 8
rect 2272 -8 2288 8
rect 2320 -8 2336 8
rect 2368 -8 2384 8
rect 2416 -8 2432 8
rect 2464 -8 2480 8
rect 2512 -8 2528 8
rect 2560 -8 2576 8
rect 2608 -8 2624 8
rect 2656 -8 2672 8
rect 2704 -8 2720 8
rect 2752 -8 2768 8
rect 2800 -8 2816 8
rect 2848 -8 2864 8
rect 2896 -8 2912 8
rect 2944 -8 2960 8
rect 2992 -8 3008 8
rect 3040 -8 3056 8
rect 3088 -8 3104 8
rect 3136 -8 3152 8
rect 3184 -8 3200 8
rect 3232 -8 3248 8
rect 3280 -8 3296 8
rect 3328 -8 3344 8
rect 3376 -8 3392 8
rect 3424 -8 3440 8
rect 3472 -8 3488 8
rect 3520 -8 3536 8
rect 3568 -8 3584 8
rect 3616 -8 3632 8
rect 3664 -8 3680 8
rect 3712 -8 3728 8
rect 3760 -8 3776 8
rect 3808 -8 3824 8
rect 3856 -8 3872 8
rect 3904 -8 3920 8
rect 3952 -8 3968 8
rect 4000 -8 4016 8
rect 4048 -8 4064 8
rect 4096 -8 4112 8
rect 4144 -8 4160 8
rect 4192 -8 4208 8
rect 4240 -8 4256 8
rect 4288 -8 4304 8
rect 4336 -8 4352 8
rect 4384 -8 4400 8
rect 4432 -8 4448 8
rect 4480 -8 4496 8
rect 4528 -8 4544 8
rect 4576 -8 4592 8
rect 4624 -8 4640 8
rect 4672 -8 4688 8
rect 4720 -8 4736 8
rect 4768 -8 4784 8
rect 4816 -8 4832 8
rect 4864 -8 4880 8
rect 4912 -8 4928 8
rect 4960 -8 4976 8
rect 5008 -8 5024 8
rect 5056 -8 5072 8
rect 5104 -8 5120 8
rect 5152 -8 5168 8
rect 5200 -8 5216 8
rect 5248 -8 5264 8
rect 5296 -8 5312 8
rect 5344 -8 5360 8
rect 5392 -8 5408 8
rect 5440 -8 5456 8
rect 5488 -8 5504 8
rect 5536 -8 5552 8
rect 5584 -8 5600 8
rect 5632 -8 5648 8
rect 5680 -8 5696 8
rect 5728 -8 5744 8
rect 5776 -8 5792 8
rect 5824 -8 5840 8
rect 5872 -8 5888 8
rect 5920 -8 5936 8
rect 5968 -8 5984 8
rect 6016 -8 6032 8
rect 6064 -8 6080 8
rect 6112 -8 6128 8
rect 6160 -8 6176 8
rect 6208 -8 6224 8
rect 6256 -8 6272 8
rect 6304 -8 6320 8
rect 6352 -8 6368 8
rect 6400 -8 6416 8
rect 6448 -8 6464 8
rect 6496 -8 6512 8
rect 6544 -8 6560 8
rect 6592 -8 6608 8
rect 6640 -8 6656 8
rect 6688 -8 6704 8
rect 6736 -8 6752 8
rect 6784 -8 6800 8
rect 6832 -8 6848 8
rect 6880 -8 6896 8
rect 6928 -8 6944 8
rect 6976 -8 6992 8
rect 7024 -8 7040 8
rect 7072 -8 7088 8
rect 7120 -8 7136 8
rect 7168 -8 7184 8
rect 7216 -8 7232 8
rect 7264 -8 7280 8
rect 7312 -8 7328 8
rect 7360 -8 7376 8
rect 7408 -8 7424 8
rect 7456 -8 7472 8
rect 7504 -8 7520 8
rect 7552 -8 7568 8
rect 7600 -8 7616 8
rect 7648 -8 7664 8
rect 7696 -8 7712 8
rect 7744 -8 7760 8
rect 7792 -8 7808 8
rect 7840 -8 7856 8
rect 7888 -8 7904 8
rect 7936 -8 7952 8
rect 7984 -8 8000 8
rect 8032 -8 8048 8
rect 8080 -8 8096 8
rect 8128 -8 8144 8
rect 8176 -8 8192 8
rect 8224 -8 8240 8
rect 8272 -8 8288 8
rect 8320 -8 8336 8
rect 8368 -8 8384 8
rect 8416 -8 8432 8
rect 8464 -8 8480 8
rect 8512 -8 8528 8
rect 8560 -8 8576 8
rect 8608 -8 8624 8
rect 8656 -8 8672 8
rect 8704 -8 8720 8
rect 8752 -8 8768 8
rect 8800 -8 8816 8
rect 8848 -8 8864 8
rect 8896 -8 8912 8
rect 8944 -8 8960 8
rect 8992 -8 9008 8
rect 9040 -8 9056 8
rect 9088 -8 9104 8
rect 9136 -8 9152 8
rect 9184 -8 9200 8
rect 9232 -8 9248 8
rect 9280 -8 9296 8
rect 9328 -8 9344 8
rect 9376 -8 9392 8
rect 9424 -8 9440 8
rect 9472 -8 9488 8
rect 9520 -8 9536 8
rect 9568 -8 9584 8
rect 9616 -8 9632 8
rect 9664 -8 9680 8
rect 9712 -8 9728 8
rect 9760 -8 9776 8
rect 9808 -8 9824 8
rect 9856 -8 9872 8
rect 9904 -8 9920 8
rect 9952 -8 9968 8
rect 10000 -8 10016 8
rect 10048 -8 10064 8
rect 10096 -8 10112 8
rect 10144 -8 10160 8
rect 10192 -8 10208 8
rect 10240 -8 10256 8
rect 10288 -8 10304 8
rect 10336 -8 10352 8
rect 10384 -8 10400 8
rect 10432 -8 10448 8
rect 10480 -8 10496 8
rect 10528 -8 10544 8
rect 10576 -8 10592 8
rect 10624 -8 10640 8
rect 10672 -8 10688 8
rect 10720 -8 10736 8
rect 10768 -8 10784 8
rect 10816 -8 10832 8
rect 10864 -8 10880 8
rect 10912 -8 10928 8
rect 10960 -8 10976 8
rect 11008 -8 11024 8
<< nsubdiffcont >>
rect 16 370 32 386
rect 64 370 80 386
rect 112 370 128 386
rect 160 370 176 386
rect 208 370 224 386
rect 256 370 272 386
rect 304 370 320 386
rect 352 370 368 386
rect 400 370 416 386
rect 448 370 464 386
rect 496 370 512 386
rect 544 370 560 386
rect 592 370 608 386
rect 640 370 656 386
rect 688 370 704 386
rect 736 370 752 386
rect 784 370 800 386
rect 832 370 848 386
rect 880 370 896 386
rect 928 370 944 386
rect 976 370 992 386
rect 1024 370 1040 386
rect 1072 370 1088 386
rect 1120 370 1136 386
rect 1168 370 1184 386
rect 1216 370 1232 386
rect 1264 370 1280 386
rect 1312 370 1328 386
rect 1360 370 1376 386
rect 1408 370 1424 386
rect 1456 370 1472 386
rect 1504 370 1520 386
rect 1552 370 1568 386
rect 1600 370 1616 386
rect 1648 370 1664 386
rect 1696 370 1712 386
rect 1744 370 1760 386
rect 1792 370 1808 386
rect 1840 370 1856 386
rect 1888 370 1904 386
rect 1936 370 1952 386
rect 1984 370 2000 386
rect 2032 370 2048 386
rect 2080 370 2096 386
rect 2128 370 2144 386
rect 2176 370 2192 386
rect 2224 370 2240 386
rect 2272 370 2288 386
rect 2320 370 2336 386
rect 2368 370 2384 386
rect 2416 370 2432 386
rect 2464 370 2480 386
rect 2512 370 2528 386
rect 2560 370 2576 386
rect 2608 370 2624 386
rect 2656 370 2672 386
rect 2704 370 2720 386
rect 2752 370 2768 386
rect 2800 370 2816 386
rect 2848 370 2864 386
rect 2896 370 2912 386
rect 2944 370 2960 386
rect 2992 370 3008 386
rect 3040 370 3056 386
rect 3088 370 3104 386
rect 3136 370 3152 386
rect 3184 370 3200 386
rect 3232 370 3248 386
rect 3280 370 3296 386
rect 3328 370 3344 386
rect 3376 370 3392 386
rect 3424 370 3440 386
rect 3472 370 3488 386
rect 3520 370 3536 386
rect 3568 370 3584 386
rect 3616 370 3632 386
rect 3664 370 3680 386
rect 3712 370 3728 386
rect 3760 370 3776 386
rect 3808 370 3824 386
rect 3856 370 3872 386
rect 3904 370 3920 386
rect 3952 370 3968 386
rect 4000 370 4016 386
rect 4048 370 4064 386
rect 4096 370 4112 386
rect 4144 370 4160 386
rect 4192 370 4208 386
rect 4240 370 4256 386
rect 4288 370 4304 386
rect 4336 370 4352 386
rect 4384 370 4400 386
rect 4432 370 4448 386
rect 4480 370 4496 386
rect 4528 370 4544 386
rect 4576 370 4592 386
rect 4624 370 4640 386
rect 4672 370 4688 386
rect 4720 370 4736 386
rect 4768 370 4784 386
rect 4816 370 4832 386
rect 4864 370 4880 386
rect 4912 370 4928 386
rect 4960 370 4976 386
rect 5008 370 5024 386
rect 5056 370 5072 386
rect 5104 370 5120 386
rect 5152 370 5168 386
rect 5200 370 5216 386
rect 5248 370 5264 386
rect 5296 370 5312 386
rect 5344 370 5360 386
rect 5392 370 5408 386
rect 5440 370 5456 386
rect 5488 370 5504 386
rect 5536 370 5552 386
rect 5584 370 5600 386
rect 5632 370 5648 386
rect 5680 370 5696 386
rect 5728 370 5744 386
rect 5776 370 5792 386
rect 5824 370 5840 386
rect 5872 370 5888 386
rect 5920 370 5936 386
rect 5968 370 5984 386
rect 6016 370 6032 386
rect 6064 370 6080 386
rect 6112 370 6128 386
rect 6160 370 6176 386
rect 6208 370 6224 386
rect 6256 370 6272 386
rect 6304 370 6320 386
rect 6352 370 6368 386
rect 6400 370 6416 386
rect 6448 370 6464 386
rect 6496 370 6512 386
rect 6544 370 6560 386
rect 6592 370 6608 386
rect 6640 370 6656 386
rect 6688 370 6704 386
rect 6736 370 6752 386
rect 6784 370 6800 386
rect 6832 370 6848 386
rect 6880 370 6896 386
rect 6928 370 6944 386
rect 6976 370 6992 386
rect 7024 370 7040 386
rect 7072 370 7088 386
rect 7120 370 7136 386
rect 7168 370 7184 386
rect 7216 370 7232 386
rect 7264 370 7280 386
rect 7312 370 7328 386
rect 7360 370 7376 386
rect 7408 370 7424 386
rect 7456 370 7472 386
rect 7504 370 7520 386
rect 7552 370 7568 386
rect 7600 370 7616 386
rect 7648 370 7664 386
rect 7696 370 7712 386
rect 7744 370 7760 386
rect 7792 370 7808 386
rect 7840 370 7856 386
rect 7888 370 7904 386
rect 7936 370 7952 386
rect 7984 370 8000 386
rect 8032 370 8048 386
rect 8080 370 8096 386
rect 8128 370 8144 386
rect 8176 370 8192 386
rect 8224 370 8240 386
rect 8272 370 8288 386
rect 8320 370 8336 386
rect 8368 370 8384 386
rect 8416 370 8432 386
rect 8464 370 8480 386
rect 8512 370 8528 386
rect 8560 370 8576 386
rect 8608 370 8624 386
rect 8656 370 8672 386
rect 8704 370 8720 386
rect 8752 370 8768 386
rect 8800 370 8816 386
rect 8848 370 8864 386
rect 8896 370 8912 386
rect 8944 370 8960 386
rect 8992 370 9008 386
rect 9040 370 9056 386
rect 9088 370 9104 386
rect 9136 370 9152 386
rect 9184 370 9200 386
rect 9232 370 9248 386
rect 9280 370 9296 386
rect 9328 370 9344 386
rect 9376 370 9392 386
rect 9424 370 9440 386
rect 9472 370 9488 386
rect 9520 370 9536 386
rect 9568 370 9584 386
rect 9616 370 9632 386
rect 9664 370 9680 386
rect 9712 370 9728 386
rect 9760 370 9776 386
rect 9808 370 9824 386
rect 9856 370 9872 386
rect 9904 370 9920 386
rect 9952 370 9968 386
rect 10000 370 10016 386
rect 10048 370 10064 386
rect 10096 370 10112 386
rect 10144 370 10160 386
rect 10192 370 10208 386
rect 10240 370 10256 386
rect 10288 370 10304 386
rect 10336 370 10352 386
rect 10384 370 10400 386
rect 10432 370 10448 386
rect 10480 370 10496 386
rect 10528 370 10544 386
rect 10576 370 10592 386
rect 10624 370 10640 386
rect 10672 370 10688 386
rect 10720 370 10736 386
rect 10768 370 10784 386
rect 10816 370 10832 386
rect 10864 370 10880 386
rect 10912 370 10928 386
rect 10960 370 10976 386
rect 11008 370 11024 386
<< metal1 >>
rect 0 764 11040 778
rect 0 748 16 764
rect 32 748 64 764
rect 80 748 112 764
rect 128 748 160 764
rect 176 748 208 764
rect 224 748 256 764
rect 272 748 304 764
rect 320 748 352 764
rect 368 748 400 764
rect 416 748 448 764
rect 464 748 496 764
rect 512 748 544 764
rect 560 748 592 764
rect 608 748 640 764
rect 656 748 688 764
rect 704 748 736 764
rect 752 748 784 764
rect 800 748 832 764
rect 848 748 880 764
rect 896 748 928 764
rect 944 748 976 764
rect 992 748 1024 764
rect 1040 748 1072 764
rect 1088 748 1120 764
rect 1136 748 1168 764
rect 1184 748 1216 764
rect 1232 748 1264 764
rect 1280 748 1312 764
rect 1328 748 1360 764
rect 1376 748 1408 764
rect 1424 748 1456 764
rect 1472 748 1504 764
rect 1520 748 1552 764
rect 1568 748 1600 764
rect 1616 748 1648 764
rect 1664 748 1696 764
rect 1712 748 1744 764
rect 1760 748 1792 764
rect 1808 748 1840 764
rect 1856 748 1888 764
rect 1904 748 1936 764
rect 1952 748 1984 764
rect 2000 748 2032 764
rect 2048 748 2080 764
rect 2096 748 2128 764
rect 2144 748 2176 764
rect 2192 748 2224 764
rect 2240 748 2272 764
rect 2288 748 2320 764
rect 2336 748 2368 764
rect 2384 748 2416 764
rect 2432 748 2464 764
rect 2480 748 2512 764
rect 2528 748 2560 764
rect 2576 748 2608 764
rect 2624 748 2656 764
rect 2672 748 2704 764
rect 2720 748 2752 764
rect 2768 748 2800 764
rect 2816 748 2848 764
rect 2864 748 2896 764
rect 2912 748 2944 764
rect 2960 748 2992 764
rect 3008 748 3040 764
rect 3056 748 3088 764
rect 3104 748 3136 764
rect 3152 748 3184 764
rect 3200 748 3232 764
rect 3248 748 3280 764
rect 3296 748 3328 764
rect 3344 748 3376 764
rect 3392 748 3424 764
rect 3440 748 3472 764
rect 3488 748 3520 764
rect 3536 748 3568 764
rect 3584 748 3616 764
rect 3632 748 3664 764
rect 3680 748 3712 764
rect 3728 748 3760 764
rect 3776 748 3808 764
rect 3824 748 3856 764
rect 3872 748 3904 764
rect 3920 748 3952 764
rect 3968 748 4000 764
rect 4016 748 4048 764
rect 4064 748 4096 764
rect 4112 748 4144 764
rect 4160 748 4192 764
rect 4208 748 4240 764
rect 4256 748 4288 764
rect 4304 748 4336 764
rect 4352 748 4384 764
rect 4400 748 4432 764
rect 4448 748 4480 764
rect 4496 748 4528 764
rect 4544 748 4576 764
rect 4592 748 4624 764
rect 4640 748 4672 764
rect 4688 748 4720 764
rect 4736 748 4768 764
rect 4784 748 4816 764
rect 4832 748 4864 764
rect 4880 748 4912 764
rect 4928 748 4960 764
rect 4976 748 5008 764
rect 5024 748 5056 764
rect 5072 748 5104 764
rect 5120 748 5152 764
rect 5168 748 5200 764
rect 5216 748 5248 764
rect 5264 748 5296 764
rect 5312 748 5344 764
rect 5360 748 5392 764
rect 5408 748 5440 764
rect 5456 748 5488 764
rect 5504 748 5536 764
rect 5552 748 5584 764
rect 5600 748 5632 764
rect 5648 748 5680 764
rect 5696 748 5728 764
rect 5744 748 5776 764
rect 5792 748 5824 764
rect 5840 748 5872 764
rect 5888 748 5920 764
rect 5936 748 5968 764
rect 5984 748 6016 764
rect 6032 748 6064 764
rect 6080 748 6112 764
rect 6128 748 6160 764
rect 6176 748 6208 764
rect 6224 748 6256 764
rect 6272 748 6304 764
rect 6320 748 6352 764
rect 6368 748 6400 764
rect 6416 748 6448 764
rect 6464 748 6496 764
rect 6512 748 6544 764
rect 6560 748 6592 764
rect 6608 748 6640 764
rect 6656 748 6688 764
rect 6704 748 6736 764
rect 6752 748 6784 764
rect 6800 748 6832 764
rect 6848 748 6880 764
rect 6896 748 6928 764
rect 6944 748 6976 764
rect 6992 748 7024 764
rect 7040 748 7072 764
rect 7088 748 7120 764
rect 7136 748 7168 764
rect 7184 748 7216 764
rect 7232 748 7264 764
rect 7280 748 7312 764
rect 7328 748 7360 764
rect 7376 748 7408 764
rect 7424 748 7456 764
rect 7472 748 7504 764
rect 7520 748 7552 764
rect 7568 748 7600 764
rect 7616 748 7648 764
rect 7664 748 7696 764
rect 7712 748 7744 764
rect 7760 748 7792 764
rect 7808 748 7840 764
rect 7856 748 7888 764
rect 7904 748 7936 764
rect 7952 748 7984 764
rect 8000 748 8032 764
rect 8048 748 8080 764
rect 8096 748 8128 764
rect 8144 748 8176 764
rect 8192 748 8224 764
rect 8240 748 8272 764
rect 8288 748 8320 764
rect 8336 748 8368 764
rect 8384 748 8416 764
rect 8432 748 8464 764
rect 8480 748 8512 764
rect 8528 748 8560 764
rect 8576 748 8608 764
rect 8624 748 8656 764
rect 8672 748 8704 764
rect 8720 748 8752 764
rect 8768 748 8800 764
rect 8816 748 8848 764
rect 8864 748 8896 764
rect 8912 748 8944 764
rect 8960 748 8992 764
rect 9008 748 9040 764
rect 9056 748 9088 764
rect 9104 748 9136 764
rect 9152 748 9184 764
rect 9200 748 9232 764
rect 9248 748 9280 764
rect 9296 748 9328 764
rect 9344 748 9376 764
rect 9392 748 9424 764
rect 9440 748 9472 764
rect 9488 748 9520 764
rect 9536 748 9568 764
rect 9584 748 9616 764
rect 9632 748 9664 764
rect 9680 748 9712 764
rect 9728 748 9760 764
rect 9776 748 9808 764
rect 9824 748 9856 764
rect 9872 748 9904 764
rect 9920 748 9952 764
rect 9968 748 10000 764
rect 10016 748 10048 764
rect 10064 748 10096 764
rect 10112 748 10144 764
rect 10160 748 10192 764
rect 10208 748 10240 764
rect 10256 748 10288 764
rect 10304 748 10336 764
rect 10352 748 10384 764
rect 10400 748 10432 764
rect 10448 748 10480 764
rect 10496 748 10528 764
rect 10544 748 10576 764
rect 10592 748 10624 764
rect 10640 748 10672 764
rect 10688 748 10720 764
rect 10736 748 10768 764
rect 10784 748 10816 764
rect 10832 748 10864 764
rect 10880 748 10912 764
rect 10928 748 10960 764
rect 10976 748 11008 764
rect 11024 748 11040 764
rect 0 734 11040 748
rect 0 386 11040 400
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 160 386
rect 176 370 208 386
rect 224 370 256 386
rect 272 370 304 386
rect 320 370 352 386
rect 368 370 400 386
rect 416 370 448 386
rect 464 370 496 386
rect 512 370 544 386
rect 560 370 592 386
rect 608 370 640 386
rect 656 370 688 386
rect 704 370 736 386
rect 752 370 784 386
rect 800 370 832 386
rect 848 370 880 386
rect 896 370 928 386
rect 944 370 976 386
rect 992 370 1024 386
rect 1040 370 1072 386
rect 1088 370 1120 386
rect 1136 370 1168 386
rect 1184 370 1216 386
rect 1232 370 1264 386
rect 1280 370 1312 386
rect 1328 370 1360 386
rect 1376 370 1408 386
rect 1424 370 1456 386
rect 1472 370 1504 386
rect 1520 370 1552 386
rect 1568 370 1600 386
rect 1616 370 1648 386
rect 1664 370 1696 386
rect 1712 370 1744 386
rect 1760 370 1792 386
rect 1808 370 1840 386
rect 1856 370 1888 386
rect 1904 370 1936 386
rect 1952 370 1984 386
rect 2000 370 2032 386
rect 2048 370 2080 386
rect 2096 370 2128 386
rect 2144 370 2176 386
rect 2192 370 2224 386
rect 2240 370 2272 386
rect 2288 370 2320 386
rect 2336 370 2368 386
rect 2384 370 2416 386
rect 2432 370 2464 386
rect 2480 370 2512 386
rect 2528 370 2560 386
rect 2576 370 2608 386
rect 2624 370 2656 386
rect 2672 370 2704 386
rect 2720 370 2752 386
rect 2768 370 2800 386
rect 2816 370 2848 386
rect 2864 370 2896 386
rect 2912 370 2944 386
rect 2960 370 2992 386
rect 3008 370 3040 386
rect 3056 370 3088 386
rect 3104 370 3136 386
rect 3152 370 3184 386
rect 3200 370 3232 386
rect 3248 370 3280 386
rect 3296 370 3328 386
rect 3344 370 3376 386
rect 3392 370 3424 386
rect 3440 370 3472 386
rect 3488 370 3520 386
rect 3536 370 3568 386
rect 3584 370 3616 386
rect 3632 370 3664 386
rect 3680 370 3712 386
rect 3728 370 3760 386
rect 3776 370 3808 386
rect 3824 370 3856 386
rect 3872 370 3904 386
rect 3920 370 3952 386
rect 3968 370 4000 386
rect 4016 370 4048 386
rect 4064 370 4096 386
rect 4112 370 4144 386
rect 4160 370 4192 386
rect 4208 370 4240 386
rect 4256 370 4288 386
rect 4304 370 4336 386
rect 4352 370 4384 386
rect 4400 370 4432 386
rect 4448 370 4480 386
rect 4496 370 4528 386
rect 4544 370 4576 386
rect 4592 370 4624 386
rect 4640 370 4672 386
rect 4688 370 4720 386
rect 4736 370 4768 386
rect 4784 370 4816 386
rect 4832 370 4864 386
rect 4880 370 4912 386
rect 4928 370 4960 386
rect 4976 370 5008 386
rect 5024 370 5056 386
rect 5072 370 5104 386
rect 5120 370 5152 386
rect 5168 370 5200 386
rect 5216 370 5248 386
rect 5264 370 5296 386
rect 5312 370 5344 386
rect 5360 370 5392 386
rect 5408 370 5440 386
rect 5456 370 5488 386
rect 5504 370 5536 386
rect 5552 370 5584 386
rect 5600 370 5632 386
rect 5648 370 5680 386
rect 5696 370 5728 386
rect 5744 370 5776 386
rect 5792 370 5824 386
rect 5840 370 5872 386
rect 5888 370 5920 386
rect 5936 370 5968 386
rect 5984 370 6016 386
rect 6032 370 6064 386
rect 6080 370 6112 386
rect 6128 370 6160 386
rect 6176 370 6208 386
rect 6224 370 6256 386
rect 6272 370 6304 386
rect 6320 370 6352 386
rect 6368 370 6400 386
rect 6416 370 6448 386
rect 6464 370 6496 386
rect 6512 370 6544 386
rect 6560 370 6592 386
rect 6608 370 6640 386
rect 6656 370 6688 386
rect 6704 370 6736 386
rect 6752 370 6784 386
rect 6800 370 6832 386
rect 6848 370 6880 386
rect 6896 370 6928 386
rect 6944 370 6976 386
rect 6992 370 7024 386
rect 7040 370 7072 386
rect 7088 370 7120 386
rect 7136 370 7168 386
rect 7184 370 7216 386
rect 7232 370 7264 386
rect 7280 370 7312 386
rect 7328 370 7360 386
rect 7376 370 7408 386
rect 7424 370 7456 386
rect 7472 370 7504 386
rect 7520 370 7552 386
rect 7568 370 7600 386
rect 7616 370 7648 386
rect 7664 370 7696 386
rect 7712 370 7744 386
rect 7760 370 7792 386
rect 7808 370 7840 386
rect 7856 370 7888 386
rect 7904 370 7936 386
rect 7952 370 7984 386
rect 8000 370 8032 386
rect 8048 370 8080 386
rect 8096 370 8128 386
rect 8144 370 8176 386
rect 8192 370 8224 386
rect 8240 370 8272 386
rect 8288 370 8320 386
rect 8336 370 8368 386
rect 8384 370 8416 386
rect 8432 370 8464 386
rect 8480 370 8512 386
rect 8528 370 8560 386
rect 8576 370 8608 386
rect 8624 370 8656 386
rect 8672 370 8704 386
rect 8720 370 8752 386
rect 8768 370 8800 386
rect 8816 370 8848 386
rect 8864 370 8896 386
rect 8912 370 8944 386
rect 8960 370 8992 386
rect 9008 370 9040 386
rect 9056 370 9088 386
rect 9104 370 9136 386
rect 9152 370 9184 386
rect 9200 370 9232 386
rect 9248 370 9280 386
rect 9296 370 9328 386
rect 9344 370 9376 386
rect 9392 370 9424 386
rect 9440 370 9472 386
rect 9488 370 9520 386
rect 9536 370 9568 386
rect 9584 370 9616 386
rect 9632 370 9664 386
rect 9680 370 9712 386
rect 9728 370 9760 386
rect 9776 370 9808 386
rect 9824 370 9856 386
rect 9872 370 9904 386
rect 9920 370 9952 386
rect 9968 370 10000 386
rect 10016 370 10048 386
rect 10064 370 10096 386
rect 10112 370 10144 386
rect 10160 370 10192 386
rect 10208 370 10240 386
rect 10256 370 10288 386
rect 10304 370 10336 386
rect 10352 370 10384 386
rect 10400 370 10432 386
rect 10448 370 10480 386
rect 10496 370 10528 386
rect 10544 370 10576 386
rect 10592 370 10624 386
rect 10640 370 10672 386
rect 10688 370 10720 386
rect 10736 370 10768 386
rect 10784 370 10816 386
rect 10832 370 10864 386
rect 10880 370 10912 386
rect 10928 370 10960 386
rect 10976 370 11008 386
rect 11024 370 11040 386
rect 0 356 11040 370
rect 0 8 11040 22
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 400 8
rect 416 -8 448 8
rect 464 -8 496 8
rect 512 -8 544 8
rect 560 -8 592 8
rect 608 -8 640 8
rect 656 -8 688 8
rect 704 -8 736 8
rect 752 -8 784 8
rect 800 -8 832 8
rect 848 -8 880 8
rect 896 -8 928 8
rect 944 -8 976 8
rect 992 -8 1024 8
rect 1040 -8 1072 8
rect 1088 -8 1120 8
rect 1136 -8 1168 8
rect 1184 -8 1216 8
rect 1232 -8 1264 8
rect 1280 -8 1312 8
rect 1328 -8 1360 8
rect 1376 -8 1408 8
rect 1424 -8 1456 8
rect 1472 -8 1504 8
rect 1520 -8 1552 8
rect 1568 -8 1600 8
rect 1616 -8 1648 8
rect 1664 -8 1696 8
rect 1712 -8 1744 8
rect 1760 -8 1792 8
rect 1808 -8 1840 8
rect 1856 -8 1888 8
rect 1904 -8 1936 8
rect 1952 -8 1984 8
rect 2000 -8 2032 8
rect 2048 -8 2080 8
rect 2096 -8 2128 8
rect 2144 -8 2176 8
rect 2192 -8 2224 8
rect 2240 -8 2272 8
rect 2288 -8 2320 8
rect 2336 -8 2368 8
rect 2384 -8 2416 8
rect 2432 -8 2464 8
rect 2480 -8 2512 8
rect 2528 -8 2560 8
rect 2576 -8 2608 8
rect 2624 -8 2656 8
rect 2672 -8 2704 8
rect 2720 -8 2752 8
rect 2768 -8 2800 8
rect 2816 -8 2848 8
rect 2864 -8 2896 8
rect 2912 -8 2944 8
rect 2960 -8 2992 8
rect 3008 -8 3040 8
rect 3056 -8 3088 8
rect 3104 -8 3136 8
rect 3152 -8 3184 8
rect 3200 -8 3232 8
rect 3248 -8 3280 8
rect 3296 -8 3328 8
rect 3344 -8 3376 8
rect 3392 -8 3424 8
rect 3440 -8 3472 8
rect 3488 -8 3520 8
rect 3536 -8 3568 8
rect 3584 -8 3616 8
rect 3632 -8 3664 8
rect 3680 -8 3712 8
rect 3728 -8 3760 8
rect 3776 -8 3808 8
rect 3824 -8 3856 8
rect 3872 -8 3904 8
rect 3920 -8 3952 8
rect 3968 -8 4000 8
rect 4016 -8 4048 8
rect 4064 -8 4096 8
rect 4112 -8 4144 8
rect 4160 -8 4192 8
rect 4208 -8 4240 8
rect 4256 -8 4288 8
rect 4304 -8 4336 8
rect 4352 -8 4384 8
rect 4400 -8 4432 8
rect 4448 -8 4480 8
rect 4496 -8 4528 8
rect 4544 -8 4576 8
rect 4592 -8 4624 8
rect 4640 -8 4672 8
rect 4688 -8 4720 8
rect 4736 -8 4768 8
rect 4784 -8 4816 8
rect 4832 -8 4864 8
rect 4880 -8 4912 8
rect 4928 -8 4960 8
rect 4976 -8 5008 8
rect 5024 -8 5056 8
rect 5072 -8 5104 8
rect 5120 -8 5152 8
rect 5168 -8 5200 8
rect 5216 -8 5248 8
rect 5264 -8 5296 8
rect 5312 -8 5344 8
rect 5360 -8 5392 8
rect 5408 -8 5440 8
rect 5456 -8 5488 8
rect 5504 -8 5536 8
rect 5552 -8 5584 8
rect 5600 -8 5632 8
rect 5648 -8 5680 8
rect 5696 -8 5728 8
rect 5744 -8 5776 8
rect 5792 -8 5824 8
rect 5840 -8 5872 8
rect 5888 -8 5920 8
rect 5936 -8 5968 8
rect 5984 -8 6016 8
rect 6032 -8 6064 8
rect 6080 -8 6112 8
rect 6128 -8 6160 8
rect 6176 -8 6208 8
rect 6224 -8 6256 8
rect 6272 -8 6304 8
rect 6320 -8 6352 8
rect 6368 -8 6400 8
rect 6416 -8 6448 8
rect 6464 -8 6496 8
rect 6512 -8 6544 8
rect 6560 -8 6592 8
rect 6608 -8 6640 8
rect 6656 -8 6688 8
rect 6704 -8 6736 8
rect 6752 -8 6784 8
rect 6800 -8 6832 8
rect 6848 -8 6880 8
rect 6896 -8 6928 8
rect 6944 -8 6976 8
rect 6992 -8 7024 8
rect 7040 -8 7072 8
rect 7088 -8 7120 8
rect 7136 -8 7168 8
rect 7184 -8 7216 8
rect 7232 -8 7264 8
rect 7280 -8 7312 8
rect 7328 -8 7360 8
rect 7376 -8 7408 8
rect 7424 -8 7456 8
rect 7472 -8 7504 8
rect 7520 -8 7552 8
rect 7568 -8 7600 8
rect 7616 -8 7648 8
rect 7664 -8 7696 8
rect 7712 -8 7744 8
rect 7760 -8 7792 8
rect 7808 -8 7840 8
rect 7856 -8 7888 8
rect 7904 -8 7936 8
rect 7952 -8 7984 8
rect 8000 -8 8032 8
rect 8048 -8 8080 8
rect 8096 -8 8128 8
rect 8144 -8 8176 8
rect 8192 -8 8224 8
rect 8240 -8 8272 8
rect 8288 -8 8320 8
rect 8336 -8 8368 8
rect 8384 -8 8416 8
rect 8432 -8 8464 8
rect 8480 -8 8512 8
rect 8528 -8 8560 8
rect 8576 -8 8608 8
rect 8624 -8 8656 8
rect 8672 -8 8704 8
rect 8720 -8 8752 8
rect 8768 -8 8800 8
rect 8816 -8 8848 8
rect 8864 -8 8896 8
rect 8912 -8 8944 8
rect 8960 -8 8992 8
rect 9008 -8 9040 8
rect 9056 -8 9088 8
rect 9104 -8 9136 8
rect 9152 -8 9184 8
rect 9200 -8 9232 8
rect 9248 -8 9280 8
rect 9296 -8 9328 8
rect 9344 -8 9376 8
rect 9392 -8 9424 8
rect 9440 -8 9472 8
rect 9488 -8 9520 8
rect 9536 -8 9568 8
rect 9584 -8 9616 8
rect 9632 -8 9664 8
rect 9680 -8 9712 8
rect 9728 -8 9760 8
rect 9776 -8 9808 8
rect 9824 -8 9856 8
rect 9872 -8 9904 8
rect 9920 -8 9952 8
rect 9968 -8 10000 8
rect 10016 -8 10048 8
rect 10064 -8 10096 8
rect 10112 -8 10144 8
rect 10160 -8 10192 8
rect 10208 -8 10240 8
rect 10256 -8 10288 8
rect 10304 -8 10336 8
rect 10352 -8 10384 8
rect 10400 -8 10432 8
rect 10448 -8 10480 8
rect 10496 -8 10528 8
rect 10544 -8 10576 8
rect 10592 -8 10624 8
rect 10640 -8 10672 8
rect 10688 -8 10720 8
rect 10736 -8 10768 8
rect 10784 -8 10816 8
rect 10832 -8 10864 8
rect 10880 -8 10912 8
rect 10928 -8 10960 8
rect 10976 -8 11008 8
rect 11024 -8 11040 8
rect 0 -22 11040 -8
<< via2 >>
rect 2724 486 2744 506
rect 5610 486 5630 506
rect 10980 445 11000 465
rect 40 355 60 375
rect 5460 301 5480 321
rect 5560 301 5580 321
rect 2774 260 2794 280
rect 5610 260 5630 280
<< metal3 >>
rect 0 620 11040 640
rect 0 536 11040 556
rect 2719 486 2724 506
rect 2744 486 5610 506
rect 5630 486 5635 506
rect 190 445 10980 465
rect 11000 445 11005 465
rect 190 375 210 445
rect 35 355 40 375
rect 60 355 210 375
rect 5455 301 5460 321
rect 5480 301 5560 321
rect 5580 301 5585 321
rect 2769 260 2774 280
rect 2794 260 5610 280
rect 5630 260 5635 280
rect 0 200 11040 220
rect 0 116 11040 136
use RXLATCH  master
timestamp 1797842314
transform 1 0 0 0 1 0
box -24 -22 5544 778
use RXLATCH  slave
timestamp 1797842314
transform 1 0 5520 0 1 0
box -24 -22 5544 778
<< labels >>
flabel metal2 90 244 110 260 0 FreeSans 160 0 0 0 D
port 1 nsew signal bidirectional
flabel metal2 90 422 110 445 0 FreeSans 160 0 0 0 D_N
port 2 nsew signal bidirectional
flabel metal2 5560 342 5580 355 0 FreeSans 160 0 0 0 CLK
port 3 nsew signal bidirectional
flabel metal2 40 244 60 260 0 FreeSans 160 0 0 0 CLK_N
port 4 nsew signal bidirectional
flabel metal2 8294 244 8314 260 0 FreeSans 160 0 0 0 Q
port 5 nsew signal bidirectional
flabel metal2 8244 244 8264 260 0 FreeSans 160 0 0 0 Q_N
port 6 nsew signal bidirectional
flabel metal3 0 116 11040 136 0 FreeSans 160 0 0 0 TAILB
port 7 nsew signal bidirectional
flabel metal3 0 200 11040 220 0 FreeSans 160 0 0 0 SWREF
port 8 nsew signal bidirectional
flabel metal1 0 356 11040 400 0 FreeSans 160 0 0 0 VDD
port 9 nsew power bidirectional
flabel metal1 0 -22 11040 22 0 FreeSans 160 0 0 0 VSS
port 10 nsew ground bidirectional
flabel metal1 0 734 11040 778 0 FreeSans 160 0 0 0 VSS
port 10 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 11040 756
string GENERATOR scripts/draw_RXMSFF.tcl
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
