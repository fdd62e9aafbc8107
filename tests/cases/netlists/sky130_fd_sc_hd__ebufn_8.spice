* sky130_fd_sc_hd__ebufn_8: kit SPICE view, sizes in um, parallel devices merged with m
.subckt sky130_fd_sc_hd__ebufn_8 A TE_B VGND VNB VPB VPWR Z
X0 a_407_309 a_116_47 Z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=8
X1 VPWR TE_B a_407_309 VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15 m=8
X2 a_455_47 a_116_47 Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8
X8 VGND a_301_47 a_455_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8
X14 a_116_47 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
X17 VPWR A a_116_47 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
X27 VPWR TE_B a_301_47 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X28 VGND TE_B a_301_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
