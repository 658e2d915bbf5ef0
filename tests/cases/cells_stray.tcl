function eg_inv_1 Y {!A}
set stray 1
