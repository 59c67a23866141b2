# A specification whose corner names two Liberty files
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
lib = ["lib/subcell__tt_025C_1v80.lib", "lib/other__tt_025C_1v80.lib"]
