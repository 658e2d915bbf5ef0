# eghv-hardcells build
CELLS    := eg_inv_1 eg_tap eg_fill_1
KIT_RC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(KIT_RC)
TCLSH    := tclsh
SIGNOFF  := signoff
CONFIG   := signoff/eghv.toml

MAG      := $(CELLS:%=build/mag/%.mag)
LEF      := $(CELLS:%=build/lef/%.lef) build/lef/eghv_sites.lef

.PHONY: all cells lef lef-commit check test signoff kit clean
.DELETE_ON_ERROR:

all: cells lef

kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	@test -r "$(KIT_RC)" || { echo "make: no Magic setup at $(KIT_RC)" >&2; exit 1; }

# LAYOUT
cells: $(MAG)

build/mag/%.mag: layout/%.tcl layout/template.tcl spec/eghv.tcl spec/load.tcl | kit
	$(MAGIC) layout/build.tcl $* > build/log.$*.layout 2>&1 || { cat build/log.$*.layout >&2; exit 1; }
	@grep '^layout:' build/log.$*.layout

# LEF
lef: $(LEF)

build/lef/%.lef: build/mag/%.mag lef/write.tcl | kit
	$(MAGIC) lef/write.tcl $* > build/log.$*.lef 2>&1 || { cat build/log.$*.lef >&2; exit 1; }
	@grep '^lef:' build/log.$*.lef

build/lef/eghv_sites.lef: lef/sites.tcl spec/eghv.tcl spec/load.tcl
	$(TCLSH) lef/sites.tcl

# Copies the rebuilt abstracts over the committed ones
lef-commit: lef
	cp build/lef/*.lef lef/

# CHECKS
test:
	$(TCLSH) tests/all.tcl

signoff: all
	$(SIGNOFF) run $(CONFIG)

check: test signoff

clean:
	rm -rf build
