* A mosfet card where only X subcircuit devices are allowed
.subckt subcell__inv_1 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MN Y A VGND VNB nfet w=0.65 l=0.15
.ends
