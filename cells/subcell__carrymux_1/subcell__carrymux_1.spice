* subcell__carrymux_1: X = A ? C : B
* GDI MUX (G = A, P = B, N = C) with a keeper on the GDI node M and a restoring output stage.
.subckt subcell__carrymux_1 A B C VGND VNB VPB VPWR X
* GDI MUX
XPP M A B VPB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.0
XNP M A C VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* KEEPER, TWO STACKED DEVICES A SIDE
XPK1 M MB KP VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4.0
XPK2 KP MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4.0
XNK1 M MB KN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
XNK2 KN MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
* RESTORING INVERTER
XPI MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XNI MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* OUTPUT
XPO X MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNO X MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
