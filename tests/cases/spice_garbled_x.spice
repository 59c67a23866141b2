* A device line that ends at its first node
.subckt subcell__inv_1 A VGND VNB VPB VPWR Y
X0 Y
.ends subcell__inv_1
