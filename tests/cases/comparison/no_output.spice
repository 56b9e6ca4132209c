* the output is missing
.subckt th23_1 A B C VPWR VGND
.ends
