magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1296 -1308 6816 2141
<< metal1 >>
rect 0 768 5520 864
rect 0 -48 5520 48
<< metal2 >>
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
rect 1124 105 1176 816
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
rect 3240 513 3292 816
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
rect 1030 448 1086 504
rect 846 312 902 368
rect 754 176 810 232
rect 1306 448 1362 504
rect 1398 312 1454 368
rect 1950 448 2006 504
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
<< labels >>
rlabel metal3 0 442 1368 510 0 A0[0]
port 1 nsew signal input
rlabel metal3 0 578 4128 646 0 A1[0]
port 2 nsew signal input
rlabel metal3 0 306 1460 374 0 B0[0]
port 3 nsew signal input
rlabel metal3 0 714 4220 782 0 B1[0]
port 4 nsew signal input
rlabel metal2 1216 0 1268 204 0 CI0
port 5 nsew signal input
rlabel metal2 3332 0 3384 204 0 CI1
port 6 nsew signal input
rlabel metal3 2680 306 5520 374 0 S0[0]
port 7 nsew signal output
rlabel metal3 5360 442 5520 510 0 S1[0]
port 8 nsew signal output
rlabel metal2 1124 68 1176 816 0 CO0
port 9 nsew signal output
rlabel metal2 3240 476 3292 816 0 CO1
port 10 nsew signal output
rlabel metal1 0 -48 5520 48 0 VGND
port 12 nsew ground bidirectional
rlabel metal1 0 768 5520 864 0 VPWR
port 11 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 5520 816
string LEFclass BLOCK
<< end >>
