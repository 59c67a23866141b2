* A device with no w
.subckt subcell__inv_1 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15
.ends
