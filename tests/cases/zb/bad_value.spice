* the small gate with a capacitance that is no number
.subckt small A Z VPWR VGND
X0 Z zb VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Z zb VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 zb A hold1_n VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 hold1_n Z VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 reset_n1 A zb VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
X5 VPWR Z reset_n1 VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
Cw0 A zb 1.5e-16
Cw1 zb VGND 0.25x
Cw2 A VGND 1e-15
Cw3 hold1_n zb
+ 2.5e-17
.ends small
