magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 13984 20796 18140 20813
rect 21716 20796 25872 20813
rect 10164 19997 25872 20796
rect -1296 17364 25872 19997
rect -1296 14117 25780 17364
rect -1296 10668 25872 14117
rect -1296 10651 17772 10668
rect -1296 7404 13952 10651
rect 13984 7421 17772 10651
rect 17804 8436 25504 10668
rect 17804 8419 25412 8436
rect 17804 7421 21592 8419
rect 13984 7404 21592 7421
rect 21624 7421 25412 8419
rect 21624 7404 25872 7421
rect -1296 3972 25872 7404
rect -1296 3955 17772 3972
rect -1296 1723 13952 3955
rect 13984 1740 17772 3955
rect 17804 1740 25504 3972
rect -1296 -1308 13584 1723
rect 13984 -1325 17404 1740
rect 17804 1723 25136 1740
rect 17804 -509 21316 1723
rect 21624 -492 25136 1723
rect 17804 -1308 21224 -509
rect 21624 -1325 25044 -492
use th22_1  p0_mx_r0_a
timestamp 0
transform 1 0 15280 0 -1 816
box -36 -48 864 881
use th22_1  p0_mx_r0_b
timestamp 0
transform 1 0 15280 0 1 816
box -36 -48 864 881
use th22_1  p0_mx_r0_shift_a
timestamp 0
transform 1 0 22920 0 -1 816
box -36 -48 864 881
use th22_1  p0_mx_r0_shift_b
timestamp 0
transform 1 0 23012 0 1 816
box -36 -48 864 881
use th22_1  p0_my_r0_a
timestamp 0
transform -1 0 8468 0 1 0
box -36 -48 864 881
use th22_1  p0_my_r0_b
timestamp 0
transform 1 0 8468 0 1 0
box -36 -48 864 881
use th22_1  p0_r0_mx_a
timestamp 0
transform 1 0 11460 0 1 0
box -36 -48 864 881
use th22_1  p0_r0_mx_b
timestamp 0
transform 1 0 11460 0 -1 1632
box -36 -48 864 881
use th22_1  p0_r0_mx_shift_a
timestamp 0
transform 1 0 19100 0 1 0
box -36 -48 864 881
use th22_1  p0_r0_mx_shift_b
timestamp 0
transform 1 0 19192 0 -1 1632
box -36 -48 864 881
use th22_1  p0_r0_my_a
timestamp 0
transform 1 0 3820 0 1 0
box -36 -48 864 881
use th22_1  p0_r0_my_b
timestamp 0
transform -1 0 5476 0 1 0
box -36 -48 864 881
use th22_1  p0_r0_r0_a
timestamp 0
transform 1 0 0 0 1 0
box -36 -48 864 881
use th22_1  p0_r0_r0_b
timestamp 0
transform 1 0 828 0 1 0
box -36 -48 864 881
use th22_1  p1_mx_r0_a
timestamp 0
transform 1 0 15280 0 -1 3048
box -36 -48 864 881
use th23_1  p1_mx_r0_b
timestamp 0
transform 1 0 15280 0 1 3048
box -36 -48 1232 881
use th22_1  p1_mx_r0_shift_a
timestamp 0
transform 1 0 22920 0 -1 3048
box -36 -48 864 881
use th23_1  p1_mx_r0_shift_b
timestamp 0
transform 1 0 23012 0 1 3048
box -36 -48 1232 881
use th22_1  p1_my_r0_a
timestamp 0
transform -1 0 8468 0 1 2232
box -36 -48 864 881
use th23_1  p1_my_r0_b
timestamp 0
transform 1 0 8468 0 1 2232
box -36 -48 1232 881
use th22_1  p1_r0_mx_a
timestamp 0
transform 1 0 11460 0 1 2232
box -36 -48 864 881
use th23_1  p1_r0_mx_b
timestamp 0
transform 1 0 11460 0 -1 3864
box -36 -48 1232 881
use th22_1  p1_r0_mx_shift_a
timestamp 0
transform 1 0 19100 0 1 2232
box -36 -48 864 881
use th23_1  p1_r0_mx_shift_b
timestamp 0
transform 1 0 19192 0 -1 3864
box -36 -48 1232 881
use th22_1  p1_r0_my_a
timestamp 0
transform 1 0 3820 0 1 2232
box -36 -48 864 881
use th23_1  p1_r0_my_b
timestamp 0
transform -1 0 5844 0 1 2232
box -36 -48 1232 881
use th22_1  p1_r0_r0_a
timestamp 0
transform 1 0 0 0 1 2232
box -36 -48 864 881
use th23_1  p1_r0_r0_b
timestamp 0
transform 1 0 828 0 1 2232
box -36 -48 1232 881
use th22_1  p2_mx_r0_a
timestamp 0
transform 1 0 15280 0 -1 5280
box -36 -48 864 881
use th34w2_1  p2_mx_r0_b
timestamp 0
transform 1 0 15280 0 1 5280
box -36 -48 1600 881
use th22_1  p2_mx_r0_shift_a
timestamp 0
transform 1 0 22920 0 -1 5280
box -36 -48 864 881
use th34w2_1  p2_mx_r0_shift_b
timestamp 0
transform 1 0 23012 0 1 5280
box -36 -48 1600 881
use th22_1  p2_my_r0_a
timestamp 0
transform -1 0 8468 0 1 4464
box -36 -48 864 881
use th34w2_1  p2_my_r0_b
timestamp 0
transform 1 0 8468 0 1 4464
box -36 -48 1600 881
use th22_1  p2_r0_mx_a
timestamp 0
transform 1 0 11460 0 1 4464
box -36 -48 864 881
use th34w2_1  p2_r0_mx_b
timestamp 0
transform 1 0 11460 0 -1 6096
box -36 -48 1600 881
use th22_1  p2_r0_mx_shift_a
timestamp 0
transform 1 0 19100 0 1 4464
box -36 -48 864 881
use th34w2_1  p2_r0_mx_shift_b
timestamp 0
transform 1 0 19192 0 -1 6096
box -36 -48 1600 881
use th22_1  p2_r0_my_a
timestamp 0
transform 1 0 3820 0 1 4464
box -36 -48 864 881
use th34w2_1  p2_r0_my_b
timestamp 0
transform -1 0 6212 0 1 4464
box -36 -48 1600 881
use th22_1  p2_r0_r0_a
timestamp 0
transform 1 0 0 0 1 4464
box -36 -48 864 881
use th34w2_1  p2_r0_r0_b
timestamp 0
transform 1 0 828 0 1 4464
box -36 -48 1600 881
use th23_1  p3_mx_r0_a
timestamp 0
transform 1 0 15280 0 -1 7512
box -36 -48 1232 881
use th22_1  p3_mx_r0_b
timestamp 0
transform 1 0 15280 0 1 7512
box -36 -48 864 881
use th23_1  p3_mx_r0_shift_a
timestamp 0
transform 1 0 22920 0 -1 7512
box -36 -48 1232 881
use th22_1  p3_mx_r0_shift_b
timestamp 0
transform 1 0 23012 0 1 7512
box -36 -48 864 881
use th23_1  p3_my_r0_a
timestamp 0
transform -1 0 8836 0 1 6696
box -36 -48 1232 881
use th22_1  p3_my_r0_b
timestamp 0
transform 1 0 8836 0 1 6696
box -36 -48 864 881
use th23_1  p3_r0_mx_a
timestamp 0
transform 1 0 11460 0 1 6696
box -36 -48 1232 881
use th22_1  p3_r0_mx_b
timestamp 0
transform 1 0 11460 0 -1 8328
box -36 -48 864 881
use th23_1  p3_r0_mx_shift_a
timestamp 0
transform 1 0 19100 0 1 6696
box -36 -48 1232 881
use th22_1  p3_r0_mx_shift_b
timestamp 0
transform 1 0 19192 0 -1 8328
box -36 -48 864 881
use th23_1  p3_r0_my_a
timestamp 0
transform 1 0 3820 0 1 6696
box -36 -48 1232 881
use th22_1  p3_r0_my_b
timestamp 0
transform -1 0 5844 0 1 6696
box -36 -48 864 881
use th23_1  p3_r0_r0_a
timestamp 0
transform 1 0 0 0 1 6696
box -36 -48 1232 881
use th22_1  p3_r0_r0_b
timestamp 0
transform 1 0 1196 0 1 6696
box -36 -48 864 881
use th23_1  p4_mx_r0_a
timestamp 0
transform 1 0 15280 0 -1 9744
box -36 -48 1232 881
use th23_1  p4_mx_r0_b
timestamp 0
transform 1 0 15280 0 1 9744
box -36 -48 1232 881
use th23_1  p4_mx_r0_shift_a
timestamp 0
transform 1 0 22920 0 -1 9744
box -36 -48 1232 881
use th23_1  p4_mx_r0_shift_b
timestamp 0
transform 1 0 23012 0 1 9744
box -36 -48 1232 881
use th23_1  p4_my_r0_a
timestamp 0
transform -1 0 8836 0 1 8928
box -36 -48 1232 881
use th23_1  p4_my_r0_b
timestamp 0
transform 1 0 8836 0 1 8928
box -36 -48 1232 881
use th23_1  p4_r0_mx_a
timestamp 0
transform 1 0 11460 0 1 8928
box -36 -48 1232 881
use th23_1  p4_r0_mx_b
timestamp 0
transform 1 0 11460 0 -1 10560
box -36 -48 1232 881
use th23_1  p4_r0_mx_shift_a
timestamp 0
transform 1 0 19100 0 1 8928
box -36 -48 1232 881
use th23_1  p4_r0_mx_shift_b
timestamp 0
transform 1 0 19192 0 -1 10560
box -36 -48 1232 881
use th23_1  p4_r0_my_a
timestamp 0
transform 1 0 3820 0 1 8928
box -36 -48 1232 881
use th23_1  p4_r0_my_b
timestamp 0
transform -1 0 6212 0 1 8928
box -36 -48 1232 881
use th23_1  p4_r0_r0_a
timestamp 0
transform 1 0 0 0 1 8928
box -36 -48 1232 881
use th23_1  p4_r0_r0_b
timestamp 0
transform 1 0 1196 0 1 8928
box -36 -48 1232 881
use th23_1  p5_mx_r0_a
timestamp 0
transform 1 0 15280 0 -1 11976
box -36 -48 1232 881
use th34w2_1  p5_mx_r0_b
timestamp 0
transform 1 0 15280 0 1 11976
box -36 -48 1600 881
use th23_1  p5_mx_r0_shift_a
timestamp 0
transform 1 0 22920 0 -1 11976
box -36 -48 1232 881
use th34w2_1  p5_mx_r0_shift_b
timestamp 0
transform 1 0 23012 0 1 11976
box -36 -48 1600 881
use th23_1  p5_my_r0_a
timestamp 0
transform -1 0 8836 0 1 11160
box -36 -48 1232 881
use th34w2_1  p5_my_r0_b
timestamp 0
transform 1 0 8836 0 1 11160
box -36 -48 1600 881
use th23_1  p5_r0_mx_a
timestamp 0
transform 1 0 11460 0 1 11160
box -36 -48 1232 881
use th34w2_1  p5_r0_mx_b
timestamp 0
transform 1 0 11460 0 -1 12792
box -36 -48 1600 881
use th23_1  p5_r0_mx_shift_a
timestamp 0
transform 1 0 19100 0 1 11160
box -36 -48 1232 881
use th34w2_1  p5_r0_mx_shift_b
timestamp 0
transform 1 0 19192 0 -1 12792
box -36 -48 1600 881
use th23_1  p5_r0_my_a
timestamp 0
transform 1 0 3820 0 1 11160
box -36 -48 1232 881
use th34w2_1  p5_r0_my_b
timestamp 0
transform -1 0 6580 0 1 11160
box -36 -48 1600 881
use th23_1  p5_r0_r0_a
timestamp 0
transform 1 0 0 0 1 11160
box -36 -48 1232 881
use th34w2_1  p5_r0_r0_b
timestamp 0
transform 1 0 1196 0 1 11160
box -36 -48 1600 881
use th34w2_1  p6_mx_r0_a
timestamp 0
transform 1 0 15280 0 -1 14208
box -36 -48 1600 881
use th22_1  p6_mx_r0_b
timestamp 0
transform 1 0 15280 0 1 14208
box -36 -48 864 881
use th34w2_1  p6_mx_r0_shift_a
timestamp 0
transform 1 0 22920 0 -1 14208
box -36 -48 1600 881
use th22_1  p6_mx_r0_shift_b
timestamp 0
transform 1 0 23012 0 1 14208
box -36 -48 864 881
use th34w2_1  p6_my_r0_a
timestamp 0
transform -1 0 9204 0 1 13392
box -36 -48 1600 881
use th22_1  p6_my_r0_b
timestamp 0
transform 1 0 9204 0 1 13392
box -36 -48 864 881
use th34w2_1  p6_r0_mx_a
timestamp 0
transform 1 0 11460 0 1 13392
box -36 -48 1600 881
use th22_1  p6_r0_mx_b
timestamp 0
transform 1 0 11460 0 -1 15024
box -36 -48 864 881
use th34w2_1  p6_r0_mx_shift_a
timestamp 0
transform 1 0 19100 0 1 13392
box -36 -48 1600 881
use th22_1  p6_r0_mx_shift_b
timestamp 0
transform 1 0 19192 0 -1 15024
box -36 -48 864 881
use th34w2_1  p6_r0_my_a
timestamp 0
transform 1 0 3820 0 1 13392
box -36 -48 1600 881
use th22_1  p6_r0_my_b
timestamp 0
transform -1 0 6212 0 1 13392
box -36 -48 864 881
use th34w2_1  p6_r0_r0_a
timestamp 0
transform 1 0 0 0 1 13392
box -36 -48 1600 881
use th22_1  p6_r0_r0_b
timestamp 0
transform 1 0 1564 0 1 13392
box -36 -48 864 881
use th34w2_1  p7_mx_r0_a
timestamp 0
transform 1 0 15280 0 -1 16440
box -36 -48 1600 881
use th23_1  p7_mx_r0_b
timestamp 0
transform 1 0 15280 0 1 16440
box -36 -48 1232 881
use th34w2_1  p7_mx_r0_shift_a
timestamp 0
transform 1 0 22920 0 -1 16440
box -36 -48 1600 881
use th23_1  p7_mx_r0_shift_b
timestamp 0
transform 1 0 23012 0 1 16440
box -36 -48 1232 881
use th34w2_1  p7_my_r0_a
timestamp 0
transform -1 0 9204 0 1 15624
box -36 -48 1600 881
use th23_1  p7_my_r0_b
timestamp 0
transform 1 0 9204 0 1 15624
box -36 -48 1232 881
use th34w2_1  p7_r0_mx_a
timestamp 0
transform 1 0 11460 0 1 15624
box -36 -48 1600 881
use th23_1  p7_r0_mx_b
timestamp 0
transform 1 0 11460 0 -1 17256
box -36 -48 1232 881
use th34w2_1  p7_r0_mx_shift_a
timestamp 0
transform 1 0 19100 0 1 15624
box -36 -48 1600 881
use th23_1  p7_r0_mx_shift_b
timestamp 0
transform 1 0 19192 0 -1 17256
box -36 -48 1232 881
use th34w2_1  p7_r0_my_a
timestamp 0
transform 1 0 3820 0 1 15624
box -36 -48 1600 881
use th23_1  p7_r0_my_b
timestamp 0
transform -1 0 6580 0 1 15624
box -36 -48 1232 881
use th34w2_1  p7_r0_r0_a
timestamp 0
transform 1 0 0 0 1 15624
box -36 -48 1600 881
use th23_1  p7_r0_r0_b
timestamp 0
transform 1 0 1564 0 1 15624
box -36 -48 1232 881
use th34w2_1  p8_mx_r0_a
timestamp 0
transform 1 0 15280 0 -1 18672
box -36 -48 1600 881
use th34w2_1  p8_mx_r0_b
timestamp 0
transform 1 0 15280 0 1 18672
box -36 -48 1600 881
use th34w2_1  p8_mx_r0_shift_a
timestamp 0
transform 1 0 22920 0 -1 18672
box -36 -48 1600 881
use th34w2_1  p8_mx_r0_shift_b
timestamp 0
transform 1 0 23012 0 1 18672
box -36 -48 1600 881
use th34w2_1  p8_my_r0_a
timestamp 0
transform -1 0 9204 0 1 17856
box -36 -48 1600 881
use th34w2_1  p8_my_r0_b
timestamp 0
transform 1 0 9204 0 1 17856
box -36 -48 1600 881
use th34w2_1  p8_r0_mx_a
timestamp 0
transform 1 0 11460 0 1 17856
box -36 -48 1600 881
use th34w2_1  p8_r0_mx_b
timestamp 0
transform 1 0 11460 0 -1 19488
box -36 -48 1600 881
use th34w2_1  p8_r0_mx_shift_a
timestamp 0
transform 1 0 19100 0 1 17856
box -36 -48 1600 881
use th34w2_1  p8_r0_mx_shift_b
timestamp 0
transform 1 0 19192 0 -1 19488
box -36 -48 1600 881
use th34w2_1  p8_r0_my_a
timestamp 0
transform 1 0 3820 0 1 17856
box -36 -48 1600 881
use th34w2_1  p8_r0_my_b
timestamp 0
transform -1 0 6948 0 1 17856
box -36 -48 1600 881
use th34w2_1  p8_r0_r0_a
timestamp 0
transform 1 0 0 0 1 17856
box -36 -48 1600 881
use th34w2_1  p8_r0_r0_b
timestamp 0
transform 1 0 1564 0 1 17856
box -36 -48 1600 881
<< labels >>
rlabel metal1 0 768 828 864 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 -48 828 48 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 828 768 1656 864 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 828 -48 1656 48 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 3820 768 4648 864 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 3820 -48 4648 48 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 4648 768 5476 864 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 4648 -48 5476 48 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 7640 768 8468 864 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 7640 -48 8468 48 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 8468 768 9296 864 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 8468 -48 9296 48 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11460 -48 12288 48 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11460 768 12288 864 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 11460 1584 12288 1680 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 15280 -48 16108 48 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 15280 1584 16108 1680 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 15280 768 16108 864 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 19100 768 19928 864 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 19100 -48 19928 48 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 19192 768 20020 864 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 19192 1584 20020 1680 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 22920 -48 23748 48 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 22920 768 23748 864 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 23012 1584 23840 1680 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 23012 768 23840 864 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 0 3000 828 3096 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 2184 828 2280 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 828 3000 2024 3096 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 828 2184 2024 2280 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 3820 3000 4648 3096 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 3820 2184 4648 2280 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 4648 3000 5844 3096 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 4648 2184 5844 2280 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 7640 3000 8468 3096 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 7640 2184 8468 2280 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 8468 3000 9664 3096 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 8468 2184 9664 2280 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11460 3000 12288 3096 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 11460 2184 12288 2280 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11460 3000 12656 3096 0 VPWR
port 1 nsew
rlabel metal1 11460 3816 12656 3912 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 15280 2184 16108 2280 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 15280 3000 16108 3096 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 15280 3816 16476 3912 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 15280 3000 16476 3096 0 VGND
port 2 nsew
rlabel metal1 19100 3000 19928 3096 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 19100 2184 19928 2280 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 19192 3000 20388 3096 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 19192 3816 20388 3912 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 22920 2184 23748 2280 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 22920 3000 23748 3096 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 23012 3816 24208 3912 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 23012 3000 24208 3096 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 0 5232 828 5328 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 4416 828 4512 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 828 5232 2392 5328 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 828 4416 2392 4512 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 3820 5232 4648 5328 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 3820 4416 4648 4512 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 4648 5232 6212 5328 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 4648 4416 6212 4512 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 7640 5232 8468 5328 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 7640 4416 8468 4512 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 8468 5232 10032 5328 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 8468 4416 10032 4512 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11460 5232 12288 5328 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 11460 4416 12288 4512 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11460 5232 13024 5328 0 VPWR
port 1 nsew
rlabel metal1 11460 6048 13024 6144 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 15280 4416 16108 4512 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 15280 5232 16108 5328 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 15280 6048 16844 6144 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 15280 5232 16844 5328 0 VGND
port 2 nsew
rlabel metal1 19100 5232 19928 5328 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 19100 4416 19928 4512 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 19192 5232 20756 5328 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 19192 6048 20756 6144 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 22920 4416 23748 4512 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 22920 5232 23748 5328 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 23012 6048 24576 6144 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 23012 5232 24576 5328 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 0 7464 1196 7560 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 6648 1196 6744 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 1196 7464 2024 7560 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 1196 6648 2024 6744 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 3820 7464 5016 7560 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 3820 6648 5016 6744 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 5016 7464 5844 7560 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 5016 6648 5844 6744 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 7640 7464 8836 7560 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 7640 6648 8836 6744 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 8836 7464 9664 7560 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 8836 6648 9664 6744 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11460 7464 12656 7560 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 11460 6648 12656 6744 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11460 7464 12288 7560 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 11460 8280 12288 8376 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 15280 6648 16476 6744 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 15280 7464 16476 7560 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 15280 8280 16108 8376 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 15280 7464 16108 7560 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 19100 7464 20296 7560 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 19100 6648 20296 6744 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 19192 7464 20020 7560 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 19192 8280 20020 8376 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 22920 6648 24116 6744 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 22920 7464 24116 7560 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 23012 8280 23840 8376 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 23012 7464 23840 7560 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 0 9696 1196 9792 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 8880 1196 8976 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 1196 9696 2392 9792 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 1196 8880 2392 8976 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 3820 9696 5016 9792 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 3820 8880 5016 8976 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 5016 9696 6212 9792 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 5016 8880 6212 8976 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 7640 9696 8836 9792 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 7640 8880 8836 8976 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 8836 9696 10032 9792 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 8836 8880 10032 8976 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11460 8880 12656 8976 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11460 9696 12656 9792 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 11460 10512 12656 10608 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 15280 8880 16476 8976 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 15280 10512 16476 10608 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 15280 9696 16476 9792 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 19100 9696 20296 9792 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 19100 8880 20296 8976 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 19192 9696 20388 9792 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 19192 10512 20388 10608 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 22920 8880 24116 8976 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 22920 9696 24116 9792 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 23012 10512 24208 10608 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 23012 9696 24208 9792 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 0 11928 1196 12024 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 11112 1196 11208 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 1196 11928 2760 12024 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 1196 11112 2760 11208 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 3820 11928 5016 12024 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 3820 11112 5016 11208 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 5016 11928 6580 12024 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 5016 11112 6580 11208 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 7640 11928 8836 12024 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 7640 11112 8836 11208 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 8836 11928 10400 12024 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 8836 11112 10400 11208 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11460 11928 12656 12024 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 11460 11112 12656 11208 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11460 11928 13024 12024 0 VPWR
port 1 nsew
rlabel metal1 11460 12744 13024 12840 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 15280 11112 16476 11208 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 15280 11928 16476 12024 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 15280 12744 16844 12840 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 15280 11928 16844 12024 0 VGND
port 2 nsew
rlabel metal1 19100 11928 20296 12024 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 19100 11112 20296 11208 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 19192 11928 20756 12024 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 19192 12744 20756 12840 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 22920 11112 24116 11208 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 22920 11928 24116 12024 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 23012 12744 24576 12840 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 23012 11928 24576 12024 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 0 14160 1564 14256 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 13344 1564 13440 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 1564 14160 2392 14256 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 1564 13344 2392 13440 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 3820 14160 5384 14256 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 3820 13344 5384 13440 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 5384 14160 6212 14256 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 5384 13344 6212 13440 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 7640 14160 9204 14256 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 7640 13344 9204 13440 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 9204 14160 10032 14256 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 9204 13344 10032 13440 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11460 14160 13024 14256 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 11460 13344 13024 13440 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11460 14160 12288 14256 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 11460 14976 12288 15072 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 15280 13344 16844 13440 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 15280 14160 16844 14256 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 15280 14976 16108 15072 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 15280 14160 16108 14256 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 19100 14160 20664 14256 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 19100 13344 20664 13440 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 19192 14160 20020 14256 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 19192 14976 20020 15072 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 22920 13344 24484 13440 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 22920 14160 24484 14256 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 23012 14976 23840 15072 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 23012 14160 23840 14256 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 0 16392 1564 16488 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 15576 1564 15672 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 1564 16392 2760 16488 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 1564 15576 2760 15672 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 3820 16392 5384 16488 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 3820 15576 5384 15672 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 5384 16392 6580 16488 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 5384 15576 6580 15672 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 7640 16392 9204 16488 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 7640 15576 9204 15672 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 9204 16392 10400 16488 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 9204 15576 10400 15672 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11460 16392 13024 16488 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 11460 15576 13024 15672 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11460 16392 12656 16488 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 11460 17208 12656 17304 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 15280 15576 16844 15672 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 15280 16392 16844 16488 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 15280 17208 16476 17304 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 15280 16392 16476 16488 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 19100 16392 20664 16488 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 19100 15576 20664 15672 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 19192 16392 20388 16488 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 19192 17208 20388 17304 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 22920 15576 24484 15672 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 22920 16392 24484 16488 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 23012 17208 24208 17304 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 23012 16392 24208 16488 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 0 18624 1564 18720 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 17808 1564 17904 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 1564 18624 3128 18720 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 1564 17808 3128 17904 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 3820 18624 5384 18720 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 3820 17808 5384 17904 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 5384 18624 6948 18720 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 5384 17808 6948 17904 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 7640 18624 9204 18720 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 7640 17808 9204 17904 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 9204 18624 10768 18720 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 9204 17808 10768 17904 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11460 17808 13024 17904 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11460 18624 13024 18720 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 11460 19440 13024 19536 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 15280 17808 16844 17904 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 15280 19440 16844 19536 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 15280 18624 16844 18720 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 19100 18624 20664 18720 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 19100 17808 20664 17904 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 19192 18624 20756 18720 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 19192 19440 20756 19536 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 22920 17808 24484 17904 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 22920 18624 24484 18720 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 23012 19440 24576 19536 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 23012 18624 24576 18720 0 VGND
port 2 nsew ground bidirectional
<< end >>
