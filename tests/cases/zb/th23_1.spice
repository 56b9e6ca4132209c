* th23_1, extracted by Magic
.subckt th23_1 A B C Z VPWR VGND
X0 hold1_n B zb VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X1 VPWR B hold0_n1 VPWR sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X2 VPWR C reset_n2 VPWR sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X3 reset_n1 A zb VPWR sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X4 VGND B set_n1 VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X5 zb C hold1_n VGND sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.15
X6 Z zb VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.3045 pd=2.68 as=0.3045 ps=2.68 w=1.05 l=0.15
X7 hold0_n2 C hold0_n1 VPWR sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X8 zb A set_n1 VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.15
X9 VGND C set_n2 VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X10 zb A hold1_n VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X11 zb Z hold0_n VPWR sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X12 set_n1 C VGND VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X13 hold0_n1 C VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X14 reset_n2 B reset_n1 VPWR sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X15 set_n2 B zb VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X16 hold1_n Z VGND VGND sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.15
X17 hold0_n1 A hold0_n VPWR sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X18 hold0_n B hold0_n2 VPWR sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.15
X19 Z zb VGND VGND sky130_fd_pr__nfet_01v8 ad=0.232 pd=2.18 as=0.232 ps=2.18 w=0.8 l=0.15
Cw0 A B 3.9402e-16
Cw1 A C 3.3604e-16
Cw2 A VGND 3.8276e-16
Cw3 A VPWR 1.5191e-16
Cw4 A Z 2.1687e-16
Cw5 A hold0_n 2.872e-17
Cw6 A hold0_n1 1.519e-17
Cw7 A hold1_n 4.095e-17
Cw8 A reset_n1 5.87e-18
Cw9 A set_n1 1.1854e-16
Cw10 A zb 6.018e-17
Cw11 B C 8.6805e-16
Cw12 B VGND 3.4659e-16
Cw13 B VPWR 2.6566e-16
Cw14 B Z 3.2405e-16
Cw15 B hold0_n 9.32e-17
Cw16 B hold0_n1 1.667e-17
Cw17 B hold0_n2 1.435e-17
Cw18 B hold1_n 1.394e-17
Cw19 B reset_n1 6.28e-18
Cw20 B reset_n2 5.88e-18
Cw21 B set_n1 1.42e-17
Cw22 B set_n2 4.36e-18
Cw23 B zb 4.387e-17
Cw24 C VGND 4.3315e-16
Cw25 C VPWR 2.4284e-16
Cw26 C Z 8.281e-17
Cw27 C hold0_n 1.404e-17
Cw28 C hold0_n1 2.485e-17
Cw29 C hold0_n2 5.88e-18
Cw30 C hold1_n 3.274e-17
Cw31 C reset_n2 6.08e-18
Cw32 C set_n1 1.722e-17
Cw33 C set_n2 4.3e-18
Cw34 C zb 9.155e-17
Cw35 VGND VPWR 2.34565e-15
Cw36 VGND Z 5.7115e-16
Cw37 VGND hold0_n 3.913e-17
Cw38 VGND hold0_n1 1.472e-17
Cw39 VGND hold0_n2 2.11e-18
Cw40 VGND hold1_n 8.582e-17
Cw41 VGND reset_n1 2.13e-18
Cw42 VGND reset_n2 2.08e-18
Cw43 VGND set_n1 1.8299e-16
Cw44 VGND set_n2 4.87e-17
Cw45 VGND zb 9.0315e-16
Cw46 VPWR Z 4.0066e-16
Cw47 VPWR hold0_n 1.4945e-16
Cw48 VPWR hold0_n1 3.0374e-16
Cw49 VPWR hold0_n2 1.795e-17
Cw50 VPWR hold1_n 2.71e-18
Cw51 VPWR reset_n1 1.655e-17
Cw52 VPWR reset_n2 5.972e-17
Cw53 VPWR set_n1 4.04e-18
Cw54 VPWR set_n2 3.37e-18
Cw55 VPWR zb 5.7538e-16
Cw56 Z hold0_n 1.469e-17
Cw57 Z hold0_n1 2.9e-18
Cw58 Z hold0_n2 1.17e-18
Cw59 Z hold1_n 1.022e-17
Cw60 Z reset_n1 1.014e-17
Cw61 Z reset_n2 1.07e-17
Cw62 Z set_n1 1.98e-18
Cw63 Z zb 3.5464e-16
Cw64 hold0_n hold0_n1 2.001e-16
Cw65 hold0_n hold0_n2 6.035e-17
Cw66 hold0_n reset_n1 1.3e-18
Cw67 hold0_n set_n1 7.01e-18
Cw68 hold0_n zb 4.89e-17
Cw69 hold0_n1 hold0_n2 4.496e-17
Cw70 hold0_n1 zb 1.478e-17
Cw71 hold0_n2 set_n1 2.36e-18
Cw72 hold0_n2 zb 1.82e-18
Cw73 hold1_n reset_n2 2.36e-18
Cw74 hold1_n set_n1 1.348e-17
Cw75 hold1_n zb 2.5181e-16
Cw76 reset_n1 reset_n2 4.27e-17
Cw77 reset_n1 zb 5.782e-17
Cw78 reset_n2 zb 1.271e-17
Cw79 set_n1 set_n2 9.15e-18
Cw80 set_n1 zb 2.1505e-16
Cw81 set_n2 zb 4.093e-17
.ends th23_1
