* Nmos fingers one grid step too wide
.subckt nmos_fingers_655 A Y VGND VNB VPB VPWR
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 nf=2
.ends
