* test input for tests/char.test: the port line and state node of th22_1,
* without devices
.subckt th22_1 A B Z VPWR VGND
X0 zb A set_n VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
