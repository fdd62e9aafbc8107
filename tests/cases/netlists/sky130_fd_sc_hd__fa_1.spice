* sky130_fd_sc_hd__fa_1: kit SPICE view, sizes in um, parallel devices merged with m
.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
X0 VGND A a_208_47 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 VGND B a_382_47 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 a_1163_413 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 a_208_413 B a_76_199 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 a_382_413 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 VPWR A a_738_413 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X6 a_76_199 CIN a_382_413 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X7 a_738_413 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X8 a_995_47 CIN a_1091_413 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X9 VPWR B a_382_413 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X10 a_1091_413 B a_1163_413 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X11 VGND A a_738_47 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X12 a_382_47 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X13 VGND B a_738_47 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X14 VPWR a_995_47 SUM VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X15 a_738_47 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X16 a_738_47 a_76_199 a_995_47 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X17 a_76_199 CIN a_382_47 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X18 a_1091_47 B a_1163_47 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X19 a_738_413 a_76_199 a_995_47 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X20 VGND a_995_47 SUM VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X21 VPWR B a_738_413 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X22 a_1163_47 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X23 VPWR A a_208_413 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X24 COUT a_76_199 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X25 COUT a_76_199 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X26 a_208_47 B a_76_199 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X27 a_995_47 CIN a_1091_47 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
