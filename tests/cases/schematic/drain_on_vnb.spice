* Nmos drain on the body port
.subckt drain_on_vnb A Y VGND VNB VPB VPWR
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 VNB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
