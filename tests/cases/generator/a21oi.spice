* an AND-OR-invert gate, Y = !((A1 & A2) | B1), with 0.65 um nfets and 1.0 um hvt pfets
.subckt a21oi A1 A2 B1 VGND VNB VPB VPWR Y
XN0 Y A1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 P1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP1 P1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 Y B1 P1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
