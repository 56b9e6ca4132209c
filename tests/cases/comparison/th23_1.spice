* th23_1 ports as the extraction writes them, without devices
.subckt th23_1 A B C Z VPWR VGND
.ends
