* a device line that ends at its first node
.subckt subcell__carrymux_1 A B C VGND VNB VPB VPWR X
XPP M
.ends
