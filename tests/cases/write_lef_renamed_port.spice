* subcell__inv_1 with its output port named Z while the layout labels Y
.subckt subcell__inv_1 A VGND VNB VPB VPWR Z
XP Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
