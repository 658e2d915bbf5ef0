# eghv-hardcells

eghv is a small standard cell library for slow, upset-tolerant control logic on IHP SG13G2. Every transistor is a thick-oxide sg13_hv_nmos or sg13_hv_pmos running from 3.3 V, on a row template of its own (3.78 um single-height rows, 7.56 um double-height storage cells). The library never abuts sg13g2_stdcell, whose rails carry 1.2 V.

Each cell has a CDL schematic in `cdl/` and a Magic Tcl script in `layout/` that draws it with the kit's Magic technology. The template values (sites, rails, pin tracks, device bands, well, implant and thick-oxide bands, tap positions) live once in `spec/eghv.tcl`, and `spec/load.tcl` checks them against the kit's own DRC rule table before anything is drawn.

## Cells

| cell | sites | size (um) | area (um2) | function | devices (W/L in um) |
|---|---|---|---|---|---|
| eg_inv_1 | 3 | 1.44 x 3.78 | 5.4432 | Y = !A | NMOS 0.30/0.45, PMOS 0.90/0.45 |
| eg_tap | 2 | 0.96 x 3.78 | 3.6288 | NWell tie to VDD, substrate tie to VSS | none |
| eg_fill_1 | 1 | 0.48 x 3.78 | 1.8144 | rails, wells and implants | none |

The PMOS of eg_inv_1 fills the whole 0.90 um PMOS band, and the NMOS is the narrowest that still takes a contact (0.30 um), because the thick-oxide PMOS carries less than half the NMOS current per micron. The extracted cell is close to balanced:

| figure (extracted eg_inv_1) | tt, 3.3 V, 25 C | ss, 3.0 V, 125 C |
|---|---|---|
| switching threshold | 1.601 V | 1.485 V |
| FO4 fall delay | 130.2 ps | 190.9 ps |
| FO4 rise delay | 132.0 ps | 199.6 ps |

These were printed by the benches `inv_threshold` and `inv_fo4` in `signoff sim signoff/eghv.toml` (the FO4 input edge comes from two eg_inv_1 stages). `signoff run` records them as stretch rows, which gate nothing.

Port order in every view is inputs, outputs, VDD, VSS. eg_tap carries its ntap on the VDD edge and its ptap just inside the VSS edge. Single-height logic cells are tapless, so eg_tap columns must be placed in every row at a pitch of at most 36 um.

## Building and checking

The two commands are:

```
make          # every view into build/: Magic layouts and GDS, LEF
make check    # the tcltest suite, then signoff run signoff/eghv.toml
```

`make lef-commit` copies the rebuilt LEF abstracts over the committed ones in `lef/`. sign-off compares the two on every run, so a change to a layout must be followed by it.

The build needs the IHP SG13G2 kit under `PDK_ROOT`, Magic, ngspice and KLayout, and tclsh with tcllib. `.ci/run` installs the Debian packages among these and stops with a message when a tool of the machine image is missing.

## Sign-off

The project's sign-off is the command `signoff`, a tool the project needs but does not contain. `make check` runs it on `signoff/eghv.toml`, which includes the locked specification `signoff/eghv.limits.toml`. Only a last line `SIGNOFF PASS` is signed off. Every check, cell, view, fault or specification row that is not met yet stands as a row of `signoff/pending` with its reason, and CI prints that list. The verdict is `SIGNOFF OPEN` while the list holds a row, and nothing is released then.

## Layout

| folder | contents |
|---|---|
| spec/ | template and bench values, and their rule check |
| cdl/ | schematics, written apart from the layout |
| layout/ | template.tcl, one script for each cell, and build.tcl, the Magic driver |
| lef/ | committed LEF abstracts, and the two scripts that write them |
| benches/ | ngspice decks that signoff runs on the extracted cells |
| signoff/ | configuration, locked specification and the pending list |
| tests/ | the tcltest suite (tests/all.tcl), with its inputs in tests/cases/ |
| doc/ | design notes, among them the design review table |
