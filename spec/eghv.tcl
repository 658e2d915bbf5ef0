# Lengths in um on the kit's 5 nm grid unless the name gives the unit

# SITES
value site_width        0.48   ;# Metal2 pitch, one vertical pin track a site
value row_height        3.78   ;# NW.d1 + NW.c1 between the device bands, and the ntap of eg_tap
value dbl_height        7.56   ;# two rows sharing the VDD rail

# RAILS
value rail_width        0.44   ;# M1.e 0.22 to wide metal, kept by a free track beside each rail

# PIN TRACKS
value m1_pitch          0.42   ;# M1.a 0.16 plus M1.b 0.18 with via landing
value m1_offset         0.21   ;# M1.b, half a pitch so that flipped rows stay on track
value m2_pitch          0.48   ;# M1.b with via landing, equal to the site width
value m2_offset         0.24   ;# M1.b, site centres so that mirrored cells stay on track

# DEVICE BANDS
value nmos_bottom       0.30   ;# pSD.j1 0.40 to the ptap implant of a flipped row's eg_tap
value nmos_top          1.06   ;# NW.d1 0.62 below the NWell edge
value well_bottom       1.68   ;# NWell and pSD lower edge, full cell width
value pmos_bottom       2.30   ;# NW.c1 0.62 above the NWell edge
value pmos_top          3.20   ;# pSD.i1 0.40 below the pSD edge
value finger_max        0.90   ;# pSD.i1 and NW.c1 leave this much PMOS band
value psd_top           3.60   ;# Magic grows pSD 0.40 around hv PMOS gates (pSD.i1)
value gate_length       0.45   ;# Gat.a3, applied to both device types

# PLANNED DIFFUSION
# Contacted diffusion reaches this far past the gate in eg_inv_1, whose extracted NMOS has
# as = 0.1095p at w = 0.3u. Schematic simulations give every device the areas it implies.
value diffusion_length  0.365

# TAP CELL
value ntap_bottom       3.63   ;# pSD.d1 0.03 clear of this row's pSD
value ntap_top          3.93   ;# pSD.d1 0.03 clear of the flipped row's pSD
value ptap_bottom       0.19   ;# pSD.b 0.31 to the ptap implant of a flipped row's eg_tap
value ptap_top          0.53   ;# pSD.k 0.25 um2 of implant around a ptap 0.58 um long
value tap_pitch         36.0   ;# LU.a and LU.b allow 20 um to a tie, so half the pitch

# WELL, IMPLANT AND THICK OXIDE BANDS
value nwell_side        0.62   ;# NW.e1 around an ntap at the cell edge
value nwell_over_vdd    0.77   ;# NW.e1 0.62 past the ntap top
value tgo_grow_x        0.27   ;# TGO.a past the outermost diffusion
value tgo_grow_y        0.42   ;# TGO.a 0.27 past the ntap top

# CORNERS
# The corners of the locked specification, each with the kit's thick-oxide models of its process
corner tt  {models mos_tt vdd 3.3 temp 25  lib lib/eghv_typ_3p30V_25C.lib}
corner ss  {models mos_ss vdd 3.0 temp 125 lib lib/eghv_slow_3p00V_125C.lib}

# TIMING TABLES
# eg_inv_1 has an FO4 delay near 130 ps and drives about 100 fF within a 2.5 ns edge at ss, and
# blocks clocked at 20 ns see edges from tens of picoseconds to a few nanoseconds.
value slew_index_ns     {0.05 0.15 0.4 1.0 2.5}
value load_index_pf     {0.001 0.005 0.015 0.04 0.1}

# LATCH CONSTRAINTS
# Setup, hold and pulse width on the first, middle and last slew of the tables, with Q on the
# second load. A point passes when Q and every storage node hold the new value hold_phase_ns
# after the closing edge, each at least undecided_share of the supply away from half of it;
# Q must also reach the new value within its table delay and pushout_share more (setup and
# pulse width), or move no more than glitch_share of the supply past its glitch with D held
# (hold). Each point is bisected to constraint_step_ps within search_cap runs.
value constraint_slew_index_ns {0.05 0.4 2.5}
value pushout_share     0.10
value glitch_share      0.10
value undecided_share   0.05
value hold_phase_ns     10     ;# CLK high for half of a 20 ns clock
value constraint_step_ps 5
value search_cap        20
# The slow Liberty's setup and pulse width must bound the latch from -40 to 125 C. At ss and
# 3.0 V a falling D needs up to 0.9 % more setup between 50 and 100 C than at 125 C, so the
# corner with slow transistors writes both this share above the searched figure.
value slow_guard_share  0.02

# CHARGE INJECTION
value tau_rise_ps       50
value tau_fall_ps       200
value step_max_ps       20
value observe_ns        10
value strike_delay_ns   5      ;# after the closing clock edge
value charge_ladder_fc  {10 30 100 300 1000}
value pair_grid_fc      {100 300 1000}
value dense_grid_fc     {10 17 28 46 77 129 215 359 599 1000}   ;# 10 x 100^(k/9) fC, for make upset only
value bisect_fc         1

# LATCH SCHEMATIC TESTS
value write_phase_ns    10     ;# the transparent half of a 20 ns clock
value on_margin_v       0.5    ;# overdrive of a device the paper lists on, towards its own rail
value weak_zero_max_v   1.2    ;# a zero held through PMOS alone, 40 % of the ss supply
value hold_supply_max_a 1e-9   ;# leakage only; a held path through two on devices draws microamperes

# REDUNDANT NODE SEPARATION
value pair_spacing      2.0
# The module counterparts, the close pairs of the paper, and the pairs that flipped the
# schematic in the upset bench while they stood close in the floorplan
value guarded_pairs     {{S1 S5} {S2 S6} {S3 S7} {S4 S8} {S4 F4} {S8 F10} {S2 S4} {S3 S4} {S6 S8} {S7 S8}}
# Writers and transmission gates conduct both ways, so both ends of a device gated by a clock
# pin, or by a net that an inverter drives from one, are drains of their nodes
value clock_pins        {CLK}
