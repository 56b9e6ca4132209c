* two nets that a conducting nfet joins, for the group capacitance
.subckt group A Z VPWR VGND
X1 zb A n1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 n1 Z VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 Z zb VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C1 zb n1 1f
C2 zb VGND 2f
C3 n1 VGND 3f
.ends group
