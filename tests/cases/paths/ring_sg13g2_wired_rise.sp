* Path from loop_in ^ to loop_out v
.include "models.sp"
.include "rise_1.subckt"
.tran 1e-13 1.74e-10

.print tran v(loop_in) v(u1/A) v(u1/Y) v(u2/A) v(u2/Y) v(u3/A) v(u3/Y) v(u4/A) v(u4/Y) v(u5/A) v(u5/Y) v(loop_out)

**************
* Input source
**************

v1 loop_in 0 pwl(
+0.000e+00 0.000e+00
+3.303e-11 1.200e+00
+1.742e-10 1.200e+00
+)

*****************
* Stage instances
*****************

xstage1 loop_in u1/A stage1
xstage2 u1/A u1/Y u2/A stage2
xstage3 u2/A u2/Y u3/A stage3
xstage4 u3/A u3/Y u4/A stage4
xstage5 u4/A u4/Y u5/A stage5
xstage6 u5/A u5/Y loop_out stage6

***************
* Stage subckts
***************

.subckt stage1 loop_in u1/A
* Net loop_in
* Net has no parasitics.
R1 loop_in u1/A 1.000e-04
.ends

.subckt stage2 u1/A u1/Y u2/A
* Gate u1 A -> Y
xu1 u1/Y u1/A u1/VDD u1/VSS sg13g2_inv_4
v1 u1/VDD 0 1.200
v2 u1/VSS 0 0.000

* Load pins
* Net n1
R1 u1/Y n1:1 4.219e+00
R2 n1:1 n1:2 4.219e+00
R3 n1:2 n1:3 4.219e+00
R4 n1:3 n1:4 4.219e+00
R5 n1:4 n1:5 4.219e+00
R6 n1:5 n1:6 4.219e+00
R7 n1:6 n1:7 4.219e+00
R8 n1:7 n1:8 4.219e+00
R9 n1:8 n1:9 4.219e+00
R10 n1:9 u2/A 4.219e+00
C1 n1:1 0 3.439e-16
C2 n1:2 0 3.439e-16
C3 n1:3 0 3.439e-16
C4 n1:4 0 3.439e-16
C5 n1:5 0 3.439e-16
C6 n1:6 0 3.439e-16
C7 n1:7 0 3.439e-16
C8 n1:8 0 3.439e-16
C9 n1:9 0 3.439e-16
C10 u1/Y 0 1.720e-16
C11 u2/A 0 1.720e-16
.ends

.subckt stage3 u2/A u2/Y u3/A
* Gate u2 A -> Y
xu2 u2/Y u2/A u2/VDD u2/VSS sg13g2_inv_4
v1 u2/VDD 0 1.200
v2 u2/VSS 0 0.000

* Load pins
* Net n2
R1 u2/Y n2:1 4.219e+00
R2 n2:1 n2:2 4.219e+00
R3 n2:2 n2:3 4.219e+00
R4 n2:3 n2:4 4.219e+00
R5 n2:4 n2:5 4.219e+00
R6 n2:5 n2:6 4.219e+00
R7 n2:6 n2:7 4.219e+00
R8 n2:7 n2:8 4.219e+00
R9 n2:8 n2:9 4.219e+00
R10 n2:9 u3/A 4.219e+00
C1 n2:1 0 3.439e-16
C2 n2:2 0 3.439e-16
C3 n2:3 0 3.439e-16
C4 n2:4 0 3.439e-16
C5 n2:5 0 3.439e-16
C6 n2:6 0 3.439e-16
C7 n2:7 0 3.439e-16
C8 n2:8 0 3.439e-16
C9 n2:9 0 3.439e-16
C10 u2/Y 0 1.720e-16
C11 u3/A 0 1.720e-16
.ends

.subckt stage4 u3/A u3/Y u4/A
* Gate u3 A -> Y
xu3 u3/Y u3/A u3/VDD u3/VSS sg13g2_inv_4
v1 u3/VDD 0 1.200
v2 u3/VSS 0 0.000

* Load pins
* Net n3
R1 u3/Y n3:1 4.219e+00
R2 n3:1 n3:2 4.219e+00
R3 n3:2 n3:3 4.219e+00
R4 n3:3 n3:4 4.219e+00
R5 n3:4 n3:5 4.219e+00
R6 n3:5 n3:6 4.219e+00
R7 n3:6 n3:7 4.219e+00
R8 n3:7 n3:8 4.219e+00
R9 n3:8 n3:9 4.219e+00
R10 n3:9 u4/A 4.219e+00
C1 n3:1 0 3.439e-16
C2 n3:2 0 3.439e-16
C3 n3:3 0 3.439e-16
C4 n3:4 0 3.439e-16
C5 n3:5 0 3.439e-16
C6 n3:6 0 3.439e-16
C7 n3:7 0 3.439e-16
C8 n3:8 0 3.439e-16
C9 n3:9 0 3.439e-16
C10 u3/Y 0 1.720e-16
C11 u4/A 0 1.720e-16
.ends

.subckt stage5 u4/A u4/Y u5/A
* Gate u4 A -> Y
xu4 u4/Y u4/A u4/VDD u4/VSS sg13g2_inv_4
v1 u4/VDD 0 1.200
v2 u4/VSS 0 0.000

* Load pins
* Net n4
R1 u4/Y n4:1 4.219e+00
R2 n4:1 n4:2 4.219e+00
R3 n4:2 n4:3 4.219e+00
R4 n4:3 n4:4 4.219e+00
R5 n4:4 n4:5 4.219e+00
R6 n4:5 n4:6 4.219e+00
R7 n4:6 n4:7 4.219e+00
R8 n4:7 n4:8 4.219e+00
R9 n4:8 n4:9 4.219e+00
R10 n4:9 u5/A 4.219e+00
C1 n4:1 0 3.439e-16
C2 n4:2 0 3.439e-16
C3 n4:3 0 3.439e-16
C4 n4:4 0 3.439e-16
C5 n4:5 0 3.439e-16
C6 n4:6 0 3.439e-16
C7 n4:7 0 3.439e-16
C8 n4:8 0 3.439e-16
C9 n4:9 0 3.439e-16
C10 u4/Y 0 1.720e-16
C11 u5/A 0 1.720e-16
.ends

.subckt stage6 u5/A u5/Y loop_out
* Gate u5 A -> Y
xu5 u5/Y u5/A u5/VDD u5/VSS sg13g2_inv_4
v1 u5/VDD 0 1.200
v2 u5/VSS 0 0.000

* Load pins
* Net loop_out
R1 u5/Y loop_out:1 4.219e+00
R2 loop_out:1 loop_out:2 4.219e+00
R3 loop_out:2 loop_out:3 4.219e+00
R4 loop_out:3 loop_out:4 4.219e+00
R5 loop_out:4 loop_out:5 4.219e+00
R6 loop_out:5 loop_out:6 4.219e+00
R7 loop_out:6 loop_out:7 4.219e+00
R8 loop_out:7 loop_out:8 4.219e+00
R9 loop_out:8 loop_out:9 4.219e+00
R10 loop_out:9 loop_out 4.219e+00
C1 loop_out 0 1.720e-16
C2 loop_out:1 0 3.439e-16
C3 loop_out:2 0 3.439e-16
C4 loop_out:3 0 3.439e-16
C5 loop_out:4 0 3.439e-16
C6 loop_out:5 0 3.439e-16
C7 loop_out:6 0 3.439e-16
C8 loop_out:7 0 3.439e-16
C9 loop_out:8 0 3.439e-16
C10 loop_out:9 0 3.439e-16
C11 u5/Y 0 1.720e-16
.ends

.end
