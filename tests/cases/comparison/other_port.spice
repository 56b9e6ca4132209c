* a port that is neither a pin nor a supply
.subckt th23_1 A B C Z VPWR VGND EXTRA
.ends
