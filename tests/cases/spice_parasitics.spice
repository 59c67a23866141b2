* An extracted inverter with a capacitor, a capacitor to an inner net and a resistor
.subckt subcell__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 A Y 1.5e-16
C1 y_stub VGND 2e-17
R0 Y y_stub 12.5
.ends subcell__inv_1
