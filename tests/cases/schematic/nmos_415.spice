* Nmos one grid step narrower than the row allows
.subckt nmos_415 A Y VGND VNB VPB VPWR
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.415 l=0.15
.ends
