* th12_1 with an inverter's devices, written for the pfet reader
.subckt th12_1 A B Z VPWR VGND
X0 Z zb VGND VGND sky130_fd_pr__nfet_01v8 ad=0.232 pd=2.18 as=0.232 ps=2.18 w=0.8 l=0.15
X1 Z zb VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 w=1.05 l=0.15
X2 zb A p1 VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1.1 l=0.15
X3 p1 B VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1.1 l=0.15
.ends
.subckt other A Z VPWR VGND
X0 Z A VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15
.ends
