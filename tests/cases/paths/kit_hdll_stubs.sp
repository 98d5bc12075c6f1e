.subckt sky130_fd_sc_hdll__inv_1 A VGND VNB VPB VPWR Y
.ends

.subckt sky130_fd_sc_hdll__nand2_1 A B VGND VNB VPB VPWR Y
.ends
