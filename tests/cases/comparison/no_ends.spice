* the subcircuit is cut off
.subckt th23_1 A B C Z VPWR VGND
X0 zb A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
