* th33_1 ports as the extraction writes them, without devices
.subckt th33_1 A B C Z VPWR VGND
.ends
