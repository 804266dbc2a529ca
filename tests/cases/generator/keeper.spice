* an inverter whose input is held high by a weak standard-threshold pfet, as
* the MUX4's restorer holds its merge node
.subckt keeper A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XR0 A Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
.ends
