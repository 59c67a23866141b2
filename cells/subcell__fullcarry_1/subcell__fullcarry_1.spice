* subcell__fullcarry_1: COUT = MAJ(A, B, CIN)
* GDI XOR (G = A, P = B, N = BB) on node X, whose restored inverse XB selects CIN or A through a GDI MUX
* (G = XB, P = CIN, N = A) on node M. Each node is restored by two assists, then two inverters.
.subckt subcell__fullcarry_1 A B CIN VGND VNB VPB VPWR COUT
* INPUT INVERTERS
XPA AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNA AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPB BB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNB BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC CB CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNC CB CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* GDI XOR
XPX X A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNX X A BB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XOR PULL-UP ASSIST, ON WHEN A IS HIGH AND B LOW
XPXU1 X AB KXP VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPXU2 KXP B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* XOR PULL-DOWN ASSIST, ON WHEN A AND B ARE LOW
XNXD1 X AB KXN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNXD2 KXN BB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XOR RESTORING INVERTER
XPXI XB X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNXI XB X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* GDI MUX OF THE CARRY
XPM M XB CIN VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNM M XB A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* CARRY PULL-UP ASSIST, ON WHEN A AND B ARE HIGH
XPMU1 M AB KMP VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPMU2 KMP BB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* CARRY PULL-DOWN ASSIST, ON WHEN X IS HIGH AND CIN LOW
XNMD1 M X KMN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNMD2 KMN CB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* RESTORING INVERTER
XPMI MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNMI MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* OUTPUT
XPO COUT MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNO COUT MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
