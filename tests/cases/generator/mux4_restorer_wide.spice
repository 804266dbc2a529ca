* pesto_mux4i_1 with its restorer ten times as wide (7 fingers of 0.6/0.5 um), which holds X above the
* output inverter's threshold against an ideal 0 at tt and ss (make studies, restorer_wide): the cell that
* the restorer_wide fault must draw

.subckt mux4_restorer_wide A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR Y
* select inverters
XN0 S0_B S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 S0_B S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 S1_B S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 S1_B S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* first level, by S0
XN2 X01 S0_B A0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 X01 S0 A1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 X23 S0_B A2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 X23 S0 A3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* second level, by S1
XN6 X S1_B X01 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN7 X S1 X23 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* output inverter and restorer
XN8 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP8 Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
XR0 X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=4.2 l=0.5 nf=7
.ends
