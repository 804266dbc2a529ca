* Device line without source, body and model
.subckt too_few_fields A Y VGND VNB VPB VPWR
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

XN1 Y A VGND w=0.65 l=0.15
.ends
