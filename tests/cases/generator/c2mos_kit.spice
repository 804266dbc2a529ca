* a clocked tri-state inverter with the widths of sky130_fd_sc_hd__einvp_1: TE outside, A next to Z,
* 0.65 and 1.0 um stack devices, 0.15 um gates and a 0.42 um TE inverter
.subckt c2mos_kit A TE VGND VNB VPB VPWR Z
XN0 TE_B TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 TE_B TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 N1 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Z A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 P1 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 Z A P1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
