# Floorplan of eghv_ctrl, in sites and rows of eghv_sc
set core_sites 152       ;# 72.96 um, tap columns at 0, 36 and 72 um
set core_rows 8          ;# 30.24 um, four double-height rows
set margin_sites 6       ;# room for the pins around the core
