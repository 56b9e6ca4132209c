magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 8096 2940 11516 2957
rect 12884 2940 16304 2957
rect 5748 2141 16304 2940
rect -1296 -492 16304 2141
rect -1296 -1308 16212 -492
rect 8096 -1325 11516 -1308
rect 12792 -1325 16212 -1308
use th22_1  p0_mx_r0_a
timestamp 0
transform 1 0 9392 0 -1 816
box -36 -48 864 881
use th22_1  p0_mx_r0_b
timestamp 0
transform 1 0 9392 0 1 816
box -36 -48 864 881
use th22_1  p0_mx_r0_shift_a
timestamp 0
transform 1 0 14088 0 -1 816
box -36 -48 864 881
use th22_1  p0_mx_r0_shift_b
timestamp 0
transform 1 0 14180 0 1 816
box -36 -48 864 881
use th22_1  p0_my_r0_a
timestamp 0
transform -1 0 5524 0 1 0
box -36 -48 864 881
use th22_1  p0_my_r0_b
timestamp 0
transform 1 0 5524 0 1 0
box -36 -48 864 881
use th22_1  p0_r0_mx_a
timestamp 0
transform 1 0 7044 0 1 0
box -36 -48 864 881
use th22_1  p0_r0_mx_b
timestamp 0
transform 1 0 7044 0 -1 1632
box -36 -48 864 881
use th22_1  p0_r0_mx_shift_a
timestamp 0
transform 1 0 11740 0 1 0
box -36 -48 864 881
use th22_1  p0_r0_mx_shift_b
timestamp 0
transform 1 0 11832 0 -1 1632
box -36 -48 864 881
use th22_1  p0_r0_my_a
timestamp 0
transform 1 0 2348 0 1 0
box -36 -48 864 881
use th22_1  p0_r0_my_b
timestamp 0
transform -1 0 4004 0 1 0
box -36 -48 864 881
use th22_1  p0_r0_r0_a
timestamp 0
transform 1 0 0 0 1 0
box -36 -48 864 881
use th22_1  p0_r0_r0_b
timestamp 0
transform 1 0 828 0 1 0
box -36 -48 864 881
<< labels >>
rlabel metal1 0 768 828 864 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 0 -48 828 48 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 828 768 1656 864 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 828 -48 1656 48 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 2348 768 3176 864 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 2348 -48 3176 48 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 3176 768 4004 864 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 3176 -48 4004 48 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 4696 768 5524 864 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 4696 -48 5524 48 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 5524 768 6352 864 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 5524 -48 6352 48 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 7044 -48 7872 48 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 7044 768 7872 864 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 7044 1584 7872 1680 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 9392 -48 10220 48 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 9392 1584 10220 1680 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 9392 768 10220 864 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11740 768 12568 864 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 11740 -48 12568 48 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 11832 768 12660 864 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 11832 1584 12660 1680 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 14088 -48 14916 48 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 14088 768 14916 864 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 14180 1584 15008 1680 0 VPWR
port 1 nsew power bidirectional
rlabel metal1 14180 768 15008 864 0 VGND
port 2 nsew ground bidirectional
<< end >>
