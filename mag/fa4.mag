magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1296 -1308 6816 4572
<< metal1 >>
rect 0 3216 5520 3312
rect 0 2400 5520 2496
rect 0 1584 5520 1680
rect 0 768 5520 864
rect 0 -48 5520 48
<< metal2 >>
rect 1216 3233 1268 3264
rect 110 3224 166 3233
rect 110 3159 166 3168
rect 1214 3224 1270 3233
rect 1214 3159 1270 3168
rect 112 2518 164 3159
rect 754 3088 810 3097
rect 754 3023 810 3032
rect 1122 3088 1178 3097
rect 1122 3023 1178 3032
rect 1674 3088 1730 3097
rect 1674 3023 1730 3032
rect 756 2758 808 3023
rect 846 2952 902 2961
rect 846 2887 902 2896
rect 848 2758 900 2887
rect 1032 2825 1084 2990
rect 1030 2816 1086 2825
rect 1030 2751 1086 2760
rect 112 1737 164 2378
rect 756 1873 808 2138
rect 848 2009 900 2138
rect 1030 2136 1086 2145
rect 1030 2071 1086 2080
rect 846 2000 902 2009
rect 846 1935 902 1944
rect 1032 1906 1084 2071
rect 754 1864 810 1873
rect 754 1799 810 1808
rect 1124 1737 1176 3023
rect 1308 2825 1360 2990
rect 1398 2952 1454 2961
rect 1398 2887 1454 2896
rect 1306 2816 1362 2825
rect 1306 2751 1362 2760
rect 1400 2758 1452 2887
rect 1676 2758 1728 3023
rect 2688 2961 2740 3194
rect 1768 2678 1820 2954
rect 2686 2952 2742 2961
rect 2686 2887 2742 2896
rect 1950 2816 2006 2825
rect 1950 2751 2006 2760
rect 1952 2678 2004 2751
rect 1768 2626 2004 2678
rect 2688 2518 2740 2887
rect 2872 2825 2924 3194
rect 3238 3088 3294 3097
rect 3238 3023 3294 3032
rect 2870 2816 2926 2825
rect 2870 2751 2926 2760
rect 2872 2518 2924 2751
rect 1768 2218 2004 2270
rect 1306 2136 1362 2145
rect 1306 2071 1362 2080
rect 1308 1906 1360 2071
rect 1400 2009 1452 2138
rect 1398 2000 1454 2009
rect 1398 1935 1454 1944
rect 1676 1873 1728 2138
rect 1768 1942 1820 2218
rect 1952 2145 2004 2218
rect 1950 2136 2006 2145
rect 1950 2071 2006 2080
rect 2688 2009 2740 2378
rect 2872 2145 2924 2378
rect 3240 2145 3292 3023
rect 3332 2825 3384 3264
rect 4526 3224 4582 3233
rect 4526 3159 4582 3168
rect 3514 3088 3570 3097
rect 3514 3023 3570 3032
rect 4434 3088 4490 3097
rect 4434 3023 4490 3032
rect 3330 2816 3386 2825
rect 3330 2751 3386 2760
rect 3516 2758 3568 3023
rect 3608 2689 3660 2954
rect 3606 2680 3662 2689
rect 3606 2615 3662 2624
rect 3792 2553 3844 2990
rect 4068 2689 4120 2990
rect 4066 2680 4122 2689
rect 4066 2615 4122 2624
rect 4160 2553 4212 2954
rect 4436 2758 4488 3023
rect 4528 2722 4580 3159
rect 5448 2825 5500 3194
rect 5446 2816 5502 2825
rect 5446 2751 5502 2760
rect 3790 2544 3846 2553
rect 3790 2479 3846 2488
rect 4158 2544 4214 2553
rect 5448 2518 5500 2751
rect 4158 2479 4214 2488
rect 3790 2408 3846 2417
rect 3790 2343 3846 2352
rect 4158 2408 4214 2417
rect 4158 2343 4214 2352
rect 3606 2272 3662 2281
rect 3606 2207 3662 2216
rect 2870 2136 2926 2145
rect 2870 2071 2926 2080
rect 3238 2136 3294 2145
rect 3238 2071 3294 2080
rect 2686 2000 2742 2009
rect 2686 1935 2742 1944
rect 1214 1864 1270 1873
rect 1214 1799 1270 1808
rect 1674 1864 1730 1873
rect 1674 1799 1730 1808
rect 110 1728 166 1737
rect 110 1663 166 1672
rect 1122 1728 1178 1737
rect 1122 1663 1178 1672
rect 1216 1601 1268 1799
rect 2688 1702 2740 1935
rect 2872 1702 2924 2071
rect 3516 1873 3568 2138
rect 3608 1942 3660 2207
rect 3792 1906 3844 2343
rect 4066 2272 4122 2281
rect 4066 2207 4122 2216
rect 4068 1906 4120 2207
rect 4160 1942 4212 2343
rect 4436 1873 4488 2138
rect 3330 1864 3386 1873
rect 3330 1799 3386 1808
rect 3514 1864 3570 1873
rect 3514 1799 3570 1808
rect 4434 1864 4490 1873
rect 4434 1799 4490 1808
rect 110 1592 166 1601
rect 110 1527 166 1536
rect 1214 1592 1270 1601
rect 1214 1527 1270 1536
rect 112 886 164 1527
rect 754 1456 810 1465
rect 754 1391 810 1400
rect 1122 1456 1178 1465
rect 1122 1391 1178 1400
rect 1674 1456 1730 1465
rect 1674 1391 1730 1400
rect 756 1126 808 1391
rect 846 1320 902 1329
rect 846 1255 902 1264
rect 848 1126 900 1255
rect 1032 1193 1084 1358
rect 1030 1184 1086 1193
rect 1030 1119 1086 1128
rect 112 105 164 746
rect 756 241 808 506
rect 848 377 900 506
rect 1030 504 1086 513
rect 1030 439 1086 448
rect 846 368 902 377
rect 846 303 902 312
rect 1032 274 1084 439
rect 754 232 810 241
rect 754 167 810 176
rect 1124 105 1176 1391
rect 1308 1193 1360 1358
rect 1398 1320 1454 1329
rect 1398 1255 1454 1264
rect 1306 1184 1362 1193
rect 1306 1119 1362 1128
rect 1400 1126 1452 1255
rect 1676 1126 1728 1391
rect 2688 1329 2740 1562
rect 1768 1046 1820 1322
rect 2686 1320 2742 1329
rect 2686 1255 2742 1264
rect 1950 1184 2006 1193
rect 1950 1119 2006 1128
rect 1952 1046 2004 1119
rect 1768 994 2004 1046
rect 2688 886 2740 1255
rect 2872 1193 2924 1562
rect 3238 1456 3294 1465
rect 3238 1391 3294 1400
rect 2870 1184 2926 1193
rect 2870 1119 2926 1128
rect 2872 886 2924 1119
rect 1768 586 2004 638
rect 1306 504 1362 513
rect 1306 439 1362 448
rect 1308 274 1360 439
rect 1400 377 1452 506
rect 1398 368 1454 377
rect 1398 303 1454 312
rect 1676 241 1728 506
rect 1768 310 1820 586
rect 1952 513 2004 586
rect 1950 504 2006 513
rect 1950 439 2006 448
rect 2688 377 2740 746
rect 2872 513 2924 746
rect 3240 513 3292 1391
rect 3332 1193 3384 1799
rect 4528 1737 4580 2174
rect 5448 2145 5500 2378
rect 5446 2136 5502 2145
rect 5446 2071 5502 2080
rect 4526 1728 4582 1737
rect 5448 1702 5500 2071
rect 4526 1663 4582 1672
rect 4526 1592 4582 1601
rect 4526 1527 4582 1536
rect 3514 1456 3570 1465
rect 3514 1391 3570 1400
rect 4434 1456 4490 1465
rect 4434 1391 4490 1400
rect 3330 1184 3386 1193
rect 3330 1119 3386 1128
rect 3516 1126 3568 1391
rect 3608 1057 3660 1322
rect 3606 1048 3662 1057
rect 3606 983 3662 992
rect 3792 921 3844 1358
rect 4068 1057 4120 1358
rect 4066 1048 4122 1057
rect 4066 983 4122 992
rect 4160 921 4212 1322
rect 4436 1126 4488 1391
rect 4528 1090 4580 1527
rect 5448 1193 5500 1562
rect 5446 1184 5502 1193
rect 5446 1119 5502 1128
rect 3790 912 3846 921
rect 3790 847 3846 856
rect 4158 912 4214 921
rect 5448 886 5500 1119
rect 4158 847 4214 856
rect 3790 776 3846 785
rect 3790 711 3846 720
rect 4158 776 4214 785
rect 4158 711 4214 720
rect 3606 640 3662 649
rect 3606 575 3662 584
rect 2870 504 2926 513
rect 2870 439 2926 448
rect 3238 504 3294 513
rect 3238 439 3294 448
rect 2686 368 2742 377
rect 2686 303 2742 312
rect 1214 232 1270 241
rect 1214 167 1270 176
rect 1674 232 1730 241
rect 1674 167 1730 176
rect 110 96 166 105
rect 110 31 166 40
rect 1122 96 1178 105
rect 1122 31 1178 40
rect 1216 0 1268 167
rect 2688 70 2740 303
rect 2872 70 2924 439
rect 3516 241 3568 506
rect 3608 310 3660 575
rect 3792 274 3844 711
rect 4066 640 4122 649
rect 4066 575 4122 584
rect 4068 274 4120 575
rect 4160 310 4212 711
rect 4436 241 4488 506
rect 3330 232 3386 241
rect 3330 167 3386 176
rect 3514 232 3570 241
rect 3514 167 3570 176
rect 4434 232 4490 241
rect 4434 167 4490 176
rect 3332 0 3384 167
rect 4528 105 4580 542
rect 5448 513 5500 746
rect 5446 504 5502 513
rect 5446 439 5502 448
rect 4526 96 4582 105
rect 5448 70 5500 439
rect 4526 31 4582 40
<< via2 >>
rect 110 3168 166 3224
rect 1214 3168 1270 3224
rect 754 3032 810 3088
rect 1122 3032 1178 3088
rect 1674 3032 1730 3088
rect 846 2896 902 2952
rect 1030 2760 1086 2816
rect 1030 2080 1086 2136
rect 846 1944 902 2000
rect 754 1808 810 1864
rect 1398 2896 1454 2952
rect 1306 2760 1362 2816
rect 2686 2896 2742 2952
rect 1950 2760 2006 2816
rect 3238 3032 3294 3088
rect 2870 2760 2926 2816
rect 1306 2080 1362 2136
rect 1398 1944 1454 2000
rect 1950 2080 2006 2136
rect 4526 3168 4582 3224
rect 3514 3032 3570 3088
rect 4434 3032 4490 3088
rect 3330 2760 3386 2816
rect 3606 2624 3662 2680
rect 4066 2624 4122 2680
rect 5446 2760 5502 2816
rect 3790 2488 3846 2544
rect 4158 2488 4214 2544
rect 3790 2352 3846 2408
rect 4158 2352 4214 2408
rect 3606 2216 3662 2272
rect 2870 2080 2926 2136
rect 3238 2080 3294 2136
rect 2686 1944 2742 2000
rect 1214 1808 1270 1864
rect 1674 1808 1730 1864
rect 110 1672 166 1728
rect 1122 1672 1178 1728
rect 4066 2216 4122 2272
rect 3330 1808 3386 1864
rect 3514 1808 3570 1864
rect 4434 1808 4490 1864
rect 110 1536 166 1592
rect 1214 1536 1270 1592
rect 754 1400 810 1456
rect 1122 1400 1178 1456
rect 1674 1400 1730 1456
rect 846 1264 902 1320
rect 1030 1128 1086 1184
rect 1030 448 1086 504
rect 846 312 902 368
rect 754 176 810 232
rect 1398 1264 1454 1320
rect 1306 1128 1362 1184
rect 2686 1264 2742 1320
rect 1950 1128 2006 1184
rect 3238 1400 3294 1456
rect 2870 1128 2926 1184
rect 1306 448 1362 504
rect 1398 312 1454 368
rect 1950 448 2006 504
rect 5446 2080 5502 2136
rect 4526 1672 4582 1728
rect 4526 1536 4582 1592
rect 3514 1400 3570 1456
rect 4434 1400 4490 1456
rect 3330 1128 3386 1184
rect 3606 992 3662 1048
rect 4066 992 4122 1048
rect 5446 1128 5502 1184
rect 3790 856 3846 912
rect 4158 856 4214 912
rect 3790 720 3846 776
rect 4158 720 4214 776
rect 3606 584 3662 640
rect 2870 448 2926 504
rect 3238 448 3294 504
rect 2686 312 2742 368
rect 1214 176 1270 232
rect 1674 176 1730 232
rect 110 40 166 96
rect 1122 40 1178 96
rect 4066 584 4122 640
rect 3330 176 3386 232
rect 3514 176 3570 232
rect 4434 176 4490 232
rect 5446 448 5502 504
rect 4526 40 4582 96
<< metal3 >>
rect 104 3224 4588 3230
rect 104 3168 110 3224
rect 166 3168 1214 3224
rect 1270 3168 4526 3224
rect 4582 3168 4588 3224
rect 104 3162 4588 3168
rect 748 3088 1736 3094
rect 748 3032 754 3088
rect 810 3032 1122 3088
rect 1178 3032 1674 3088
rect 1730 3032 1736 3088
rect 748 3026 1736 3032
rect 3232 3088 4496 3094
rect 3232 3032 3238 3088
rect 3294 3032 3514 3088
rect 3570 3032 4434 3088
rect 4490 3032 4496 3088
rect 3232 3026 4496 3032
rect 0 2952 1460 2958
rect 0 2896 846 2952
rect 902 2896 1398 2952
rect 1454 2896 1460 2952
rect 0 2890 1460 2896
rect 2680 2952 5520 2958
rect 2680 2896 2686 2952
rect 2742 2896 5520 2952
rect 2680 2890 5520 2896
rect 0 2816 1368 2822
rect 0 2760 1030 2816
rect 1086 2760 1306 2816
rect 1362 2760 1368 2816
rect 0 2754 1368 2760
rect 1944 2816 3392 2822
rect 1944 2760 1950 2816
rect 2006 2760 2870 2816
rect 2926 2760 3330 2816
rect 3386 2760 3392 2816
rect 1944 2754 3392 2760
rect 5360 2816 5520 2822
rect 5360 2760 5446 2816
rect 5502 2760 5520 2816
rect 5360 2754 5520 2760
rect 0 2680 4128 2686
rect 0 2624 3606 2680
rect 3662 2624 4066 2680
rect 4122 2624 4128 2680
rect 0 2618 4128 2624
rect 0 2544 4220 2550
rect 0 2488 3790 2544
rect 3846 2488 4158 2544
rect 4214 2488 4220 2544
rect 0 2482 4220 2488
rect 0 2408 4220 2414
rect 0 2352 3790 2408
rect 3846 2352 4158 2408
rect 4214 2352 4220 2408
rect 0 2346 4220 2352
rect 0 2272 4128 2278
rect 0 2216 3606 2272
rect 3662 2216 4066 2272
rect 4122 2216 4128 2272
rect 0 2210 4128 2216
rect 0 2136 1368 2142
rect 0 2080 1030 2136
rect 1086 2080 1306 2136
rect 1362 2080 1368 2136
rect 0 2074 1368 2080
rect 1944 2136 3300 2142
rect 1944 2080 1950 2136
rect 2006 2080 2870 2136
rect 2926 2080 3238 2136
rect 3294 2080 3300 2136
rect 1944 2074 3300 2080
rect 5360 2136 5520 2142
rect 5360 2080 5446 2136
rect 5502 2080 5520 2136
rect 5360 2074 5520 2080
rect 0 2000 1460 2006
rect 0 1944 846 2000
rect 902 1944 1398 2000
rect 1454 1944 1460 2000
rect 0 1938 1460 1944
rect 2680 2000 5520 2006
rect 2680 1944 2686 2000
rect 2742 1944 5520 2000
rect 2680 1938 5520 1944
rect 748 1864 1736 1870
rect 748 1808 754 1864
rect 810 1808 1214 1864
rect 1270 1808 1674 1864
rect 1730 1808 1736 1864
rect 748 1802 1736 1808
rect 3324 1864 4496 1870
rect 3324 1808 3330 1864
rect 3386 1808 3514 1864
rect 3570 1808 4434 1864
rect 4490 1808 4496 1864
rect 3324 1802 4496 1808
rect 104 1728 4588 1734
rect 104 1672 110 1728
rect 166 1672 1122 1728
rect 1178 1672 4526 1728
rect 4582 1672 4588 1728
rect 104 1666 4588 1672
rect 104 1592 4588 1598
rect 104 1536 110 1592
rect 166 1536 1214 1592
rect 1270 1536 4526 1592
rect 4582 1536 4588 1592
rect 104 1530 4588 1536
rect 748 1456 1736 1462
rect 748 1400 754 1456
rect 810 1400 1122 1456
rect 1178 1400 1674 1456
rect 1730 1400 1736 1456
rect 748 1394 1736 1400
rect 3232 1456 4496 1462
rect 3232 1400 3238 1456
rect 3294 1400 3514 1456
rect 3570 1400 4434 1456
rect 4490 1400 4496 1456
rect 3232 1394 4496 1400
rect 0 1320 1460 1326
rect 0 1264 846 1320
rect 902 1264 1398 1320
rect 1454 1264 1460 1320
rect 0 1258 1460 1264
rect 2680 1320 5520 1326
rect 2680 1264 2686 1320
rect 2742 1264 5520 1320
rect 2680 1258 5520 1264
rect 0 1184 1368 1190
rect 0 1128 1030 1184
rect 1086 1128 1306 1184
rect 1362 1128 1368 1184
rect 0 1122 1368 1128
rect 1944 1184 3392 1190
rect 1944 1128 1950 1184
rect 2006 1128 2870 1184
rect 2926 1128 3330 1184
rect 3386 1128 3392 1184
rect 1944 1122 3392 1128
rect 5360 1184 5520 1190
rect 5360 1128 5446 1184
rect 5502 1128 5520 1184
rect 5360 1122 5520 1128
rect 0 1048 4128 1054
rect 0 992 3606 1048
rect 3662 992 4066 1048
rect 4122 992 4128 1048
rect 0 986 4128 992
rect 0 912 4220 918
rect 0 856 3790 912
rect 3846 856 4158 912
rect 4214 856 4220 912
rect 0 850 4220 856
rect 0 776 4220 782
rect 0 720 3790 776
rect 3846 720 4158 776
rect 4214 720 4220 776
rect 0 714 4220 720
rect 0 640 4128 646
rect 0 584 3606 640
rect 3662 584 4066 640
rect 4122 584 4128 640
rect 0 578 4128 584
rect 0 504 1368 510
rect 0 448 1030 504
rect 1086 448 1306 504
rect 1362 448 1368 504
rect 0 442 1368 448
rect 1944 504 3300 510
rect 1944 448 1950 504
rect 2006 448 2870 504
rect 2926 448 3238 504
rect 3294 448 3300 504
rect 1944 442 3300 448
rect 5360 504 5520 510
rect 5360 448 5446 504
rect 5502 448 5520 504
rect 5360 442 5520 448
rect 0 368 1460 374
rect 0 312 846 368
rect 902 312 1398 368
rect 1454 312 1460 368
rect 0 306 1460 312
rect 2680 368 5520 374
rect 2680 312 2686 368
rect 2742 312 5520 368
rect 2680 306 5520 312
rect 748 232 1736 238
rect 748 176 754 232
rect 810 176 1214 232
rect 1270 176 1674 232
rect 1730 176 1736 232
rect 748 170 1736 176
rect 3324 232 4496 238
rect 3324 176 3330 232
rect 3386 176 3514 232
rect 3570 176 4434 232
rect 4490 176 4496 232
rect 3324 170 4496 176
rect 104 96 4588 102
rect 104 40 110 96
rect 166 40 1122 96
rect 1178 40 4526 96
rect 4582 40 4588 96
rect 104 34 4588 40
use th23_1  bit0_co0
timestamp 0
transform -1 0 1196 0 1 0
box -36 -48 1232 881
use th23_1  bit0_co1
timestamp 0
transform -1 0 3956 0 1 0
box -36 -48 1232 881
use th34w2_1  bit0_s0
timestamp 0
transform 1 0 1196 0 1 0
box -36 -48 1600 881
use th34w2_1  bit0_s1
timestamp 0
transform 1 0 3956 0 1 0
box -36 -48 1600 881
use th23_1  bit1_co0
timestamp 0
transform -1 0 1196 0 -1 1632
box -36 -48 1232 881
use th23_1  bit1_co1
timestamp 0
transform -1 0 3956 0 -1 1632
box -36 -48 1232 881
use th34w2_1  bit1_s0
timestamp 0
transform 1 0 1196 0 -1 1632
box -36 -48 1600 881
use th34w2_1  bit1_s1
timestamp 0
transform 1 0 3956 0 -1 1632
box -36 -48 1600 881
use th23_1  bit2_co0
timestamp 0
transform -1 0 1196 0 1 1632
box -36 -48 1232 881
use th23_1  bit2_co1
timestamp 0
transform -1 0 3956 0 1 1632
box -36 -48 1232 881
use th34w2_1  bit2_s0
timestamp 0
transform 1 0 1196 0 1 1632
box -36 -48 1600 881
use th34w2_1  bit2_s1
timestamp 0
transform 1 0 3956 0 1 1632
box -36 -48 1600 881
use th23_1  bit3_co0
timestamp 0
transform -1 0 1196 0 -1 3264
box -36 -48 1232 881
use th23_1  bit3_co1
timestamp 0
transform -1 0 3956 0 -1 3264
box -36 -48 1232 881
use th34w2_1  bit3_s0
timestamp 0
transform 1 0 1196 0 -1 3264
box -36 -48 1600 881
use th34w2_1  bit3_s1
timestamp 0
transform 1 0 3956 0 -1 3264
box -36 -48 1600 881
<< labels >>
rlabel metal3 0 442 1368 510 0 A0[0]
port 1 nsew signal input
rlabel metal3 0 1122 1368 1190 0 A0[1]
port 2 nsew signal input
rlabel metal3 0 2074 1368 2142 0 A0[2]
port 3 nsew signal input
rlabel metal3 0 2754 1368 2822 0 A0[3]
port 4 nsew signal input
rlabel metal3 0 578 4128 646 0 A1[0]
port 5 nsew signal input
rlabel metal3 0 986 4128 1054 0 A1[1]
port 6 nsew signal input
rlabel metal3 0 2210 4128 2278 0 A1[2]
port 7 nsew signal input
rlabel metal3 0 2618 4128 2686 0 A1[3]
port 8 nsew signal input
rlabel metal3 0 306 1460 374 0 B0[0]
port 9 nsew signal input
rlabel metal3 0 1258 1460 1326 0 B0[1]
port 10 nsew signal input
rlabel metal3 0 1938 1460 2006 0 B0[2]
port 11 nsew signal input
rlabel metal3 0 2890 1460 2958 0 B0[3]
port 12 nsew signal input
rlabel metal3 0 714 4220 782 0 B1[0]
port 13 nsew signal input
rlabel metal3 0 850 4220 918 0 B1[1]
port 14 nsew signal input
rlabel metal3 0 2346 4220 2414 0 B1[2]
port 15 nsew signal input
rlabel metal3 0 2482 4220 2550 0 B1[3]
port 16 nsew signal input
rlabel metal2 1216 0 1268 204 0 CI0
port 17 nsew signal input
rlabel metal2 3332 0 3384 204 0 CI1
port 18 nsew signal input
rlabel metal3 2680 306 5520 374 0 S0[0]
port 19 nsew signal output
rlabel metal3 2680 1258 5520 1326 0 S0[1]
port 20 nsew signal output
rlabel metal3 2680 1938 5520 2006 0 S0[2]
port 21 nsew signal output
rlabel metal3 2680 2890 5520 2958 0 S0[3]
port 22 nsew signal output
rlabel metal3 5360 442 5520 510 0 S1[0]
port 23 nsew signal output
rlabel metal3 5360 1122 5520 1190 0 S1[1]
port 24 nsew signal output
rlabel metal3 5360 2074 5520 2142 0 S1[2]
port 25 nsew signal output
rlabel metal3 5360 2754 5520 2822 0 S1[3]
port 26 nsew signal output
rlabel metal2 1216 3196 1268 3264 0 CO0
port 27 nsew signal output
rlabel metal2 3332 2788 3384 3264 0 CO1
port 28 nsew signal output
rlabel metal1 0 -48 5520 48 0 VGND
port 30 nsew ground bidirectional
rlabel metal1 0 768 5520 864 0 VPWR
port 29 nsew power bidirectional
rlabel metal1 0 1584 5520 1680 0 VGND
port 30 nsew ground bidirectional
rlabel metal1 0 2400 5520 2496 0 VPWR
port 29 nsew power bidirectional
rlabel metal1 0 3216 5520 3312 0 VGND
port 30 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 5520 3264
string LEFclass BLOCK
<< end >>
