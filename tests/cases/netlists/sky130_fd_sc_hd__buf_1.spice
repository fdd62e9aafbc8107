* sky130_fd_sc_hd__buf_1: kit SPICE view, sizes in um, parallel devices merged with m
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47 X VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X1 a_27_47 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X2 a_27_47 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X3 VPWR a_27_47 X VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
