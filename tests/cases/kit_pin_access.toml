# Every signal pin that block/kit_pin_access.py compares, with the disagreements of the router's pin
# access and the access check in N and FS, or an empty string where they agree. The script writes it
# as build/kit_pin_access/kit_pin_access.toml.

[sky130_fd_sc_hd__a211o_2]
A1 = ""
A2 = ""
B1 = "sky130_fd_sc_hd__a211o_2 N B1: the router reached it at (2.990, 1.190) um and the audit finds no point; sky130_fd_sc_hd__a211o_2 N B1: the router uses the track crossing (2.990, 1.190) um, which the audit refuses; sky130_fd_sc_hd__a211o_2 FS B1: the router reached it at (2.990, 1.530) um and the audit finds no point; sky130_fd_sc_hd__a211o_2 FS B1: the router uses the track crossing (2.990, 1.530) um, which the audit refuses"
C1 = ""
X = ""

[sky130_fd_sc_hd__a221oi_1]
A1 = ""
A2 = "sky130_fd_sc_hd__a221oi_1 N A2: the router reached it at (2.530, 1.190) um and the audit finds no point; sky130_fd_sc_hd__a221oi_1 N A2: the router uses the track crossing (2.530, 1.190) um, which the audit refuses; sky130_fd_sc_hd__a221oi_1 FS A2: the router reached it at (2.530, 1.530) um and the audit finds no point; sky130_fd_sc_hd__a221oi_1 FS A2: the router uses the track crossing (2.530, 1.530) um, which the audit refuses"
B1 = ""
B2 = "sky130_fd_sc_hd__a221oi_1 N B2: the router reached it at (0.690, 1.190) um and the audit finds no point; sky130_fd_sc_hd__a221oi_1 N B2: the router uses the track crossing (0.690, 1.190) um, which the audit refuses; sky130_fd_sc_hd__a221oi_1 FS B2: the router reached it at (0.690, 1.530) um and the audit finds no point; sky130_fd_sc_hd__a221oi_1 FS B2: the router uses the track crossing (0.690, 1.530) um, which the audit refuses"
C1 = ""
Y = "sky130_fd_sc_hd__a221oi_1 N Y: the router uses the track crossing (0.230, 0.510) um, which the audit refuses; sky130_fd_sc_hd__a221oi_1 N Y: the router uses the track crossing (0.230, 1.870) um, which the audit refuses; sky130_fd_sc_hd__a221oi_1 N Y: the router uses the track crossing (0.230, 2.210) um, which the audit refuses; sky130_fd_sc_hd__a221oi_1 N Y: the router uses the track crossing (2.990, 1.530) um, which the audit refuses; sky130_fd_sc_hd__a221oi_1 FS Y: the router uses the track crossing (0.230, 0.510) um, which the audit refuses; sky130_fd_sc_hd__a221oi_1 FS Y: the router uses the track crossing (0.230, 0.850) um, which the audit refuses; sky130_fd_sc_hd__a221oi_1 FS Y: the router uses the track crossing (0.230, 2.210) um, which the audit refuses; sky130_fd_sc_hd__a221oi_1 FS Y: the router uses the track crossing (2.990, 1.190) um, which the audit refuses"

[sky130_fd_sc_hd__mux4_1]
A0 = ""
A1 = "sky130_fd_sc_hd__mux4_1 N A1: the router reached it at (0.230, 1.190) um and the audit finds no point; sky130_fd_sc_hd__mux4_1 N A1: the router uses the track crossing (0.230, 1.190) um, which the audit refuses; sky130_fd_sc_hd__mux4_1 N A1: the router uses the track crossing (0.230, 1.530) um, which the audit refuses; sky130_fd_sc_hd__mux4_1 FS A1: the router reached it at (0.230, 1.190) um and the audit finds no point; sky130_fd_sc_hd__mux4_1 FS A1: the router uses the track crossing (0.230, 1.190) um, which the audit refuses; sky130_fd_sc_hd__mux4_1 FS A1: the router uses the track crossing (0.230, 1.530) um, which the audit refuses"
A2 = "sky130_fd_sc_hd__mux4_1 N A2: the router reached it at (5.520, 1.190) um and the audit finds no point; sky130_fd_sc_hd__mux4_1 FS A2: the router reached it at (5.520, 1.190) um and the audit finds no point"
A3 = "sky130_fd_sc_hd__mux4_1 N A3: the router reached it at (4.830, 1.190) um and the audit finds no point; sky130_fd_sc_hd__mux4_1 N A3: the router uses the track crossing (4.830, 1.190) um, which the audit refuses; sky130_fd_sc_hd__mux4_1 N A3: the router uses the track crossing (4.830, 1.530) um, which the audit refuses; sky130_fd_sc_hd__mux4_1 FS A3: the router reached it at (4.830, 1.190) um and the audit finds no point; sky130_fd_sc_hd__mux4_1 FS A3: the router uses the track crossing (4.830, 1.190) um, which the audit refuses; sky130_fd_sc_hd__mux4_1 FS A3: the router uses the track crossing (4.830, 1.530) um, which the audit refuses"
S0 = ""
S1 = ""
X = ""

