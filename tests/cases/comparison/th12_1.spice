* th12_1 ports as the extraction writes them, without devices
.subckt th12_1 A B Z VPWR VGND
.ends
