* sky130_fd_sc_hd__o311ai_2: kit SPICE view, sizes in um, parallel devices merged with m
.subckt sky130_fd_sc_hd__o311ai_2 A1 A2 A3 B1 C1 VGND VNB VPB VPWR Y
X0 a_55_47 A3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
X1 a_301_297 A3 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
X2 Y C1 a_729_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
X3 VPWR C1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
X4 a_51_297 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
X6 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
X8 a_729_47 B1 a_55_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
X11 VGND A2 a_55_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
X15 a_301_297 A2 a_51_297 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
X16 a_55_47 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
.ends
