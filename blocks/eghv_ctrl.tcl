# Floorplan of eghv_ctrl, in sites and rows of eghv_sc
set core_sites 60        ;# 28.80 um
set core_rows 6          ;# 22.68 um
set margin_sites 6       ;# room for the pins around the core
