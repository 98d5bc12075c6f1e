* made-up cells for conversion errors

.SUBCKT tiny_res A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
rR0 Y VPWR sky130_fd_pr__res_generic_po w=0.48 l=2.0
.ENDS tiny_res

.SUBCKT tiny_diode A VGND VNB VPB VPWR
dD0 VNB A ndiode m=1 area=0.4347 pj=2.64
.ENDS tiny_diode

.SUBCKT tiny_model A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_05v0 m=1 w=0.65 l=0.5 mult=1
.ENDS tiny_model

.SUBCKT tiny_param A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
+ trise=0.1
.ENDS tiny_param

.SUBCKT tiny_open A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
