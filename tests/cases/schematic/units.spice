* Same widths written with each accepted unit
.SUBCKT units A Y VGND VNB VPB VPWR
MP1 Y A VPWR VPB SKY130_FD_PR__PFET_01V8 W=1000n L=150N m=2
MP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w = 1u l= 0.15u
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w =0.65u l=150n
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=6.5e-1 l=0.15
.ENDS
