# Output functions in Liberty syntax; a cell with none carries area only
function eg_inv_1   Y    {!A}
function eg_nand2_1 Y    {!(A&B)}
function eg_tiel_1  L_LO {0}

# Cells without logic, each with its role in a placed block
physical eg_tap     tap
physical eg_fill_1  fill

# Cells not drawn yet, which the build leaves out and signoff judges on their schematic
schematic eg_rhllat_1
