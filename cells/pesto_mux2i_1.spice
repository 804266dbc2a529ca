* pesto_mux2i_1: inverting transmission-gate multiplexer, Y = !(S ? A1 : A0)

.subckt pesto_mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
* select inverter
XN0 S_B S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 S_B S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* A0 to X while S is low
XN1 X S_B A0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 X S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* A1 to X while S is high
XN2 X S A1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 X S_B A1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* output inverter
XN3 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
