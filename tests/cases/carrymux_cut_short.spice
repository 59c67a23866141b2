* subcell__carrymux_1 cut off before its .ends
.subckt subcell__carrymux_1 A B C VGND VNB VPB VPWR X
XPP M A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XNP M A C VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPI MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
