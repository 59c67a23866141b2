* A capacitor whose value is written with a decimal comma
.subckt subcell__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 A Y 1,5e-16
.ends subcell__inv_1
