# SPECIFICATION
kind = "cells"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25
lib = ["lib/eghv_typ_3p30V_25C.lib"]

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = 125
lib = ["lib/eghv_slow_3p00V_125C.lib"]

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = -40
lib = ["lib/eghv_fast_3p60V_m40C.lib"]

[[spec]]
name = "rhl_flips"
figure = "upset_rhl.flips"
max = 0
