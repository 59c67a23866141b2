* Two cells in one file, with comments, continuation lines and engineering suffixes
.subckt subcell__inv_1 A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 $ pull-down
+ w=0.65 l=0.15
.ends
.SUBCKT subcell__wide_1 A VGND VNB VPB VPWR
+ Y
* the pull-up as two parallel devices
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=150m mult=2
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS subcell__wide_1
