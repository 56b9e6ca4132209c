* the small gate with its state net named zint
.subckt small A Z VPWR VGND
X0 Z zint VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Z zint VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 zint A hold1_n VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 hold1_n Z VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 reset_n1 A zint VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
X5 VPWR Z reset_n1 VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
Cw0 A zint 1.5e-16
Cw1 zint VGND 0.25f
Cw2 A VGND 1e-15
Cw3 hold1_n zint
+ 2.5e-17
.ends small
