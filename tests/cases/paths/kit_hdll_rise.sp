* Path from in ^ to out ^
.include "models.sp"
.include "rise_1.subckt"
.tran 1e-13 1.37e-09

.print tran v(in) v(u1/A) v(u1/Y) v(u2/A) v(u2/Y) v(u3/A) v(u3/Y) v(u4/A) v(u4/Y) v(out)

**************
* Input source
**************

v1 in 0 pwl(
+0.000e+00 0.000e+00
+1.667e-10 1.800e+00
+1.370e-09 1.800e+00
+)

*****************
* Stage instances
*****************

xstage1 in u1/A stage1
xstage2 u1/A u1/Y u2/A stage2
xstage3 u2/A u2/Y u3/A stage3
xstage4 u3/A u3/Y u4/A stage4
xstage5 u4/A u4/Y out stage5

***************
* Stage subckts
***************

.subckt stage1 in u1/A
* Net in
* Net has no parasitics.
R1 in u1/A 1.000e-04
.ends

.subckt stage2 u1/A u1/Y u2/A
* Gate u1 A -> Y
xu1 u1/A u1/VGND u1/VNB u1/VPB u1/VPWR u1/Y sky130_fd_sc_hdll__inv_1
v1 u1/VGND 0 0.000
v2 u1/VNB 0 0.000
v3 u1/VPB 0 1.800
v4 u1/VPWR 0 1.800

* Load pins
* Net n1
* Net has no parasitics.
R1 u1/Y u2/A 1.000e-04
.ends

.subckt stage3 u2/A u2/Y u3/A
* Gate u2 A -> Y
xu2 u2/A u2/B u2/VGND u2/VNB u2/VPB u2/VPWR u2/Y sky130_fd_sc_hdll__nand2_1
v1 u2/B 0 1.800
v2 u2/VGND 0 0.000
v3 u2/VNB 0 0.000
v4 u2/VPB 0 1.800
v5 u2/VPWR 0 1.800

* Load pins
* Net n2
* Net has no parasitics.
R1 u2/Y u3/A 1.000e-04
.ends

.subckt stage4 u3/A u3/Y u4/A
* Gate u3 A -> Y
xu3 u3/A u3/VGND u3/VNB u3/VPB u3/VPWR u3/Y sky130_fd_sc_hdll__inv_1
v1 u3/VGND 0 0.000
v2 u3/VNB 0 0.000
v3 u3/VPB 0 1.800
v4 u3/VPWR 0 1.800

* Load pins
* Net n3
* Net has no parasitics.
R1 u3/Y u4/A 1.000e-04
.ends

.subckt stage5 u4/A u4/Y out
* Gate u4 A -> Y
xu4 u4/A u4/VGND u4/VNB u4/VPB u4/VPWR u4/Y sky130_fd_sc_hdll__inv_1
v1 u4/VGND 0 0.000
v2 u4/VNB 0 0.000
v3 u4/VPB 0 1.800
v4 u4/VPWR 0 1.800

* Load pins
* Net out
* Net has no parasitics.
R1 u4/Y out 1.000e-04
.ends

.end
