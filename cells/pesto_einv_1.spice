* pesto_einv_1: clocked (C2MOS) tri-state inverter, Z = !A while TE is high, else high impedance
* A drives the outer devices and TE, TE_B the inner ones, next to Z (Lecture 6: Pass-transistor
* logic, section 2.3). The stack nfets are long, but the stack is not balanced against its
* single-finger hvt pfets.

.subckt pesto_einv_1 A TE VGND VNB VPB VPWR Z
* TE inverter
XN0 TE_B TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 TE_B TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* stack: A outside, TE and TE_B inside
XN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.4
XN2 Z TE N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.4
XP1 P1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP2 Z TE_B P1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
