# eghv-hardcells

eghv is a small standard cell library for slow, upset-tolerant control logic on IHP SG13G2. Every transistor is a thick-oxide sg13_hv_nmos or sg13_hv_pmos running from 3.3 V, on a row template of its own (3.78 um single-height rows, 7.56 um double-height storage cells). The library never abuts sg13g2_stdcell, whose rails carry 1.2 V.

Each cell has a CDL schematic in `cdl/` and a Magic Tcl script in `layout/` that draws it with the kit's Magic technology. The template values (sites, rails, pin tracks, device bands, well, implant and thick-oxide bands, tap positions) live once in `spec/eghv.tcl`, and the cell list with each cell's function or role lives in `spec/cells.tcl`. Before anything is drawn, `spec/load.tcl` holds every value between its bounds and every length on the kit's 5 nm grid, checks the template against the kit's own DRC rule table, and requires the corners to be exactly those of the locked specification, each on a section of the kit's cornerMOShv models.

## Cells

| cell | sites | size (um) | area (um2) | function | devices (W/L in um) |
|---|---|---|---|---|---|
| eg_inv_1 | 3 | 1.44 x 3.78 | 5.4432 | Y = !A | NMOS 0.30/0.45, PMOS 0.90/0.45; switching threshold 1.601 V at tt, 1.485 V at ss |
| eg_nand2_1 | 5 | 2.40 x 3.78 | 9.0720 | Y = !(A & B) | series NMOS 0.60/0.45 (B next to Y), parallel PMOS 0.90/0.45 |
| eg_tiel_1 | 3 | 1.44 x 3.78 | 5.4432 | L_LO = 0 | NMOS 0.30/0.45 gated by HI, PMOS 0.30/0.45 gated by L_LO |
| eg_tap | 2 | 0.96 x 3.78 | 3.6288 | NWell tie to VDD, substrate tie to VSS | none |
| eg_fill_1 | 1 | 0.48 x 3.78 | 1.8144 | rails, wells and implants | none |
| eg_rhllat_1 | 68, double height | 32.64 x 7.56 | 246.7584 | Q = D while CLK = 0, held while CLK = 1 (RHL latch) | 50, listed in `cdl/eg_rhllat_1.cdl`; timing in `doc/latch_timing.rst` |

eg_inv_1 fits the footprint of the kit's sg13g2_inv_1 (5.4432 um2). eg_nand2_1 needs five sites where sg13g2_nand2_1 takes four (7.2576 um2), because its NMOS stack alone is 2.04 um wide: two contacts and two 0.45 um gates with Cnt.c, Cnt.f and the 0.25 um of Gat.b1 between the gates, plus half of Act.b on each side. eg_tiel_1 holds L_LO low through an NMOS whose gate HI is pulled up by a PMOS gated from L_LO, so neither gate is tied to a rail, and it takes three sites where sg13g2_tielo takes four.

The PMOS of eg_inv_1 fills the whole 0.90 um PMOS band, and the NMOS is the narrowest that still takes a contact (0.30 um), because the thick-oxide PMOS carries less than half the NMOS current per micron. The extracted cell is close to balanced:

| figure (extracted eg_inv_1) | tt, 3.3 V, 25 C | ss, 3.0 V, 125 C |
|---|---|---|
| switching threshold | 1.601 V | 1.485 V |
| fall delay into four eg_inv_1 | 130.2 ps | 190.9 ps |
| rise delay into four eg_inv_1 | 132.0 ps | 199.6 ps |

These were printed by the benches `inv_threshold` and `inv_fo4` in `signoff sim signoff/eghv.toml`. The input edge of `inv_fo4` comes from a chain of two eg_inv_1 with fanout one, which is sharper than the FO4 edge used in the next section, so these delays are lower. `signoff run` records them as stretch rows, which gate nothing.

## Timing models

