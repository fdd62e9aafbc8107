* sky130_fd_sc_hd__mux2i_1: kit SPICE view, sizes in um, parallel devices merged with m
.subckt sky130_fd_sc_hd__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
X0 a_283_205 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VPWR S a_27_297 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 a_27_297 A0 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 VGND S a_193_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 a_204_297 a_283_205 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 a_27_47 a_283_205 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 a_283_205 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 Y A1 a_204_297 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X8 Y A1 a_193_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X9 a_27_47 A0 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