[sky130_fd_sc_hd__fa_2]
A = ""
B = ""
CIN = "sky130_fd_sc_hd__fa_2 N CIN: the router reached it at (5.755, 1.870) um and the audit finds no point; sky130_fd_sc_hd__fa_2 FS CIN: the router reached it at (5.755, 0.850) um and the audit finds no point"
COUT = "sky130_fd_sc_hd__fa_2 N COUT: the router uses the track crossing (0.230, 1.530) um, which the audit refuses; sky130_fd_sc_hd__fa_2 FS COUT: the router uses the track crossing (0.230, 1.190) um, which the audit refuses"
SUM = "sky130_fd_sc_hd__fa_2 N SUM: the router uses the track crossing (7.590, 1.530) um, which the audit refuses; sky130_fd_sc_hd__fa_2 N SUM: the router uses the track crossing (8.050, 0.850) um, which the audit refuses; sky130_fd_sc_hd__fa_2 N SUM: the router uses the track crossing (8.050, 1.530) um, which the audit refuses; sky130_fd_sc_hd__fa_2 FS SUM: the router uses the track crossing (7.590, 1.190) um, which the audit refuses; sky130_fd_sc_hd__fa_2 FS SUM: the router uses the track crossing (8.050, 1.190) um, which the audit refuses; sky130_fd_sc_hd__fa_2 FS SUM: the router uses the track crossing (8.050, 1.870) um, which the audit refuses"

[sky130_fd_sc_hd__a2111oi_2]
A1 = "sky130_fd_sc_hd__a2111oi_2 N A1: the router uses the track crossing (5.290, 1.190) um, which the audit refuses; sky130_fd_sc_hd__a2111oi_2 N A1: the router uses the track crossing (5.290, 1.530) um, which the audit refuses; sky130_fd_sc_hd__a2111oi_2 FS A1: the router uses the track crossing (5.290, 1.190) um, which the audit refuses; sky130_fd_sc_hd__a2111oi_2 FS A1: the router uses the track crossing (5.290, 1.530) um, which the audit refuses"
A2 = ""
B1 = ""
C1 = ""
D1 = ""
Y = "sky130_fd_sc_hd__a2111oi_2 N Y: the router uses the track crossing (5.290, 0.510) um, which the audit refuses; sky130_fd_sc_hd__a2111oi_2 FS Y: the router uses the track crossing (5.290, 2.210) um, which the audit refuses"

[sky130_fd_sc_hd__a32oi_1]
A1 = ""
A2 = ""
A3 = ""
B1 = ""
B2 = ""
Y = "sky130_fd_sc_hd__a32oi_1 N Y: the router uses the track crossing (1.150, 0.510) um, which the audit refuses; sky130_fd_sc_hd__a32oi_1 FS Y: the router uses the track crossing (1.150, 2.210) um, which the audit refuses"

[sky130_fd_sc_hd__nor4_2]
A = "sky130_fd_sc_hd__nor4_2 N A: the router uses the track crossing (0.230, 1.190) um, which the audit refuses; sky130_fd_sc_hd__nor4_2 FS A: the router uses the track crossing (0.230, 1.530) um, which the audit refuses"
B = ""
C = ""
D = "sky130_fd_sc_hd__nor4_2 N D: the router uses the track crossing (3.910, 1.190) um, which the audit refuses; sky130_fd_sc_hd__nor4_2 FS D: the router uses the track crossing (3.910, 1.530) um, which the audit refuses"
Y = ""

[sky130_fd_sc_hd__dfrbp_1]
D = ""
Q = "sky130_fd_sc_hd__dfrbp_1 N Q: the router reached it at (8.740, 1.190) um and the audit finds no point; sky130_fd_sc_hd__dfrbp_1 FS Q: the router reached it at (8.740, 0.510) um and the audit finds no point"
Q_N = ""
RESET_B = ""
CLK = ""

