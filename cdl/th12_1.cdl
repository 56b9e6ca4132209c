* th12_1: TH12, threshold 1 of A, B, drive 1
* set A+B; no hold networks, because either input sets Z alone; reset A'B'; output inverter
.subckt th12_1 A B Z VPWR VGND
Xset1 Zb A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xset2 Zb B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xreset1 Zb A reset_n1 VPWR sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
Xreset2 reset_n1 B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
Xinv_n Z Zb VGND VGND sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
Xinv_p Z Zb VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends th12_1
