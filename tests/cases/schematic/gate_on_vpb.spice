* Pmos gate tied to the body port
.subckt gate_on_vpb A Y VGND VNB VPB VPWR
XP1 Y VPB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
