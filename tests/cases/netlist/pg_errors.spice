* made-up cells for supply classification errors

.subckt tiny_floating_vpb A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt tiny_swapped A VGND VNB VPB VPWR Y
X0 Y A VPWR VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VGND VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt tiny_shared_well A VGND VNB VPB VPWR Y
X0 Y A VGND VPB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt tiny_well_as_rail A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPB VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt tiny_no_vnb A VGND VPB VPWR Y
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt tiny_hier A VGND VNB VPB VPWR Y
X0 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1
.ends

.subckt tiny_garbled A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=65o000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt tiny_fingers A VDD VSS Y
XP0 Y A VDD VDD sg13_lv_pmos w=4.48u l=130.00n ng=4 m=2
XN0 Y A VSS VSS sg13_lv_nmos w = 2.96u l=130n ng=4 m=1
.ends
