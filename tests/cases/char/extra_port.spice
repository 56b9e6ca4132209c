* test input for tests/char.test: th22_1 with a port that is no input
.subckt th22_1 A B Z VPWR VGND VPB
X0 zb A set_n VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