[sky130_fd_sc_hd__edfxbp_1]
D = "sky130_fd_sc_hd__edfxbp_1 N D: the router reached it at (1.840, 0.850) um and the audit finds no point; sky130_fd_sc_hd__edfxbp_1 FS D: the router reached it at (1.840, 1.530) um and the audit finds no point"
DE = "sky130_fd_sc_hd__edfxbp_1 N DE: the router reached it at (2.300, 0.850) um and the audit finds no point; sky130_fd_sc_hd__edfxbp_1 FS DE: the router reached it at (2.300, 1.870) um and the audit finds no point"
Q = "sky130_fd_sc_hd__edfxbp_1 N Q: the router reached it at (11.270, 1.190) um and the audit finds no point; sky130_fd_sc_hd__edfxbp_1 N Q: the router uses the track crossing (11.270, 1.190) um, which the audit refuses; sky130_fd_sc_hd__edfxbp_1 FS Q: the router reached it at (11.270, 1.530) um and the audit finds no point; sky130_fd_sc_hd__edfxbp_1 FS Q: the router uses the track crossing (11.270, 1.530) um, which the audit refuses"
Q_N = "sky130_fd_sc_hd__edfxbp_1 N Q_N: the router reached it at (9.430, 1.190) um and the audit finds no point; sky130_fd_sc_hd__edfxbp_1 N Q_N: the router uses the track crossing (9.430, 1.190) um, which the audit refuses; sky130_fd_sc_hd__edfxbp_1 FS Q_N: the router reached it at (9.430, 1.530) um and the audit finds no point; sky130_fd_sc_hd__edfxbp_1 FS Q_N: the router uses the track crossing (9.430, 1.530) um, which the audit refuses"
CLK = ""

[sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1]
A = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 N A: the router reached it at (3.220, 1.190) um and the audit finds no point; sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 FS A: the router reached it at (3.220, 3.910) um and the audit finds no point"
X = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 N X: the router reached it at (5.520, 0.510) um and the audit finds no point; sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 FS X: the router reached it at (5.520, 3.570) um and the audit finds no point"

[sky130_fd_sc_hd__a211oi_4]
A1 = "sky130_fd_sc_hd__a211oi_4 N A1: the router uses the track crossing (2.990, 1.190) um, which the audit refuses; sky130_fd_sc_hd__a211oi_4 FS A1: the router uses the track crossing (2.990, 1.530) um, which the audit refuses"
A2 = ""
B1 = ""
C1 = ""
Y = ""

[sky130_fd_sc_hd__clkinv_16]
A = ""
Y = "sky130_fd_sc_hd__clkinv_16 N Y: the router uses the track crossing (0.690, 1.530) um, which the audit refuses; sky130_fd_sc_hd__clkinv_16 N Y: the router uses the track crossing (1.150, 1.530) um, which the audit refuses; sky130_fd_sc_hd__clkinv_16 N Y: the router uses the track crossing (1.610, 2.210) um, which the audit refuses; sky130_fd_sc_hd__clkinv_16 N Y: the router uses the track crossing (2.530, 0.850) um, which the audit refuses; sky130_fd_sc_hd__clkinv_16 N Y: the router uses the track crossing (8.510, 0.850) um, which the audit refuses; sky130_fd_sc_hd__clkinv_16 N Y: the router uses the track crossing (10.350, 1.530) um, which the audit refuses; sky130_fd_sc_hd__clkinv_16 FS Y: the router uses the track crossing (0.690, 1.190) um, which the audit refuses; sky130_fd_sc_hd__clkinv_16 FS Y: the router uses the track crossing (1.150, 1.190) um, which the audit refuses; sky130_fd_sc_hd__clkinv_16 FS Y: the router uses the track crossing (1.610, 0.510) um, which the audit refuses; sky130_fd_sc_hd__clkinv_16 FS Y: the router uses the track crossing (2.530, 1.870) um, which the audit refuses; sky130_fd_sc_hd__clkinv_16 FS Y: the router uses the track crossing (8.510, 1.870) um, which the audit refuses; sky130_fd_sc_hd__clkinv_16 FS Y: the router uses the track crossing (10.350, 1.190) um, which the audit refuses"

[sky130_fd_sc_hd__buf_1]
A = ""
X = ""

[sky130_fd_sc_hd__inv_1]
A = "sky130_fd_sc_hd__inv_1 N A: the router reached it at (0.460, 1.190) um and the audit finds no point; sky130_fd_sc_hd__inv_1 FS A: the router reached it at (0.460, 1.530) um and the audit finds no point"
Y = "sky130_fd_sc_hd__inv_1 N Y: the router reached it at (0.920, 0.510) um and the audit finds no point; sky130_fd_sc_hd__inv_1 FS Y: the router reached it at (0.920, 0.510) um and the audit finds no point"

