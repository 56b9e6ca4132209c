* th33_1: TH33, the three-input C-element, drive 1
* set ABC; hold1 (A+B+C)Z; reset A'B'C'; hold0 Z'(A'+B'+C'); output inverter
.subckt th33_1 A B C Z VPWR VGND
Xset1 Zb A set_n1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xset2 set_n1 B set_n2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xset3 set_n2 C VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xhold1_a Zb A hold1_n VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xhold1_b Zb B hold1_n VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xhold1_c Zb C hold1_n VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xhold1_z hold1_n Z VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xreset1 Zb A reset_n1 VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
Xreset2 reset_n1 B reset_n2 VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
Xreset3 reset_n2 C VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
Xhold0_z Zb Z hold0_n VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
Xhold0_a hold0_n A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
Xhold0_b hold0_n B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
Xhold0_c hold0_n C VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
Xinv_n Z Zb VGND VGND sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
Xinv_p Z Zb VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends th33_1
