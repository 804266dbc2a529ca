* pesto_einvtg_1: tri-state inverter built as an inverter followed by a transmission gate,
* Z = !A while TE is high, else high impedance (Lecture 6: Pass-transistor logic, section 2.3)

.subckt pesto_einvtg_1 A TE VGND VNB VPB VPWR Z
* TE inverter
XN0 TE_B TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 TE_B TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* inverter from A to X
XN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* transmission gate from X to Z, on while TE is high
XN2 Z TE X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 Z TE_B X VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
