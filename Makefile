# eghv-hardcells build
CELLS    := $(shell awk '$$1 == "function" || $$1 == "physical" {print $$2}' spec/cells.tcl | awk '!seen[$$0]++')
KIT_RC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(KIT_RC)
TCLSH    := tclsh
SIGNOFF  := signoff
CONFIG   := signoff/eghv.toml

$(if $(CELLS),,$(error make: spec/cells.tcl lists no cells, or cannot be read))
LOGIC    := $(shell awk '$$1 == "function" {print $$2}' spec/cells.tcl | awk '!seen[$$0]++')
LIB_TT   := build/lib/eghv_typ_3p30V_25C.lib
LIB_SS   := build/lib/eghv_slow_3p00V_125C.lib

MAG      := $(CELLS:%=build/mag/%.mag)
LEF      := $(CELLS:%=build/lef/%.lef) build/lef/eghv_sites.lef
VERILOG  := $(CELLS:%=build/verilog/%.v)
CHAR_SRC := char/characterise.tcl char/char.tcl char/ngspice.tcl spec/cells.tcl spec/eghv.tcl spec/load.tcl

BLOCK    := build/block/eghv_ctrl
OPENROAD := openroad -no_init -no_splash -exit
STA      := sta -no_init -no_splash -exit

.PHONY: all cells lef lib verilog block timing views-commit check test signoff kit clean
.DELETE_ON_ERROR:

all: cells lef lib verilog block timing

kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	@test -r "$(KIT_RC)" || { echo "make: no Magic setup at $(KIT_RC)" >&2; exit 1; }

# LAYOUT
cells: $(MAG)

build/mag/%.mag: layout/%.tcl layout/template.tcl spec/eghv.tcl spec/load.tcl | kit
	@mkdir -p build/logs
	$(MAGIC) layout/build.tcl $* > build/logs/$*.layout.log 2>&1 || { cat build/logs/$*.layout.log >&2; exit 1; }
	@grep '^layout:' build/logs/$*.layout.log

# LEF
lef: $(LEF)

build/lef/%.lef: build/mag/%.mag lef/write.tcl | kit
	@mkdir -p build/logs
	$(MAGIC) lef/write.tcl $* > build/logs/$*.lef.log 2>&1 || { cat build/logs/$*.lef.log >&2; exit 1; }
	@grep '^lef:' build/logs/$*.lef.log

build/lef/eghv_sites.lef: lef/sites.tcl spec/eghv.tcl spec/load.tcl
	$(TCLSH) lef/sites.tcl

# EXTRACTION AND CHARACTERISATION
build/extracted/%.spice: build/mag/%.mag cdl/%.cdl $(CONFIG)
	@mkdir -p build/logs
	$(SIGNOFF) extract $(CONFIG) $* > build/logs/$*.extract.log 2>&1 || { cat build/logs/$*.extract.log >&2; exit 1; }

build/char/tt/%.lib: $(CHAR_SRC) build/lef/%.lef
	$(TCLSH) char/characterise.tcl $* tt
build/char/ss/%.lib: $(CHAR_SRC) build/lef/%.lef
	$(TCLSH) char/characterise.tcl $* ss
# logic cells are characterised on their extracted netlist
define NETLIST_RULE
build/char/$(1)/$(2).lib: build/extracted/$(2).spice
endef
$(foreach c,$(LOGIC),$(foreach k,tt ss,$(eval $(call NETLIST_RULE,$(k),$(c)))))

lib: $(LIB_TT) $(LIB_SS)

$(LIB_TT): char/merge.tcl $(CELLS:%=build/char/tt/%.lib)
	$(TCLSH) char/merge.tcl tt $(CELLS)
$(LIB_SS): char/merge.tcl $(CELLS:%=build/char/ss/%.lib)
	$(TCLSH) char/merge.tcl ss $(CELLS)

# VERILOG
verilog: $(VERILOG)

build/verilog/%.v: verilog/gen.tcl spec/cells.tcl $(LIB_TT)
	$(TCLSH) verilog/gen.tcl $(LIB_TT) $*

# ROUTED BLOCK
# The block is built from the committed LEF and Liberty, which signoff holds equal to the rebuilt ones.
block: $(BLOCK).odb $(BLOCK).gds

$(BLOCK).odb: flow/block.tcl flow/taps.tcl spec/cells.tcl blocks/eghv_ctrl.v blocks/eghv_ctrl.sdc blocks/eghv_ctrl.tcl \
		$(wildcard lef/*.lef) $(wildcard lib/*.lib) spec/eghv.tcl spec/load.tcl
	@mkdir -p build/logs
	@start=$$(date +%s); $(OPENROAD) flow/block.tcl > build/logs/block.log 2>&1 \
		|| { tail -30 build/logs/block.log >&2; exit 1; }; \
	grep '^block:' build/logs/block.log; echo "make: place and route took $$(( $$(date +%s) - start )) s"

$(BLOCK).gds: $(BLOCK).odb flow/gds.tcl $(CELLS:%=build/mag/%.mag) | kit
	$(MAGIC) flow/gds.tcl > build/logs/block_gds.log 2>&1 || { tail -30 build/logs/block_gds.log >&2; exit 1; }
	@grep '^gds:' build/logs/block_gds.log

timing: $(BLOCK)_timing.rpt

$(BLOCK)_timing.rpt: $(BLOCK).odb flow/timing.tcl
	@echo "# Written by make timing (sta -no_init -no_splash -exit flow/timing.tcl) on the routed block" > $@.tmp
	@echo "# with the parasitics that OpenRCX extracted in flow/block.tcl." >> $@.tmp
	$(STA) flow/timing.tcl >> $@.tmp 2>&1 || { cat $@.tmp >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
	@grep '^timing:' $@

# Copies the rebuilt LEF, Liberty, Verilog and block timing report over the committed ones
views-commit: all
	cp build/lef/*.lef lef/
	mkdir -p lib verilog reports
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp $(BLOCK)_timing.rpt reports/eghv_ctrl_timing.rpt

# CHECKS
test:
	@start=$$(date +%s); $(TCLSH) tests/all.tcl; status=$$?; \
	echo "make: tests took $$(( $$(date +%s) - start )) s"; exit $$status

signoff: all
	@start=$$(date +%s); $(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "make: signoff took $$(( $$(date +%s) - start )) s"; exit $$status

check: test signoff

clean:
	rm -rf build
