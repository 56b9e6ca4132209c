* th23_1, extracted by Magic
.subckt th23_1 A B C Z VPWR VGND
X0 set_n2 C VGND VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X1 hold0_n1 C hold0_n2 VPWR sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X2 hold0_n B hold0_n1 VPWR sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X3 hold0_n Z VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X4 zb B hold1_n VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X5 zb B set_n2 VGND sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.15
X6 reset_n1 A zb VPWR sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X7 VGND B set_n1 VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.15
X8 zb A set_n1 VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X9 VGND Z hold1_n VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X10 VPWR C reset_n2 VPWR sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X11 hold1_n A zb VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X12 zb A hold0_n1 VPWR sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X13 hold0_n1 C hold0_n VPWR sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X14 set_n1 C VGND VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X15 hold1_n C zb VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X16 hold0_n2 B zb VPWR sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X17 reset_n2 B reset_n1 VPWR sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X18 Z zb VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X19 Z zb VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
Cw0 A B 2.5767e-16
Cw1 A C 3.8789e-16
Cw2 A VGND 2.9921e-16
Cw3 A VPWR 1.7111e-16
Cw4 A Z 6.09e-18
Cw5 A hold0_n1 5.296e-17
Cw6 A hold0_n2 1.554e-17
Cw7 A hold1_n 7.06e-18
Cw8 A reset_n1 6.11e-18
Cw9 A set_n1 8.23e-18
Cw10 A zb 6.532e-17
Cw11 B C 9.5587e-16
Cw12 B VGND 5.0411e-16
Cw13 B VPWR 2.4742e-16
Cw14 B Z 1.0534e-16
Cw15 B hold0_n 1.349e-17
Cw16 B hold0_n1 1.713e-17
Cw17 B hold0_n2 5.89e-18
Cw18 B hold1_n 7.973e-17
Cw19 B reset_n1 5.99e-18
Cw20 B reset_n2 5.99e-18
Cw21 B set_n1 6.712e-17
Cw22 B set_n2 6.45e-18
Cw23 B zb 2.0914e-16
Cw24 C VGND 3.9541e-16
Cw25 C VPWR 2.2321e-16
Cw26 C Z 3.5239e-16
Cw27 C hold0_n 1.167e-17
Cw28 C hold0_n1 7.108e-17
Cw29 C hold0_n2 5.88e-18
Cw30 C hold1_n 1.235e-17
Cw31 C reset_n1 2.28e-18
Cw32 C reset_n2 8.09e-18
Cw33 C set_n1 1.495e-17
Cw34 C set_n2 4.3e-18
Cw35 C zb 3.511e-17
Cw36 VGND VPWR 2.35132e-15
Cw37 VGND Z 5.3543e-16
Cw38 VGND hold0_n 9.67e-18
Cw39 VGND hold0_n1 1.167e-17
Cw40 VGND hold0_n2 4.42e-18
Cw41 VGND hold1_n 8.293e-17
Cw42 VGND reset_n1 2.11e-18
Cw43 VGND reset_n2 2.13e-18
Cw44 VGND set_n1 2.2395e-16
Cw45 VGND set_n2 4.87e-17
Cw46 VGND zb 8.4767e-16
Cw47 VPWR Z 3.7425e-16
Cw48 VPWR hold0_n 9.32e-17
Cw49 VPWR hold0_n1 6.569e-17
Cw50 VPWR hold0_n2 1.565e-17
Cw51 VPWR hold1_n 5.08e-18
Cw52 VPWR reset_n1 1.655e-17
Cw53 VPWR reset_n2 5.972e-17
Cw54 VPWR set_n1 3.96e-18
Cw55 VPWR set_n2 1.08e-18
Cw56 VPWR zb 8.2075e-16
Cw57 Z hold0_n 8.415e-17
Cw58 Z hold0_n1 2.027e-17
Cw59 Z hold1_n 8e-18
Cw60 Z reset_n2 1.17e-18
Cw61 Z set_n2 1.66e-18
Cw62 Z zb 2.7577e-16
Cw63 hold0_n hold0_n1 1.9268e-16
Cw64 hold0_n reset_n2 1.26e-18
Cw65 hold0_n zb 9.149e-17
Cw66 hold0_n1 hold0_n2 4.605e-17
Cw67 hold0_n1 reset_n1 1.618e-17
Cw68 hold0_n1 reset_n2 1.606e-17
Cw69 hold0_n1 set_n1 2.36e-18
Cw70 hold0_n1 set_n2 2.29e-18
Cw71 hold0_n1 zb 3.7148e-16
Cw72 hold0_n2 zb 5.58e-17
Cw73 hold1_n reset_n1 2.36e-18
Cw74 hold1_n set_n1 1.348e-17
Cw75 hold1_n zb 2.4836e-16
Cw76 reset_n1 reset_n2 4.27e-17
Cw77 reset_n1 zb 4.96e-17
Cw78 reset_n2 zb 8.77e-18
Cw79 set_n1 zb 4.248e-17
Cw80 set_n2 zb 4.243e-17
.ends th23_1