The Liberty files `lib/eghv_typ_3p30V_25C.lib` (tt, 3.3 V, 25 C) and `lib/eghv_slow_3p00V_125C.lib` (ss, 3.0 V, 125 C) are written by `char/characterise.tcl` and `char/merge.tcl` from ngspice runs on the netlist that `signoff extract` writes. The library is specified from 3.0 to 3.3 V and from -40 to 125 C, where the slow Liberty bounds the setup and pulse width of eg_rhllat_1 with typical, slow and fast transistors (`reports/eg_rhllat_1_range.txt`). Delays are taken at 50 % and slews from 20 % to 80 %, with a straight input ramp. The 5 x 5 tables span input slews of 0.05 to 2.5 ns and loads of 1 to 100 fF, and the reasoning for that range is given beside the indices in `spec/eghv.tcl`. Each table point takes one transient run that gives both output edges, the pin capacitance and the internal energy of both edges, and the leakage is given for every input state. The Verilog models in `verilog/` come from `verilog/gen.tcl`, and each specify delay is the typical table entry at the second slew index (0.15 ns) and the second load index (5 fF).

eg_rhllat_1 carries a latch group, the D to Q arc while CLK is low, the CLK to Q arc of the falling edge, setup and hold to the rising edge and the least low pulse of CLK, written by `char/latch.tcl` through the decks of `hardening/latch.tcl`. Its setup, hold and pulse width are bisected on a 3 x 3 grid of clock and data slew, and a point passes only when Q and every storage node hold the new value at the end of the hold phase. The latch needs a low pulse of 2.0 ns at tt and 4.0 ns at ss to write either value, and a setup of 2.0 ns and 4.0 ns for a rising D, several times the figures of the kit's sg13g2_dlhq_1. The slow Liberty carries setup and pulse width 2 % above the searched figure, because a falling D needs up to 0.9 % more setup at ss near 50 C than at 125 C. signoff's bench write_rhl (`char/bound.tcl`) holds the latch to the slow Liberty's setup and pulse width and to the 20 ns low phase of eghv_ctrl at tt and ss, each at -40, 25, 50 and 125 C, and `make range` runs it at every crossing of tt, ss and ff transistors, 3.0 and 3.3 V and six temperatures from -40 to 125 C into `reports/eg_rhllat_1_range.txt`. `doc/latch_timing.rst` gives the method and the figures, and `make compare` writes them beside the kit cell's into `reports/eg_rhllat_1_vs_kit.txt`. Its Verilog model is a behavioural latch whose specify block carries the delays, `$setup`, `$hold` and `$width` from the typical tables at their second indices, a negative hold being written as 0.

FO4 delays below come from `tclsh char/fo4.tcl LIBERTY CELL A Y`, which loads the cell with four times its own input capacitance and drives it with the edge that its own transition tables give at that load. The tt column reads `lib/eghv_typ_3p30V_25C.lib`, the ss column `lib/eghv_slow_3p00V_125C.lib`, and the kit's cells are read in the same way from the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`. The reader follows each table's template, so a library that lists the load first is read correctly, and the input pin is read by OpenSTA as well and the two readings must agree.

| cell | tt FO4 (ps) | ss FO4 (ps) | kit cell at 1.2 V, typical (ps) |
|---|---|---|---|
| eg_inv_1 | 169.1 | 252.8 | sg13g2_inv_1: 61.3 |
| eg_nand2_1 (A to Y) | 181.2 | 278.4 | sg13g2_nand2_1: 86.3 |

Power is compared from the same typical Liberty files with `tclsh char/power.tcl LIBERTY CELL A Y`. Leakage is the cell's mean over its input states, and the internal energy is rise_power plus fall_power at the first slew index and a 1 fF load (0.05 ns here, 0.0186 ns in the kit).

| cell | leakage (pW) | internal energy (fJ) | kit cell at 1.2 V | kit leakage (pW) | kit internal energy (fJ) |
|---|---|---|---|---|---|
| eg_inv_1 | 0.264 | 15.7 | sg13g2_inv_1 | 63.0 | 3.07 |
| eg_nand2_1 | 0.304 | 33.0 | sg13g2_nand2_1 | 81.2 | 4.02 |

