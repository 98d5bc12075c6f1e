* Path from loop_in ^ to loop_out v
.include "models.sp"
.include "rise_1.subckt"
.tran 1e-13 1.88e-10

.print tran v(loop_in) v(u1/A) v(u1/Y) v(u2/A) v(u2/Y) v(u3/A) v(u3/Y) v(u4/A) v(u4/Y) v(u5/A) v(u5/Y) v(loop_out)

**************
* Input source
**************

v1 loop_in 0 pwl(
+0.000e+00 0.000e+00
+3.713e-11 1.200e+00
+1.883e-10 1.200e+00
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
* Net has no parasitics.
R1 u1/Y u2/A 1.000e-04
.ends

.subckt stage3 u2/A u2/Y u3/A
* Gate u2 A -> Y
xu2 u2/Y u2/A u2/VDD u2/VSS sg13g2_inv_4
v1 u2/VDD 0 1.200
v2 u2/VSS 0 0.000

* Load pins
* Net n2
* Net has no parasitics.
R1 u2/Y u3/A 1.000e-04
.ends

.subckt stage4 u3/A u3/Y u4/A
* Gate u3 A -> Y
xu3 u3/Y u3/A u3/VDD u3/VSS sg13g2_inv_4
v1 u3/VDD 0 1.200
v2 u3/VSS 0 0.000

* Load pins
* Net n3
* Net has no parasitics.
R1 u3/Y u4/A 1.000e-04
.ends

.subckt stage5 u4/A u4/Y u5/A
* Gate u4 A -> Y
xu4 u4/Y u4/A u4/VDD u4/VSS sg13g2_inv_4
v1 u4/VDD 0 1.200
v2 u4/VSS 0 0.000

* Load pins
* Net n4
* Net has no parasitics.
R1 u4/Y u5/A 1.000e-04
.ends

.subckt stage6 u5/A u5/Y loop_out
* Gate u5 A -> Y
xu5 u5/Y u5/A u5/VDD u5/VSS sg13g2_inv_4
v1 u5/VDD 0 1.200
v2 u5/VSS 0 0.000

* Load pins
* Net loop_out
* Net has no parasitics.
R1 u5/Y loop_out 1.000e-04
.ends

.end
