* sky130_fd_sc_hd__a2bb2o_4: kit SPICE view, sizes in um, parallel devices merged with m
.subckt sky130_fd_sc_hd__a2bb2o_4 A1_N A2_N B1 B2 VGND VNB VPB VPWR X
X0 VGND A2_N a_415_21 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
X1 VGND a_193_47 X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
X2 VGND a_415_21 a_193_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
X3 VPWR a_193_47 X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4
X5 a_193_47 a_415_21 a_27_297 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
X7 a_109_47 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
X10 VGND A1_N a_415_21 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
X12 a_193_47 B2 a_109_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
X13 a_717_297 A1_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
X15 a_27_297 B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
X18 a_415_21 A2_N a_717_297 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
X20 a_27_297 B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
.ends