The thick-oxide cells leak two orders of magnitude less at tt and spend about five to eight times the energy, roughly the square of the supply ratio (7.6). eg_tiel_1 has no biased junction in its extracted netlist, so ngspice gives its supply current as noise of about 1e-18 A of either sign. The characteriser writes a current within 1e-16 A of zero as zero leakage and refuses a larger negative one, so eg_tiel_1 carries a leakage of 0 in both Liberty files.

The test `fo4-second-simulation` simulates the typical FO4 of eg_nand2_1 (A to Y) again in ngspice, with four real eg_nand2_1 loads and a straight ramp at the edge that the tables give, and requires the rise delay, the fall delay and their mean each to agree within 10 %. eg_nand2_1 is used because its two edges differ by about 30 %, so a swapped edge fails the test, whereas those of eg_inv_1 differ by 3 %.

Port order in every view is inputs, outputs, VDD, VSS. eg_tap carries its ntap on the VDD edge and its ptap just inside the VSS edge. Single-height logic cells are tapless, so eg_tap columns must be placed in every row at a pitch of at most 36 um.

## The RHL latch

eg_rhllat_1, the radiation-hardened latch (RHL) of "Design of Robust Latch for Multiple-Node Upset (MNU) Mitigation in Nanoscale CMOS Technology", is transparent while CLK = 0, with ports D, CLK, Q, VDD and VSS. Its schematic `cdl/eg_rhllat_1.cdl` is transcribed in `doc/rhl_transcription.rst`, which gives how each device follows from the paper, every detail the paper leaves open with the choice made, and the two departures. NMOS writers beside the PMOS writers of S4 and S8 are needed because the paper's PMOS writers cannot write a 1 against the NMOS stacks below those nodes. TC1 and TC7 cut the holders of S1 and S5 from VDD while the latch is open, because the held S1 and S5 otherwise stall a 0 written over a long-held 1 on currents below threshold, which took a low phase of 54.9 ns at ss, 3.0 V and 25 C. `tests/rhl.test` holds the schematic to its hold, write, recovery and sensitive-node tests at tt and ss.

The cell is drawn at double height with VSS on both outer rails and VDD in the middle, on site eghv_dbl. Its two modules lie side by side with a ptap column between them that crosses the NWell band, each module has a ptap column of its own between the drains of its storage nodes, and every NWell island has an ntap on the VDD rail, so the cell ties its own wells. `doc/rhl_layout.rst` describes the floorplan as drawn, the devices and the wiring, and gives its figures: 8.0 times the area of the kit's sg13g2_dlhq_1 (30.84 um2) and 9.7 times the paper's 25.35 um2 at 65 nm, and 83.5 fF of wiring in the netlist of `signoff extract`. It passes signoff's drc, lvs, pex, lef, abutment and original checks.

The shared pieces are in `hardening/`: a strict netlist reader that gives the diffusion types at each node and turns a CDL into an ngspice netlist with planned diffusion areas, the strike writer that adds a double-exponential current to a node in the direction its diffusion allows, and the latch benches. The upset engine `hardening/upset.tcl` runs as two signoff benches on the netlist that `signoff extract` writes, at tt and ss side by side: upset_rhl strikes every storage node, Q, every floating node and the inner clock and data nets in both stored values, the paper's pairs and the close pairs that the pairs QA measures on the drawn cell, and upset_rhl_s2 strikes S2 alone from the intact cell's hold voltages, which `make hold` writes into build/ from the extracted netlist. `doc/upset.rst` describes the engine and gives its results on the schematic and on the drawn cell. The planted fault tp6_open (`tests/faults/tp6_open.patch`) cuts TP6 from F5 in the schematic and the layout alike, which leaves S2 with no pull-down, and signoff requires upset_rhl_s2 to catch it.

