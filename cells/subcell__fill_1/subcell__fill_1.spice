* subcell__fill_1: rails, wells and implants, no device
.subckt subcell__fill_1 VGND VNB VPB VPWR
.ends