[sky130_fd_sc_hd__nand2_1]
A = ""
B = ""
Y = "sky130_fd_sc_hd__nand2_1 N Y: the router uses the track crossing (0.690, 0.850) um, which the audit refuses; sky130_fd_sc_hd__nand2_1 N Y: the router uses the track crossing (0.690, 1.530) um, which the audit refuses; sky130_fd_sc_hd__nand2_1 FS Y: the router uses the track crossing (0.690, 1.190) um, which the audit refuses; sky130_fd_sc_hd__nand2_1 FS Y: the router uses the track crossing (0.690, 1.870) um, which the audit refuses"

[sky130_fd_sc_hd__a21oi_1]
A1 = ""
A2 = ""
B1 = ""
Y = ""

[sky130_fd_sc_hd__ebufn_2]
A = ""
TE_B = ""
Z = ""

[sky130_fd_sc_hd__dfxtp_1]
D = "sky130_fd_sc_hd__dfxtp_1 N D: the router reached it at (1.510, 0.850) um and the audit finds no point; sky130_fd_sc_hd__dfxtp_1 FS D: the router reached it at (1.510, 1.530) um and the audit finds no point"
Q = ""
CLK = ""

[sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4]
A = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 N A: the router reached it at (3.220, 1.190) um and the audit finds no point; sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 FS A: the router reached it at (3.220, 3.910) um and the audit finds no point"
X = ""

[sky130_fd_sc_hd__xor3_1]
A = ""
B = ""
C = ""
X = ""

[sky130_fd_sc_hd__mux2_1]
A0 = "sky130_fd_sc_hd__mux2_1 N A0: the router reached it at (2.070, 0.510) um and the audit finds no point; sky130_fd_sc_hd__mux2_1 N A0: the router uses the track crossing (2.070, 0.510) um, which the audit refuses; sky130_fd_sc_hd__mux2_1 N A0: the router uses the track crossing (2.070, 0.850) um, which the audit refuses; sky130_fd_sc_hd__mux2_1 N A0: the router uses the track crossing (2.070, 1.190) um, which the audit refuses; sky130_fd_sc_hd__mux2_1 FS A0: the router reached it at (2.070, 1.530) um and the audit finds no point; sky130_fd_sc_hd__mux2_1 FS A0: the router uses the track crossing (2.070, 1.530) um, which the audit refuses; sky130_fd_sc_hd__mux2_1 FS A0: the router uses the track crossing (2.070, 1.870) um, which the audit refuses; sky130_fd_sc_hd__mux2_1 FS A0: the router uses the track crossing (2.070, 2.210) um, which the audit refuses"
A1 = ""
S = ""
X = ""

[sky130_fd_sc_hd__maj3_1]
A = "sky130_fd_sc_hd__maj3_1 N A: the router reached it at (0.690, 1.190) um and the audit finds no point; sky130_fd_sc_hd__maj3_1 N A: the router uses the track crossing (0.690, 1.190) um, which the audit refuses; sky130_fd_sc_hd__maj3_1 N A: the router uses the track crossing (0.690, 1.530) um, which the audit refuses; sky130_fd_sc_hd__maj3_1 N A: the router uses the track crossing (0.690, 1.870) um, which the audit refuses; sky130_fd_sc_hd__maj3_1 N A: the router uses the track crossing (0.690, 2.210) um, which the audit refuses; sky130_fd_sc_hd__maj3_1 FS A: the router reached it at (0.690, 0.510) um and the audit finds no point; sky130_fd_sc_hd__maj3_1 FS A: the router uses the track crossing (0.690, 0.510) um, which the audit refuses; sky130_fd_sc_hd__maj3_1 FS A: the router uses the track crossing (0.690, 0.850) um, which the audit refuses; sky130_fd_sc_hd__maj3_1 FS A: the router uses the track crossing (0.690, 1.190) um, which the audit refuses; sky130_fd_sc_hd__maj3_1 FS A: the router uses the track crossing (0.690, 1.530) um, which the audit refuses"
B = ""
C = ""
X = "sky130_fd_sc_hd__maj3_1 N X: the router uses the track crossing (3.450, 0.850) um, which the audit refuses; sky130_fd_sc_hd__maj3_1 N X: the router uses the track crossing (3.450, 1.530) um, which the audit refuses; sky130_fd_sc_hd__maj3_1 FS X: the router uses the track crossing (3.450, 1.190) um, which the audit refuses; sky130_fd_sc_hd__maj3_1 FS X: the router uses the track crossing (3.450, 1.870) um, which the audit refuses"

