* two nmos in series, wide one on the output side
.subckt series_wide_first A B VGND VNB VPB VPWR Y
XN0 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
