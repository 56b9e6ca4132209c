* th13_1 ports as the extraction writes them, without devices
.subckt th13_1 A B C Z VPWR VGND
.ends
