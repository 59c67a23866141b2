# A specification whose second corner has no temperature
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
lib = ["lib/subcell__tt_025C_1v80.lib"]

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6
lib = ["lib/subcell__ss_100C_1v60.lib"]
