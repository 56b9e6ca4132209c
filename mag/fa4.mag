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
rect 846 3088 902 3097
rect 846 3023 902 3032
rect 1122 3088 1178 3097
rect 1122 3023 1178 3032
rect 1858 3088 1914 3097
rect 1858 3023 1914 3032
rect 848 2758 900 3023
rect 938 2952 994 2961
rect 938 2887 994 2896
rect 940 2758 992 2887
rect 1032 2825 1084 2954
rect 1030 2816 1086 2825
rect 1030 2751 1086 2760
rect 1032 2722 1084 2751
rect 112 1737 164 2378
rect 1032 2145 1084 2174
rect 848 1873 900 2138
rect 940 2009 992 2138
rect 1030 2136 1086 2145
rect 1030 2071 1086 2080
rect 938 2000 994 2009
rect 938 1935 994 1944
rect 1032 1942 1084 2071
rect 846 1864 902 1873
rect 846 1799 902 1808
rect 1124 1737 1176 3023
rect 1308 2678 1360 2990
rect 1492 2825 1544 2954
rect 1582 2952 1638 2961
rect 1582 2887 1638 2896
rect 1490 2816 1546 2825
rect 1490 2751 1546 2760
rect 1584 2722 1636 2887
rect 1860 2758 1912 3023
rect 2688 2961 2740 3194
rect 2686 2952 2742 2961
rect 2686 2887 2742 2896
rect 1950 2816 2006 2825
rect 1950 2751 2006 2760
rect 1952 2678 2004 2751
rect 1308 2626 2004 2678
rect 2688 2518 2740 2887
rect 2872 2825 2924 3194
rect 3238 3088 3294 3097
rect 3238 3023 3294 3032
rect 2870 2816 2926 2825
rect 2870 2751 2926 2760
rect 2872 2518 2924 2751
rect 1308 2218 2004 2270
rect 1308 1906 1360 2218
rect 1490 2136 1546 2145
rect 1490 2071 1546 2080
rect 1492 1942 1544 2071
rect 1584 2009 1636 2174
rect 1952 2145 2004 2218
rect 1582 2000 1638 2009
rect 1582 1935 1638 1944
rect 1860 1873 1912 2138
rect 1950 2136 2006 2145
rect 1950 2071 2006 2080
rect 2688 2009 2740 2378
rect 2872 2145 2924 2378
rect 3240 2145 3292 3023
rect 3332 2825 3384 3264
rect 4066 3224 4122 3233
rect 4066 3159 4122 3168
rect 3606 3088 3662 3097
rect 3606 3023 3662 3032
rect 3330 2816 3386 2825
rect 3330 2751 3386 2760
rect 3608 2758 3660 3023
rect 3700 2689 3752 2954
rect 3698 2680 3754 2689
rect 3698 2615 3754 2624
rect 3792 2553 3844 2954
rect 4068 2758 4120 3159
rect 4618 3088 4674 3097
rect 4618 3023 4674 3032
rect 4252 2689 4304 2954
rect 4250 2680 4306 2689
rect 4250 2615 4306 2624
rect 4344 2553 4396 2954
rect 4620 2758 4672 3023
rect 5448 2825 5500 3194
rect 5446 2816 5502 2825
rect 5446 2751 5502 2760
rect 3790 2544 3846 2553
rect 3790 2479 3846 2488
rect 4342 2544 4398 2553
rect 5448 2518 5500 2751
rect 4342 2479 4398 2488
rect 3790 2408 3846 2417
rect 3790 2343 3846 2352
rect 4342 2408 4398 2417
rect 4342 2343 4398 2352
rect 3698 2272 3754 2281
rect 3698 2207 3754 2216
rect 2870 2136 2926 2145
rect 2870 2071 2926 2080
rect 3238 2136 3294 2145
rect 3238 2071 3294 2080
rect 2686 2000 2742 2009
rect 2686 1935 2742 1944
rect 1214 1864 1270 1873
rect 1214 1799 1270 1808
rect 1858 1864 1914 1873
rect 1858 1799 1914 1808
rect 110 1728 166 1737
rect 110 1663 166 1672
rect 1122 1728 1178 1737
rect 1122 1663 1178 1672
rect 1216 1601 1268 1799
rect 2688 1702 2740 1935
rect 2872 1702 2924 2071
rect 3608 1873 3660 2138
rect 3700 1942 3752 2207
rect 3792 1942 3844 2343
rect 4250 2272 4306 2281
rect 4250 2207 4306 2216
rect 3330 1864 3386 1873
rect 3330 1799 3386 1808
rect 3606 1864 3662 1873
rect 3606 1799 3662 1808
rect 110 1592 166 1601
rect 110 1527 166 1536
rect 1214 1592 1270 1601
rect 1214 1527 1270 1536
rect 112 886 164 1527
rect 846 1456 902 1465
rect 846 1391 902 1400
rect 1122 1456 1178 1465
rect 1122 1391 1178 1400
rect 1858 1456 1914 1465
rect 1858 1391 1914 1400
rect 848 1126 900 1391
rect 938 1320 994 1329
rect 938 1255 994 1264
rect 940 1126 992 1255
rect 1032 1193 1084 1322
rect 1030 1184 1086 1193
rect 1030 1119 1086 1128
rect 1032 1090 1084 1119
rect 112 105 164 746
rect 1032 513 1084 542
rect 848 241 900 506
rect 940 377 992 506
rect 1030 504 1086 513
rect 1030 439 1086 448
rect 938 368 994 377
rect 938 303 994 312
rect 1032 310 1084 439
rect 846 232 902 241
rect 846 167 902 176
rect 1124 105 1176 1391
rect 1308 1046 1360 1358
rect 1492 1193 1544 1322
rect 1582 1320 1638 1329
rect 1582 1255 1638 1264
rect 1490 1184 1546 1193
rect 1490 1119 1546 1128
rect 1584 1090 1636 1255
rect 1860 1126 1912 1391
rect 2688 1329 2740 1562
rect 2686 1320 2742 1329
rect 2686 1255 2742 1264
rect 1950 1184 2006 1193
rect 1950 1119 2006 1128
rect 1952 1046 2004 1119
rect 1308 994 2004 1046
rect 2688 886 2740 1255
rect 2872 1193 2924 1562
rect 3238 1456 3294 1465
rect 3238 1391 3294 1400
rect 2870 1184 2926 1193
rect 2870 1119 2926 1128
rect 2872 886 2924 1119
rect 1308 586 2004 638
rect 1308 274 1360 586
rect 1490 504 1546 513
rect 1490 439 1546 448
rect 1492 310 1544 439
rect 1584 377 1636 542
rect 1952 513 2004 586
rect 1582 368 1638 377
rect 1582 303 1638 312
rect 1860 241 1912 506
rect 1950 504 2006 513
rect 1950 439 2006 448
rect 2688 377 2740 746
rect 2872 513 2924 746
rect 3240 513 3292 1391
rect 3332 1193 3384 1799
rect 4068 1737 4120 2138
rect 4252 1942 4304 2207
rect 4344 1942 4396 2343
rect 5448 2145 5500 2378
rect 4620 1873 4672 2138
rect 5446 2136 5502 2145
rect 5446 2071 5502 2080
rect 4618 1864 4674 1873
rect 4618 1799 4674 1808
rect 4066 1728 4122 1737
rect 5448 1702 5500 2071
rect 4066 1663 4122 1672
rect 4066 1592 4122 1601
rect 4066 1527 4122 1536
rect 3606 1456 3662 1465
rect 3606 1391 3662 1400
rect 3330 1184 3386 1193
rect 3330 1119 3386 1128
rect 3608 1126 3660 1391
rect 3700 1057 3752 1322
rect 3698 1048 3754 1057
rect 3698 983 3754 992
rect 3792 921 3844 1322
rect 4068 1126 4120 1527
rect 4618 1456 4674 1465
rect 4618 1391 4674 1400
rect 4252 1057 4304 1322
rect 4250 1048 4306 1057
rect 4250 983 4306 992
rect 4344 921 4396 1322
rect 4620 1126 4672 1391
rect 5448 1193 5500 1562
rect 5446 1184 5502 1193
rect 5446 1119 5502 1128
rect 3790 912 3846 921
rect 3790 847 3846 856
rect 4342 912 4398 921
rect 5448 886 5500 1119
rect 4342 847 4398 856
rect 3790 776 3846 785
rect 3790 711 3846 720
rect 4342 776 4398 785
rect 4342 711 4398 720
rect 3698 640 3754 649
rect 3698 575 3754 584
rect 2870 504 2926 513
rect 2870 439 2926 448
rect 3238 504 3294 513
rect 3238 439 3294 448
rect 2686 368 2742 377
rect 2686 303 2742 312
rect 1214 232 1270 241
rect 1214 167 1270 176
rect 1858 232 1914 241
rect 1858 167 1914 176
rect 110 96 166 105
rect 110 31 166 40
rect 1122 96 1178 105
rect 1122 31 1178 40
rect 1216 0 1268 167
rect 2688 70 2740 303
rect 2872 70 2924 439
rect 3608 241 3660 506
rect 3700 310 3752 575
rect 3792 310 3844 711
rect 4250 640 4306 649
rect 4250 575 4306 584
rect 3330 232 3386 241
rect 3330 167 3386 176
rect 3606 232 3662 241
rect 3606 167 3662 176
rect 3332 0 3384 167
rect 4068 105 4120 506
rect 4252 310 4304 575
rect 4344 310 4396 711
rect 5448 513 5500 746
rect 4620 241 4672 506
rect 5446 504 5502 513
rect 5446 439 5502 448
rect 4618 232 4674 241
rect 4618 167 4674 176
rect 4066 96 4122 105
rect 5448 70 5500 439
rect 4066 31 4122 40
<< via2 >>
rect 110 3168 166 3224
rect 1214 3168 1270 3224
rect 846 3032 902 3088
rect 1122 3032 1178 3088
rect 1858 3032 1914 3088
rect 938 2896 994 2952
rect 1030 2760 1086 2816
rect 1030 2080 1086 2136
rect 938 1944 994 2000
rect 846 1808 902 1864
rect 1582 2896 1638 2952
rect 1490 2760 1546 2816
rect 2686 2896 2742 2952
rect 1950 2760 2006 2816
rect 3238 3032 3294 3088
rect 2870 2760 2926 2816
rect 1490 2080 1546 2136
rect 1582 1944 1638 2000
rect 1950 2080 2006 2136
rect 4066 3168 4122 3224
rect 3606 3032 3662 3088
rect 3330 2760 3386 2816
rect 3698 2624 3754 2680
rect 4618 3032 4674 3088
rect 4250 2624 4306 2680
rect 5446 2760 5502 2816
rect 3790 2488 3846 2544
rect 4342 2488 4398 2544
rect 3790 2352 3846 2408
rect 4342 2352 4398 2408
rect 3698 2216 3754 2272
rect 2870 2080 2926 2136
rect 3238 2080 3294 2136
rect 2686 1944 2742 2000
rect 1214 1808 1270 1864
rect 1858 1808 1914 1864
rect 110 1672 166 1728
rect 1122 1672 1178 1728
rect 4250 2216 4306 2272
rect 3330 1808 3386 1864
rect 3606 1808 3662 1864
rect 110 1536 166 1592
rect 1214 1536 1270 1592
rect 846 1400 902 1456
rect 1122 1400 1178 1456
rect 1858 1400 1914 1456
rect 938 1264 994 1320
rect 1030 1128 1086 1184
rect 1030 448 1086 504
rect 938 312 994 368
rect 846 176 902 232
rect 1582 1264 1638 1320
rect 1490 1128 1546 1184
rect 2686 1264 2742 1320
rect 1950 1128 2006 1184
rect 3238 1400 3294 1456
rect 2870 1128 2926 1184
rect 1490 448 1546 504
rect 1582 312 1638 368
rect 1950 448 2006 504
rect 5446 2080 5502 2136
rect 4618 1808 4674 1864
rect 4066 1672 4122 1728
rect 4066 1536 4122 1592
rect 3606 1400 3662 1456
rect 3330 1128 3386 1184
rect 3698 992 3754 1048
rect 4618 1400 4674 1456
rect 4250 992 4306 1048
rect 5446 1128 5502 1184
rect 3790 856 3846 912
rect 4342 856 4398 912
rect 3790 720 3846 776
rect 4342 720 4398 776
rect 3698 584 3754 640
rect 2870 448 2926 504
rect 3238 448 3294 504
rect 2686 312 2742 368
rect 1214 176 1270 232
rect 1858 176 1914 232
rect 110 40 166 96
rect 1122 40 1178 96
rect 4250 584 4306 640
rect 3330 176 3386 232
rect 3606 176 3662 232
rect 5446 448 5502 504
rect 4618 176 4674 232
rect 4066 40 4122 96
<< metal3 >>
rect 104 3224 4128 3230
rect 104 3168 110 3224
rect 166 3168 1214 3224
rect 1270 3168 4066 3224
rect 4122 3168 4128 3224
rect 104 3162 4128 3168
rect 840 3088 1920 3094
rect 840 3032 846 3088
rect 902 3032 1122 3088
rect 1178 3032 1858 3088
rect 1914 3032 1920 3088
rect 840 3026 1920 3032
rect 3232 3088 4680 3094
rect 3232 3032 3238 3088
rect 3294 3032 3606 3088
rect 3662 3032 4618 3088
rect 4674 3032 4680 3088
rect 3232 3026 4680 3032
rect 0 2952 1644 2958
rect 0 2896 938 2952
rect 994 2896 1582 2952
rect 1638 2896 1644 2952
rect 0 2890 1644 2896
rect 2680 2952 5520 2958
rect 2680 2896 2686 2952
rect 2742 2896 5520 2952
rect 2680 2890 5520 2896
rect 0 2816 1552 2822
rect 0 2760 1030 2816
rect 1086 2760 1490 2816
rect 1546 2760 1552 2816
rect 0 2754 1552 2760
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
rect 0 2680 4312 2686
rect 0 2624 3698 2680
rect 3754 2624 4250 2680
rect 4306 2624 4312 2680
rect 0 2618 4312 2624
rect 0 2544 4404 2550
rect 0 2488 3790 2544
rect 3846 2488 4342 2544
rect 4398 2488 4404 2544
rect 0 2482 4404 2488
rect 0 2408 4404 2414
rect 0 2352 3790 2408
rect 3846 2352 4342 2408
rect 4398 2352 4404 2408
rect 0 2346 4404 2352
rect 0 2272 4312 2278
rect 0 2216 3698 2272
rect 3754 2216 4250 2272
rect 4306 2216 4312 2272
rect 0 2210 4312 2216
rect 0 2136 1552 2142
rect 0 2080 1030 2136
rect 1086 2080 1490 2136
rect 1546 2080 1552 2136
rect 0 2074 1552 2080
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
rect 0 2000 1644 2006
rect 0 1944 938 2000
rect 994 1944 1582 2000
rect 1638 1944 1644 2000
rect 0 1938 1644 1944
rect 2680 2000 5520 2006
rect 2680 1944 2686 2000
rect 2742 1944 5520 2000
rect 2680 1938 5520 1944
rect 840 1864 1920 1870
rect 840 1808 846 1864
rect 902 1808 1214 1864
rect 1270 1808 1858 1864
rect 1914 1808 1920 1864
rect 840 1802 1920 1808
rect 3324 1864 4680 1870
rect 3324 1808 3330 1864
rect 3386 1808 3606 1864
rect 3662 1808 4618 1864
rect 4674 1808 4680 1864
rect 3324 1802 4680 1808
rect 104 1728 4128 1734
rect 104 1672 110 1728
rect 166 1672 1122 1728
rect 1178 1672 4066 1728
rect 4122 1672 4128 1728
rect 104 1666 4128 1672
rect 104 1592 4128 1598
rect 104 1536 110 1592
rect 166 1536 1214 1592
rect 1270 1536 4066 1592
rect 4122 1536 4128 1592
rect 104 1530 4128 1536
rect 840 1456 1920 1462
rect 840 1400 846 1456
rect 902 1400 1122 1456
rect 1178 1400 1858 1456
rect 1914 1400 1920 1456
rect 840 1394 1920 1400
rect 3232 1456 4680 1462
rect 3232 1400 3238 1456
rect 3294 1400 3606 1456
rect 3662 1400 4618 1456
rect 4674 1400 4680 1456
rect 3232 1394 4680 1400
rect 0 1320 1644 1326
rect 0 1264 938 1320
rect 994 1264 1582 1320
rect 1638 1264 1644 1320
rect 0 1258 1644 1264
rect 2680 1320 5520 1326
rect 2680 1264 2686 1320
rect 2742 1264 5520 1320
rect 2680 1258 5520 1264
rect 0 1184 1552 1190
rect 0 1128 1030 1184
rect 1086 1128 1490 1184
rect 1546 1128 1552 1184
rect 0 1122 1552 1128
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
rect 0 1048 4312 1054
rect 0 992 3698 1048
rect 3754 992 4250 1048
rect 4306 992 4312 1048
rect 0 986 4312 992
rect 0 912 4404 918
rect 0 856 3790 912
rect 3846 856 4342 912
rect 4398 856 4404 912
rect 0 850 4404 856
rect 0 776 4404 782
rect 0 720 3790 776
rect 3846 720 4342 776
rect 4398 720 4404 776
rect 0 714 4404 720
rect 0 640 4312 646
rect 0 584 3698 640
rect 3754 584 4250 640
rect 4306 584 4312 640
rect 0 578 4312 584
rect 0 504 1552 510
rect 0 448 1030 504
rect 1086 448 1490 504
rect 1546 448 1552 504
rect 0 442 1552 448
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
rect 0 368 1644 374
rect 0 312 938 368
rect 994 312 1582 368
rect 1638 312 1644 368
rect 0 306 1644 312
rect 2680 368 5520 374
rect 2680 312 2686 368
rect 2742 312 5520 368
rect 2680 306 5520 312
rect 840 232 1920 238
rect 840 176 846 232
rect 902 176 1214 232
rect 1270 176 1858 232
rect 1914 176 1920 232
rect 840 170 1920 176
rect 3324 232 4680 238
rect 3324 176 3330 232
rect 3386 176 3606 232
rect 3662 176 4618 232
rect 4674 176 4680 232
rect 3324 170 4680 176
rect 104 96 4128 102
rect 104 40 110 96
rect 166 40 1122 96
rect 1178 40 4066 96
rect 4122 40 4128 96
rect 104 34 4128 40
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
rlabel metal3 0 442 1552 510 0 A0[0]
port 1 nsew signal input
rlabel metal3 0 1122 1552 1190 0 A0[1]
port 2 nsew signal input
rlabel metal3 0 2074 1552 2142 0 A0[2]
port 3 nsew signal input
rlabel metal3 0 2754 1552 2822 0 A0[3]
port 4 nsew signal input
rlabel metal3 0 578 4312 646 0 A1[0]
port 5 nsew signal input
rlabel metal3 0 986 4312 1054 0 A1[1]
port 6 nsew signal input
rlabel metal3 0 2210 4312 2278 0 A1[2]
port 7 nsew signal input
rlabel metal3 0 2618 4312 2686 0 A1[3]
port 8 nsew signal input
rlabel metal3 0 306 1644 374 0 B0[0]
port 9 nsew signal input
rlabel metal3 0 1258 1644 1326 0 B0[1]
port 10 nsew signal input
rlabel metal3 0 1938 1644 2006 0 B0[2]
port 11 nsew signal input
rlabel metal3 0 2890 1644 2958 0 B0[3]
port 12 nsew signal input
rlabel metal3 0 714 4404 782 0 B1[0]
port 13 nsew signal input
rlabel metal3 0 850 4404 918 0 B1[1]
port 14 nsew signal input
rlabel metal3 0 2346 4404 2414 0 B1[2]
port 15 nsew signal input
rlabel metal3 0 2482 4404 2550 0 B1[3]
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
