* fa4, extracted by Magic
.subckt fa4 A0[0] A0[1] A0[2] A0[3] A1[0] A1[1] A1[2] A1[3] B0[0] B0[1] B0[2] B0[3] B1[0] B1[1] B1[2] B1[3] CI0 CI1 S0[0] S0[1] S0[2] S0[3] S1[0] S1[1] S1[2] S1[3] CO0 VPWR VGND
.ends fa4