[sky130_fd_sc_hd__or2_2]
A = ""
B = "sky130_fd_sc_hd__or2_2 N B: the router reached it at (0.230, 0.850) um and the audit finds no point; sky130_fd_sc_hd__or2_2 N B: the router uses the track crossing (0.230, 0.850) um, which the audit refuses; sky130_fd_sc_hd__or2_2 N B: the router uses the track crossing (0.230, 1.190) um, which the audit refuses; sky130_fd_sc_hd__or2_2 FS B: the router reached it at (0.230, 1.530) um and the audit finds no point; sky130_fd_sc_hd__or2_2 FS B: the router uses the track crossing (0.230, 1.530) um, which the audit refuses; sky130_fd_sc_hd__or2_2 FS B: the router uses the track crossing (0.230, 1.870) um, which the audit refuses"
X = ""

[sky130_fd_sc_hd__a222oi_1]
A1 = "sky130_fd_sc_hd__a222oi_1 N A1: the router reached it at (2.760, 1.190) um and the audit finds no point; sky130_fd_sc_hd__a222oi_1 FS A1: the router reached it at (2.760, 1.530) um and the audit finds no point"
A2 = "sky130_fd_sc_hd__a222oi_1 N A2: the router reached it at (3.220, 1.190) um and the audit finds no point; sky130_fd_sc_hd__a222oi_1 FS A2: the router reached it at (3.220, 1.530) um and the audit finds no point"
B1 = "sky130_fd_sc_hd__a222oi_1 N B1: the router reached it at (2.300, 1.190) um and the audit finds no point; sky130_fd_sc_hd__a222oi_1 FS B1: the router reached it at (2.300, 1.530) um and the audit finds no point"
B2 = "sky130_fd_sc_hd__a222oi_1 N B2: the router reached it at (1.840, 1.190) um and the audit finds no point; sky130_fd_sc_hd__a222oi_1 FS B2: the router reached it at (1.840, 1.530) um and the audit finds no point"
C1 = ""
C2 = "sky130_fd_sc_hd__a222oi_1 N C2: the router reached it at (0.920, 1.190) um and the audit finds no point; sky130_fd_sc_hd__a222oi_1 FS C2: the router reached it at (0.920, 1.530) um and the audit finds no point"
Y = ""

[sky130_fd_sc_hd__o2bb2a_1]
A1_N = "sky130_fd_sc_hd__o2bb2a_1 N A1_N: the router reached it at (0.920, 1.190) um and the audit finds no point; sky130_fd_sc_hd__o2bb2a_1 FS A1_N: the router reached it at (0.920, 1.530) um and the audit finds no point"
A2_N = "sky130_fd_sc_hd__o2bb2a_1 N A2_N: the router reached it at (1.150, 0.510) um and the audit finds no point; sky130_fd_sc_hd__o2bb2a_1 N A2_N: the router uses the track crossing (1.150, 0.510) um, which the audit refuses; sky130_fd_sc_hd__o2bb2a_1 FS A2_N: the router reached it at (1.150, 2.210) um and the audit finds no point; sky130_fd_sc_hd__o2bb2a_1 FS A2_N: the router uses the track crossing (1.150, 2.210) um, which the audit refuses"
B1 = ""
B2 = ""
X = "sky130_fd_sc_hd__o2bb2a_1 N X: the router uses the track crossing (0.230, 1.870) um, which the audit refuses; sky130_fd_sc_hd__o2bb2a_1 FS X: the router uses the track crossing (0.230, 0.850) um, which the audit refuses"

[sky130_fd_sc_hs__mux2_2]
A0 = ""
A1 = ""
S = "sky130_fd_sc_hs__mux2_2 N S: the router uses the track crossing (3.120, 1.295) um, which the audit refuses; sky130_fd_sc_hs__mux2_2 FS S: the router uses the track crossing (3.120, 2.035) um, which the audit refuses"
X = ""

[sky130_fd_sc_hs__buf_16]
A = ""
X = ""

[sky130_fd_sc_hs__xor3_1]
A = ""
B = "sky130_fd_sc_hs__xor3_1 N B: the router reached it at (5.040, 1.295) um and the audit finds no point; sky130_fd_sc_hs__xor3_1 N B: the router uses the track crossing (5.040, 1.295) um, which the audit refuses; sky130_fd_sc_hs__xor3_1 FS B: the router reached it at (5.040, 2.035) um and the audit finds no point; sky130_fd_sc_hs__xor3_1 FS B: the router uses the track crossing (5.040, 2.035) um, which the audit refuses"
C = ""
X = ""
