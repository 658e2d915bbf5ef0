# SPECIFICATION
kind = "cells"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3 V
temp = 25
lib = ["lib/eghv_typ_3p30V_25C.lib"]

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = 125
lib = ["lib/eghv_slow_3p00V_125C.lib"]
