* Path from in ^ to out ^
.include "models.sp"
.include "rise_1.subckt"
.tran 1e-13 2.18e-09

.print tran v(in) v(u1/A) v(u1/Y) v(u2/A) v(u2/Y) v(u3/A) v(u3/Y) v(u4/A) v(u4/Y) v(out)

**************
* Input source
**************

v1 in 0 pwl(
+0.000e+00 0.000e+00
+1.667e-10 1.800e+00
+2.180e-09 1.800e+00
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
R1 u1/Y n1:1 8.929e+01
R2 n1:1 n1:2 8.929e+01
R3 n1:2 n1:3 8.929e+01
R4 n1:3 n1:4 8.929e+01
R5 n1:4 n1:5 8.929e+01
R6 n1:5 n1:6 8.929e+01
R7 n1:6 n1:7 8.929e+01
R8 n1:7 n1:8 8.929e+01
R9 n1:8 n1:9 8.929e+01
R10 n1:9 u2/A 8.929e+01
C1 n1:1 0 8.474e-15
C2 n1:2 0 8.474e-15
C3 n1:3 0 8.474e-15
C4 n1:4 0 8.474e-15
C5 n1:5 0 8.474e-15
C6 n1:6 0 8.474e-15
C7 n1:7 0 8.474e-15
C8 n1:8 0 8.474e-15
C9 n1:9 0 8.474e-15
C10 u1/Y 0 4.237e-15
C11 u2/A 0 4.237e-15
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
R1 u2/Y n2:1 4.464e+00
R2 n2:1 n2:2 4.464e+00
R3 n2:2 n2:3 4.464e+00
R4 n2:3 n2:4 4.464e+00
R5 n2:4 n2:5 4.464e+00
R6 n2:5 n2:6 4.464e+00
R7 n2:6 n2:7 4.464e+00
R8 n2:7 n2:8 4.464e+00
R9 n2:8 n2:9 4.464e+00
R10 n2:9 u3/A 4.464e+00
C1 n2:1 0 4.237e-16
C2 n2:2 0 4.237e-16
C3 n2:3 0 4.237e-16
C4 n2:4 0 4.237e-16
C5 n2:5 0 4.237e-16
C6 n2:6 0 4.237e-16
C7 n2:7 0 4.237e-16
C8 n2:8 0 4.237e-16
C9 n2:9 0 4.237e-16
C10 u2/Y 0 2.119e-16
C11 u3/A 0 2.119e-16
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
R1 u3/Y n3:1 4.464e+00
R2 n3:1 n3:2 4.464e+00
R3 n3:2 n3:3 4.464e+00
R4 n3:3 n3:4 4.464e+00
R5 n3:4 n3:5 4.464e+00
R6 n3:5 n3:6 4.464e+00
R7 n3:6 n3:7 4.464e+00
R8 n3:7 n3:8 4.464e+00
R9 n3:8 n3:9 4.464e+00
R10 n3:9 u4/A 4.464e+00
C1 n3:1 0 4.237e-16
C2 n3:2 0 4.237e-16
C3 n3:3 0 4.237e-16
C4 n3:4 0 4.237e-16
C5 n3:5 0 4.237e-16
C6 n3:6 0 4.237e-16
C7 n3:7 0 4.237e-16
C8 n3:8 0 4.237e-16
C9 n3:9 0 4.237e-16
C10 u3/Y 0 2.119e-16
C11 u4/A 0 2.119e-16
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
R1 u4/Y out:1 4.464e+00
R2 out:1 out:2 4.464e+00
R3 out:2 out:3 4.464e+00
R4 out:3 out:4 4.464e+00
R5 out:4 out:5 4.464e+00
R6 out:5 out:6 4.464e+00
R7 out:6 out:7 4.464e+00
R8 out:7 out:8 4.464e+00
R9 out:8 out:9 4.464e+00
R10 out:9 out 4.464e+00
C1 out 0 2.119e-16
C2 out:1 0 4.237e-16
C3 out:2 0 4.237e-16
C4 out:3 0 4.237e-16
C5 out:4 0 4.237e-16
C6 out:5 0 4.237e-16
C7 out:6 0 4.237e-16
C8 out:7 0 4.237e-16
C9 out:8 0 4.237e-16
C10 out:9 0 4.237e-16
C11 u4/Y 0 2.119e-16
.ends

.end
