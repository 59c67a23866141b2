# Every signal pin that block/kit_pin_access.py compares, with the disagreements of the router's pin
# access and the access check in N and FS, or an empty string where they agree. The script writes it
# as build/kit_pin_access/kit_pin_access.toml.

[sky130_fd_sc_hd__a211o_2]
A1 = ""
A2 = ""
B1 = ""
C1 = ""
X = ""

[sky130_fd_sc_hd__a221oi_1]
A1 = ""
A2 = ""
B1 = ""
B2 = ""
C1 = ""
Y = ""

[sky130_fd_sc_hd__mux4_1]
A0 = ""
A1 = ""
A2 = ""
A3 = ""
S0 = ""
S1 = ""
X = ""

[sky130_fd_sc_hd__fa_2]
A = ""
B = ""
CIN = ""
COUT = ""
SUM = ""

[sky130_fd_sc_hd__a2111oi_2]
A1 = ""
A2 = ""
B1 = ""
C1 = ""
D1 = ""
Y = ""

[sky130_fd_sc_hd__a32oi_1]
A1 = ""
A2 = ""
A3 = ""
B1 = ""
B2 = ""
Y = ""

[sky130_fd_sc_hd__nor4_2]
A = ""
B = ""
C = ""
D = ""
Y = ""

[sky130_fd_sc_hd__dfrbp_1]
D = ""
Q = ""
Q_N = ""
RESET_B = ""
CLK = ""

[sky130_fd_sc_hd__edfxbp_1]
D = ""
DE = ""
Q = ""
Q_N = ""
CLK = ""

[sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1]
A = ""
X = ""

[sky130_fd_sc_hd__a211oi_4]
A1 = ""
A2 = ""
B1 = ""
C1 = ""
Y = ""

[sky130_fd_sc_hd__clkinv_16]
A = ""
Y = ""

[sky130_fd_sc_hd__buf_1]
A = ""
X = ""

[sky130_fd_sc_hd__inv_1]
A = ""
Y = ""

[sky130_fd_sc_hd__nand2_1]
A = ""
B = ""
Y = ""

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
D = ""
Q = ""
CLK = ""

[sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4]
A = ""
X = ""

[sky130_fd_sc_hd__xor3_1]
A = ""
B = ""
C = ""
X = ""

[sky130_fd_sc_hd__mux2_1]
A0 = ""
A1 = ""
S = ""
X = ""

[sky130_fd_sc_hd__maj3_1]
A = ""
B = ""
C = ""
X = ""

[sky130_fd_sc_hd__or2_2]
A = ""
B = ""
X = ""

[sky130_fd_sc_hd__a222oi_1]
A1 = ""
A2 = ""
B1 = ""
B2 = ""
C1 = ""
C2 = ""
Y = ""

[sky130_fd_sc_hd__o2bb2a_1]
A1_N = ""
A2_N = ""
B1 = ""
B2 = ""
X = ""

[sky130_fd_sc_hs__mux2_2]
A0 = ""
A1 = ""
S = ""
X = ""

[sky130_fd_sc_hs__buf_16]
A = ""
X = ""

[sky130_fd_sc_hs__xor3_1]
A = ""
B = "sky130_fd_sc_hs__xor3_1 N B: the router uses the track crossing (5.040, 1.295) um, which the audit refuses; sky130_fd_sc_hs__xor3_1 FS B: the router uses the track crossing (5.040, 2.035) um, which the audit refuses"
C = ""
X = ""
