* A carry of two GDI nodes, read by the tests and not simulated. X = A ^ B by a GDI XOR (G = A, P = B,
* N = !B), and M = X ? C : A by a GDI MUX whose gates are on X, restored by two inverters to Y.
.subckt gdi_two_nodes_1 A B C VGND VNB VPB VPWR Y
XPX X A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNX X A BB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPB BB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNB BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM M X A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNM M X C VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNI MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO Y MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNO Y MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
