# A specification that names one corner twice
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
lib = ["lib/subcell__tt_025C_1v80.lib"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.6
temp = 25
lib = ["lib/subcell__tt_025C_1v60.lib"]
