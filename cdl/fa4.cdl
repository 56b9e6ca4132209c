* fa4: 4-bit dual-rail ripple adder of fa bit slices
* written by tools/slice_cdl.tcl from tcl/slices/fa.list; do not edit
.subckt fa4 A0[0] A0[1] A0[2] A0[3] A1[0] A1[1] A1[2] A1[3] B0[0] B0[1] B0[2] B0[3] B1[0] B1[1] B1[2] B1[3] CI0 CI1 S0[0] S0[1] S0[2] S0[3] S1[0] S1[1] S1[2] S1[3] CO0 CO1 VPWR VGND
Xbit0_co0 A0[0] CI0 B0[0] C0[1] VPWR VGND th23_1
Xbit0_s0 C1[1] CI0 A0[0] B0[0] S0[0] VPWR VGND th34w2_1
Xbit0_co1 B1[0] CI1 A1[0] C1[1] VPWR VGND th23_1
Xbit0_s1 C0[1] CI1 A1[0] B1[0] S1[0] VPWR VGND th34w2_1
Xbit1_co0 A0[1] C0[1] B0[1] C0[2] VPWR VGND th23_1
Xbit1_s0 C1[2] C0[1] A0[1] B0[1] S0[1] VPWR VGND th34w2_1
Xbit1_co1 B1[1] C1[1] A1[1] C1[2] VPWR VGND th23_1
Xbit1_s1 C0[2] C1[1] A1[1] B1[1] S1[1] VPWR VGND th34w2_1
Xbit2_co0 A0[2] C0[2] B0[2] C0[3] VPWR VGND th23_1
Xbit2_s0 C1[3] C0[2] A0[2] B0[2] S0[2] VPWR VGND th34w2_1
Xbit2_co1 B1[2] C1[2] A1[2] C1[3] VPWR VGND th23_1
Xbit2_s1 C0[3] C1[2] A1[2] B1[2] S1[2] VPWR VGND th34w2_1
Xbit3_co0 A0[3] C0[3] B0[3] CO0 VPWR VGND th23_1
Xbit3_s0 CO1 C0[3] A0[3] B0[3] S0[3] VPWR VGND th34w2_1
Xbit3_co1 B1[3] C1[3] A1[3] CO1 VPWR VGND th23_1
Xbit3_s1 CO0 C1[3] A1[3] B1[3] S1[3] VPWR VGND th34w2_1
.ends fa4
