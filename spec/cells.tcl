# Output functions in Liberty syntax; a cell with none carries area only
function eg_inv_1   Y    {!A}
function eg_nand2_1 Y    {!(A&B)}
function eg_tiel_1  L_LO {0}

# Cells without logic, each with its role in a placed block
physical eg_tap     tap
physical eg_fill_1  fill

# Drawn storage cells whose timing models come later: laid out, extracted and placed in the
# routed block, but not yet in the Liberty files or the Verilog models
storage eg_rhllat_1
