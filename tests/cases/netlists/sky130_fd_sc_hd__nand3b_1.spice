* sky130_fd_sc_hd__nand3b_1: kit SPICE view, sizes in um
.subckt sky130_fd_sc_hd__nand3b_1 A_N B C VGND VNB VPB VPWR Y
X0 a_53_93 A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 a_232_47 B a_316_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 a_53_93 A_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 a_316_47 a_53_93 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 VPWR a_53_93 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X6 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 VGND C a_232_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
