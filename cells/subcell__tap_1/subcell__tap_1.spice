* subcell__tap_1: nwell to VPWR, substrate to VGND
.subckt subcell__tap_1 VGND VPWR
.ends
