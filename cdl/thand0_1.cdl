* thand0_1: THand0, set AB+BC+AD, drive 1
* set A(B+D)+BC; hold1 (A+B+C+D)Z; reset A'B'C'D'; hold0 Z'(A'+B'D')(B'+C'); output inverter
.subckt thand0_1 A B C D Z VPWR VGND
Xset1 Zb A set_n1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xset2 set_n1 B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xset3 set_n1 D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xset4 Zb B set_n2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xset5 set_n2 C VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xhold1_a Zb A hold1_n VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xhold1_b Zb B hold1_n VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xhold1_c Zb C hold1_n VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xhold1_d Zb D hold1_n VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xhold1_z hold1_n Z VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xreset1 Zb A reset_n1 VPWR sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
Xreset2 reset_n1 B reset_n2 VPWR sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
Xreset3 reset_n2 C reset_n3 VPWR sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
Xreset4 reset_n3 D VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
Xhold0_z Zb Z hold0_n VPWR sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
Xhold0_a hold0_n A hold0_n1 VPWR sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
Xhold0_b1 hold0_n B hold0_n2 VPWR sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
Xhold0_d1 hold0_n2 D hold0_n1 VPWR sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
Xhold0_b2 hold0_n1 B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
Xhold0_c2 hold0_n1 C VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.10 l=0.15
Xinv_n Z Zb VGND VGND sky130_fd_pr__nfet_01v8 w=0.80 l=0.15
Xinv_p Z Zb VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.05 l=0.15
.ends thand0_1