The library's own layout rule puts a ptap strip between the drains of each guarded node pair of `spec/eghv.tcl` and keeps those drains at least 2.0 um apart. `hardening/pairs_qa.tcl` checks it in Magic on the built layout, as signoff's bench pairs_qa: it finds each node's drain islands from Magic's nets and the CDL's drain terminals (both ends of every clocked writer and transmission-gate device), measures the least drain distance of every guarded pair and whether a ptap strip crosses every straight path between them, and prints the distance between the diffusions of every node pair. `make pairs` keeps that table as `build/hardening/eg_rhllat_1.pairs`, from which upset_rhl takes the pairs closer than 2.0 um. `doc/pairs_qa.rst` describes the QA and gives its figures for the drawn cell, and the planted fault s4_f4_close (`tests/faults/s4_f4_close.patch`) moves the drains of S4 and F4 together, which signoff requires pairs_qa to catch. `tclsh hardening/floorplan.tcl drawn` measures the same from the diffusion strips that the layout build records in `build/mag/eg_rhllat_1.strips`, and `hardening/strips_check.py` holds that record to the cell's GDS.

## Routed block

`blocks/eghv_ctrl.v` is a four-bit match detector with a gated clock output and a constant-low output, written as structural Verilog so that eg_inv_1, eg_nand2_1, eg_tiel_1 and eg_rhllat_1 all appear and every instance reaches an output port. Each bit's match is held in an eg_rhllat_1 clocked by clk (transparent while clk is low), and the AND of the four held bits gives match. `flow/block.tcl` drives OpenROAD directly (no resizer and no clock tree, so the clock is routed as an ordinary net). It reads the kit's technology LEF, our site and cell LEFs and the typical Liberty, makes the tracks of the spec file, places eg_tap columns aligned in every row (one at each row start, one every 36 um, and one at the row end where a device would otherwise be more than 18 um from a tie), builds the power grid on the Metal1 rails with a VDD and a VSS strap on Metal4 over each tap column of the 36 um pitch, places, fills with eg_fill_1 and routes on Metal2 to Metal4. `flow/gds.tcl` has Magic read the DEF over the cells' own GDS and write the block's GDS. `flow/timing.tcl` times the routed netlist at tt and ss in OpenSTA with the OpenRCX parasitics, and `make views-commit` copies that report to `reports/eghv_ctrl_timing.rpt`. It fails on a negative setup or hold slack and on a clock pulse narrower than a pin's `min_pulse_width`, which OpenSTA's path slacks leave out. The clock runs at 40 ns, the period at which the block was first signed off with the latch, and the latches need a low phase of 4.0 ns at ss (the `min_pulse_width` of eg_rhllat_1). The same routed block also meets setup, hold and pulse width at tt and ss with a 20 ns clock (`timing-period-20` in `tests/flow.test`), but its constraints keep 40 ns. A storage cell listed in `spec/cells.tcl` without timing models would be linked as a black box, which the report then states in its header, and `flow/timing.tcl` stops if any other cell is linked as one.

The block has 29 logic instances (20 eg_nand2_1, 8 eg_inv_1, 1 eg_tiel_1), 4 eg_rhllat_1, 24 eg_tap in three columns of eight rows and 497 eg_fill_1, in a die of 78.72 x 37.80 um. The taps, logic and latches cover 1304.55 um2 of the 72.96 x 30.24 um core (2206.31 um2), a utilisation of 59.1 % that the flow prints and the cell count gives by hand as well. These figures and the slacks in the report come from `make block` and `make timing`.

The double-height rows that `initialize_floorplan -additional_sites eghv_dbl` adds are taken out while pdngen builds the rails and put back afterwards. pdngen gives a flipped row VDD on its bottom edge, which is wrong for a double-height row with VSS on both edges, and the first grid shorted VDD to VSS that way. Every double-height row starts on an upright single row, so the single rows' Metal1 rails run along the latch's own three rails (VSS at 0 and 7.56 um, VDD at 3.78 um). OpenROAD's global and detailed placement place the latches, with the flipped double-height rows taken out meanwhile, so every latch is upright between two tap columns. The router's pin access treats each orientation of a cell as a cell of its own and spends about nine minutes on the latch, so a second orientation would double the run time. The flow stops with a message if a latch lacks a VSS rail on either edge or a VDD rail in its middle, or if a Metal4 strap crosses it, because the strap's via stacks would meet the latch's own Metal2 and Metal3.

## Building and checking

The two commands are:

