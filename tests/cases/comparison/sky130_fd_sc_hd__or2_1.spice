* sky130_fd_sc_hd__or2_1 ports as the extraction writes them, without devices
.subckt sky130_fd_sc_hd__or2_1 A B VGND VNB VPB VPWR X
.ends
