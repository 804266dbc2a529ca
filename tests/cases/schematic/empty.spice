* Subckt without devices
.subckt empty A Y VGND VNB VPB VPWR
.ends
