* subcell__carrymux_1: X = A ? C : B
* GDI MUX (G = A, P = B, N = C) whose node M is restored by two assists, then two inverters.
.subckt subcell__carrymux_1 A B C VGND VNB VPB VPWR X
* GDI MUX
XPP M A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNP M A C VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* INPUT INVERTERS
XPA AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNA AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPB BB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNB BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC CB C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNC CB C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* PULL-UP ASSIST, ON WHEN A AND C ARE HIGH
XPU1 M AB KP VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPU2 KP CB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* PULL-DOWN ASSIST, ON WHEN A AND B ARE LOW
XND1 M AB KN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND2 KN BB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* RESTORING INVERTER
XPI MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNI MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* OUTPUT
XPO X MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNO X MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