```
make          # every view into build/: layouts, GDS, LEF, Liberty, Verilog, the routed block, the latch hold voltages and pairs table
make check    # builds what is missing, then the tcltest suite, then signoff run signoff/eghv.toml
```

`make upset`, outside `make`, `make check` and CI, runs the dense pair study of eg_rhllat_1 (a 10 x 10 grid of primary and secondary charge with a bisection at each primary charge, for every pair that upset_rhl strikes) at tt and ss and plots it as the paper's Fig. 11 into `build/upset/`, as `doc/upset.rst` describes. `make range`, outside CI as well, runs the bench write_rhl at every crossing of tt, ss and ff transistors, 3.0 and 3.3 V and six temperatures from -40 to 125 C, as `doc/latch_timing.rst` describes.

The Makefile takes the cells, the corners and the Liberty file names from `spec/query.tcl`, which reads `spec/eghv.tcl` and `spec/cells.tcl` through the same checks as every other tool, so a corner or a cell is added in the spec alone. The characteriser prints a line for each arc and side state as it goes.

`make views-commit` copies the rebuilt LEF, Liberty and Verilog views over the committed ones in `lef/`, `lib/` and `verilog/`, and the block's timing report into `reports/`. signoff compares each pair on every run, so a change to a layout, a schematic or the characteriser must be followed by it.

The build needs the IHP SG13G2 kit, Magic, ngspice, KLayout, OpenROAD with OpenSTA, Icarus Verilog for the tests, and tclsh with tcllib. Three variables locate what the machine image provides, and `.ci/run` gives each a default:

| variable | default in `.ci/run` | read for |
|---|---|---|
| PDK_ROOT | /opt/pdk | the ihp-sg13g2 kit (rule table, Magic technology, device models, technology LEF) |
| FLOW_HOME | /opt/orfs/flow | the kit's OpenRCX rules in the OpenROAD platform of ihp-sg13g2 |
| PYTHON_EXE | /opt/eda/bin/python3 | the Python that signoff is given, which must import the klayout module |

`.ci/run` installs the Debian packages among the tools and stops with a message when a tool of the machine image is missing.

## Sign-off

The project's sign-off is the command `signoff`, a tool the project needs but does not contain. `make check` runs it on `signoff/eghv.toml`, which includes the locked specification `signoff/eghv.limits.toml`. Only a last line `SIGNOFF PASS` is signed off. Every check, cell, view, fault or specification row that is not met yet stands as a row of `signoff/pending` with its reason, and CI prints that list. The verdict is `SIGNOFF OPEN` while the list holds a row, and nothing is released then.

## Layout

| folder | contents |
|---|---|
| spec/ | template and bench values, the cell list, their checks and the query the Makefile reads |
| cdl/ | schematics, written apart from the layout |
| layout/ | template.tcl, one script for each cell, devices.tcl and router.tcl for the transistor islands and wires of the larger cells, and build.tcl, the Magic driver |
| lef/ | committed LEF abstracts, and the two scripts that write them |
| char/ | ngspice driver, characteriser with its latch arcs, Liberty parser and merge, and the FO4, power and kit comparison readers |
| lib/ | committed Liberty at tt and ss |
| verilog/ | committed Verilog models and their generator |
| benches/ | ngspice decks that signoff runs on the extracted cells |
| blocks/ | the routed test block: netlist, constraints and floorplan |
| flow/ | OpenROAD, OpenSTA and Magic scripts for the block |
| reports/ | committed block timing report and the comparison of eg_rhllat_1 with the kit's latch |
| signoff/ | configuration, locked specification and the pending list |
| tests/ | the tcltest suite (tests/all.tcl), with its inputs in tests/cases/ and the planted faults in tests/faults/ |
| hardening/ | netlist reader, strike writer, latch benches, the upset engine with its bench definitions, the pairs QA of the layout rule, the floorplan sketch of eg_rhllat_1 with the measurement of the drawn cell, and the check of its strip record against the GDS |
| doc/ | design notes, among them the design review table, the transcription of the RHL latch, its layout, its timing models, the pairs QA and the upset engine |
