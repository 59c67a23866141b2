* GDI MUX with an lvt pass pfet of L 0.35 and an hvt keeper of L 1.0 on M, as in the plan's table of
* hold levels. The off pass pfet leaks from input B into input C in the state A=1 B=1 C=0.
.subckt subcell__carrymux_1 A B C VGND VNB VPB VPWR X
XPP M A B VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
XNP M A C VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPK M MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XPI MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XNI MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO X MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNO X MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
