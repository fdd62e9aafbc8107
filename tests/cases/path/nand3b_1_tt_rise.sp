* Path from path_in ^ to path_out ^
.include "models.spice"
.include "rise.sp_1.subckt"
.tran 1e-13 5.64e-10

.print tran v(path_in) v(s1/A) v(s1/X) v(s2/A) v(s2/Y) v(s3/A_N) v(s3/Y) v(s4/A) v(s4/Y) v(s5/A) v(s5/X) v(path_out)

**************
* Input source
**************

v1 path_in 0 pwl(
+0.000e+00 0.000e+00
+1.667e-10 1.800e+00
+5.635e-10 1.800e+00
+)

*****************
* Stage instances
*****************

xstage1 path_in s1/A stage1
xstage2 s1/A s1/X s2/A stage2
xstage3 s2/A s2/Y s3/A_N stage3
xstage4 s3/A_N s3/Y s4/A stage4
xstage5 s4/A s4/Y s5/A stage5
xstage6 s5/A s5/X path_out stage6

***************
* Stage subckts
***************

.subckt stage1 path_in s1/A
* Net path_in
* Net has no parasitics.
R1 path_in s1/A 1.000e-04
.ends

.subckt stage2 s1/A s1/X s2/A
* Gate s1 A -> X
xs1 s1/A s1/VGND s1/VNB s1/VPB s1/VPWR s1/X sky130_fd_sc_hd__buf_1
v1 s1/VGND 0 0.000
v2 s1/VNB 0 0.000
v3 s1/VPB 0 1.800
v4 s1/VPWR 0 1.800

* Load pins
* Net n1
* Net has no parasitics.
R1 s1/X s2/A 1.000e-04
.ends

.subckt stage3 s2/A s2/Y s3/A_N
* Gate s2 A -> Y
xs2 s2/A s2/VGND s2/VNB s2/VPB s2/VPWR s2/Y sky130_fd_sc_hd__inv_1
v1 s2/VGND 0 0.000
v2 s2/VNB 0 0.000
v3 s2/VPB 0 1.800
v4 s2/VPWR 0 1.800

* Load pins
* Net n2
* Net has no parasitics.
R1 s2/Y s3/A_N 1.000e-04
.ends

.subckt stage4 s3/A_N s3/Y s4/A
* Gate s3 A_N -> Y
xs3 s3/A_N s3/B s3/C s3/VGND s3/VNB s3/VPB s3/VPWR s3/Y sky130_fd_sc_hd__nand3b_1
v1 s3/B 0 1.800
v2 s3/C 0 1.800
v3 s3/VGND 0 0.000
v4 s3/VNB 0 0.000
v5 s3/VPB 0 1.800
v6 s3/VPWR 0 1.800

* Load pins
* Net n3
* Net has no parasitics.
R1 s3/Y s4/A 1.000e-04
.ends

.subckt stage5 s4/A s4/Y s5/A
* Gate s4 A -> Y
xs4 s4/A s4/B s4/VGND s4/VNB s4/VPB s4/VPWR s4/Y sky130_fd_sc_hd__nand2_1
v1 s4/B 0 1.800
v2 s4/VGND 0 0.000
v3 s4/VNB 0 0.000
v4 s4/VPB 0 1.800
v5 s4/VPWR 0 1.800

* Load pins
* Net n4
* Net has no parasitics.
R1 s4/Y s5/A 1.000e-04
.ends

.subckt stage6 s5/A s5/X path_out
* Gate s5 A -> X
xs5 s5/A s5/VGND s5/VNB s5/VPB s5/VPWR s5/X sky130_fd_sc_hd__buf_1
v1 s5/VGND 0 0.000
v2 s5/VNB 0 0.000
v3 s5/VPB 0 1.800
v4 s5/VPWR 0 1.800

* Load pins
* Net path_out
* Net has no parasitics.
R1 s5/X path_out 1.000e-04
.ends

.end
