* sky130_fd_sc_hd__and3_1 ports as the extraction writes them, without devices
.subckt sky130_fd_sc_hd__and3_1 A B C VGND VNB VPB VPWR X
.ends
