* th12_1, extracted by Magic
.subckt th12_1 A B Z VPWR VGND
X0 Z zb VGND VGND sky130_fd_pr__nfet_01v8 ad=0.232 pd=2.18 as=0.232 ps=2.18 w=0.8 l=0.15
X1 Z zb VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 w=1.05 l=0.15
X2 zb B VGND VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 reset_n1 B VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.1595 pd=1.39 as=0.319 ps=2.78 w=1.1 l=0.15
X4 zb A reset_n1 VPWR sky130_fd_pr__pfet_01v8 ad=0.319 pd=2.78 as=0.1595 ps=1.39 w=1.1 l=0.15
X5 VGND A zb VGND sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.15
Cw0 A B 2.452e-16
Cw1 A VGND 1.9982e-16
Cw2 A VPWR 1.0644e-16
Cw3 A Z 3.854e-17
Cw4 A reset_n1 5.97e-18
Cw5 A zb 1.2945e-16
Cw6 B VGND 3.1092e-16
Cw7 B VPWR 9.478e-17
Cw8 B Z 1.666e-17
Cw9 B reset_n1 1.239e-17
Cw10 B zb 6.003e-17
Cw11 VGND VPWR 1.21833e-15
Cw12 VGND Z 4.2265e-16
Cw13 VGND reset_n1 2.17e-18
Cw14 VGND zb 6.6111e-16
Cw15 VPWR Z 1.9684e-16
Cw16 VPWR reset_n1 5.824e-17
Cw17 VPWR zb 3.8269e-16
Cw18 Z reset_n1 2.42e-18
Cw19 Z zb 9.592e-17
Cw20 reset_n1 zb 4.299e-17
.ends th12_1
