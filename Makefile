# eghv-hardcells build
TCLSH    := tclsh
KIT_RC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(KIT_RC)
SIGNOFF  := signoff
CONFIG   := signoff/eghv.toml

# SPEC
# Lists come from spec/query.tcl, and its message stops make when it fails or gives no answer.
# .SHELLSTATUS is read after the shell call because make expands the arguments in order.
query = $(call query_answer,$(1),$(shell $(TCLSH) spec/query.tcl $(1) 2>&1),$(.SHELLSTATUS))
query_answer = $(if $(filter 0,$(3)),$(if $(strip $(2)),$(strip $(2)),$(error make: spec/query.tcl $(1) gave no answer; check spec/eghv.tcl and spec/cells.tcl)),$(error $(2)))

ifneq ($(MAKECMDGOALS),clean)
CELLS    := $(call query,cells)
TIMED    := $(call query,timed)
LOGIC    := $(call query,logic)
CORNERS  := $(call query,corners)
TYPICAL  := $(call query,typical)
$(foreach cell,$(CELLS),$(if $(wildcard layout/$(cell).tcl),,\
    $(error make: cell $(cell) of spec/cells.tcl has no layout script layout/$(cell).tcl; write it or take the cell out of spec/cells.tcl)))
endif

MAG      := $(CELLS:%=build/mag/%.mag)
LEF      := $(CELLS:%=build/lef/%.lef) build/lef/eghv_sites.lef
VERILOG  := $(TIMED:%=build/verilog/%.v)
SPEC_SRC := spec/eghv.tcl spec/load.tcl signoff/eghv.limits.toml
CHAR_SRC := char/characterise.tcl char/char.tcl char/ngspice.tcl char/liberty.tcl char/latch.tcl hardening/latch.tcl \
	hardening/strike.tcl hardening/netlist.tcl spec/cells.tcl $(SPEC_SRC)

BLOCK    := build/block/eghv_ctrl
OPENROAD := openroad -no_init -no_splash -exit
STA      := sta -no_init -no_splash -exit

.PHONY: all cells lef lib verilog block timing hold pairs upset range compare views-commit check test signoff kit clean
.DELETE_ON_ERROR:

all: cells lef lib verilog block timing hold pairs

kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	@test -r "$(KIT_RC)" || { echo "make: no Magic setup at $(KIT_RC)" >&2; exit 1; }

# LAYOUT
cells: $(MAG)

build/mag/%.mag: layout/%.tcl layout/template.tcl layout/devices.tcl layout/router.tcl layout/build.tcl \
		cdl/%.cdl hardening/netlist.tcl $(SPEC_SRC) | kit
	@mkdir -p build/logs
	$(MAGIC) layout/build.tcl $* > build/logs/$*.layout.log 2>&1 || { cat build/logs/$*.layout.log >&2; exit 1; }
	@grep '^layout:' build/logs/$*.layout.log

# LEF
lef: $(LEF)

build/lef/%.lef: build/mag/%.mag cdl/%.cdl lef/write.tcl | kit
	@mkdir -p build/logs
	$(MAGIC) lef/write.tcl $* > build/logs/$*.lef.log 2>&1 || { cat build/logs/$*.lef.log >&2; exit 1; }
	@grep '^lef:' build/logs/$*.lef.log

build/lef/eghv_sites.lef: lef/sites.tcl $(SPEC_SRC)
	$(TCLSH) lef/sites.tcl

# EXTRACTION AND CHARACTERISATION
build/extracted/%.spice: build/mag/%.mag cdl/%.cdl $(CONFIG)
	@mkdir -p build/logs
	$(SIGNOFF) extract $(CONFIG) $* > build/logs/$*.extract.log 2>&1 || { cat build/logs/$*.extract.log >&2; exit 1; }

# One set of rules for each corner of the spec; logic cells are characterised on their extracted netlist
define CORNER_RULES
LIB_$(1) := build/lib/$(notdir $(call query,lib $(1)))

build/char/$(1)/%.lib: $$(CHAR_SRC) build/lef/%.lef
	$$(TCLSH) char/characterise.tcl $$* $(1)

$$(LOGIC:%=build/char/$(1)/%.lib): build/char/$(1)/%.lib: build/extracted/%.spice

$$(LIB_$(1)): char/merge.tcl char/liberty.tcl $$(TIMED:%=build/char/$(1)/%.lib)
	$$(TCLSH) char/merge.tcl $(1) $$(TIMED)
endef
$(foreach corner,$(CORNERS),$(eval $(call CORNER_RULES,$(corner))))

LIBS     := $(foreach corner,$(CORNERS),$(LIB_$(corner)))
lib: $(LIBS)

# VERILOG
verilog: $(VERILOG)

build/verilog/%.v: verilog/gen.tcl char/char.tcl char/liberty.tcl spec/cells.tcl $(LIB_$(TYPICAL))
	$(TCLSH) verilog/gen.tcl $(LIB_$(TYPICAL)) $*

# HOLD VOLTAGES
# upset_rhl_s2 starts from the hold state of the intact latch as extracted, which signoff copies
# with the build into the copy that carries a fault
UPSET_SRC := hardening/upset.tcl hardening/benches.tcl hardening/latch.tcl hardening/strike.tcl \
	hardening/netlist.tcl char/ngspice.tcl $(SPEC_SRC)
HOLD     := $(CORNERS:%=build/hardening/eg_rhllat_1_%.hold)
hold: $(HOLD)

build/hardening/eg_rhllat_1_%.hold: build/extracted/eg_rhllat_1.spice $(UPSET_SRC)
	$(TCLSH) hardening/upset.tcl hold upset_rhl_s2 $* build/extracted/eg_rhllat_1.spice

# REDUNDANT PAIRS
# The drain spacing of the guarded pairs and the distance table of every node pair of the drawn
# latch, which upset_rhl reads for its close pairs
pairs: build/hardening/eg_rhllat_1.pairs

build/hardening/eg_rhllat_1.pairs: build/mag/eg_rhllat_1.mag cdl/eg_rhllat_1.cdl hardening/pairs_qa.tcl \
		hardening/netlist.tcl $(SPEC_SRC) | kit
	@mkdir -p build/logs
	$(TCLSH) hardening/pairs_qa.tcl -table $@ > build/logs/pairs_qa.log 2>&1 || { cat build/logs/pairs_qa.log >&2; exit 1; }
	@grep ' = ' $@

# DENSE UPSET STUDY
# Outside CI and outside all: the dense grid of upset_rhl at every corner side by side, each on
# UPSET_WORKERS ngspice sessions at a time, and its plots
UPSET_WORKERS ?= 3
UPSET_CAP     ?= 8000

upset: build/extracted/eg_rhllat_1.spice build/hardening/eg_rhllat_1.pairs
	@mkdir -p build/upset
	@start=$$(date +%s); pids=""; \
	for corner in $(CORNERS); do \
		$(TCLSH) hardening/dense.tcl $$corner -cap $(UPSET_CAP) -workers $(UPSET_WORKERS) & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	test $$status -eq 0 || exit 1; \
	$(TCLSH) hardening/svg.tcl $(CORNERS:%=build/upset/dense_%.txt) || exit 1; \
	echo "make: upset took $$(( $$(date +%s) - start )) s"

# LATCH AGAINST THE KIT
# The timing and leakage of eg_rhllat_1 beside the kit's sg13g2_dlhq_1, from the committed Liberty
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
compare: reports/eg_rhllat_1_vs_kit.txt

reports/eg_rhllat_1_vs_kit.txt: char/compare.tcl char/liberty.tcl char/power.tcl $(wildcard lib/*.lib) | kit
	$(TCLSH) char/compare.tcl lib/eghv_typ_3p30V_25C.lib $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib \
		"eg_rhllat_1 at tt (3.3 V, 25 C) and sg13g2_dlhq_1 at 1.2 V, 25 C" > $@.tmp
	$(TCLSH) char/compare.tcl lib/eghv_slow_3p00V_125C.lib $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib \
		"eg_rhllat_1 at ss (3.0 V, 125 C) and sg13g2_dlhq_1 at 1.08 V, 125 C" >> $@.tmp
	@mv $@.tmp $@

# WRITE OVER THE RANGE
# Outside make all and CI: the bench write_rhl of signoff (char/bound.tcl) on the extracted latch
# at every crossing of the processes, supplies and temperatures below, against the committed slow
# Liberty, into reports/eg_rhllat_1_range.txt
RANGE_PROCESSES ?= tt ss ff
RANGE_VDDS      ?= 3.0 3.3
RANGE_TEMPS     ?= -40 25 50 75 100 125
RANGE    := $(foreach p,$(RANGE_PROCESSES),$(foreach v,$(RANGE_VDDS),$(foreach t,$(RANGE_TEMPS),build/range/$(p)_$(v)_$(t).txt)))
range: reports/eg_rhllat_1_range.txt

build/range/%.txt: build/extracted/eg_rhllat_1.spice char/bound.tcl char/latch.tcl blocks/eghv_ctrl.sdc $(wildcard lib/*.lib)
	@mkdir -p build/range
	$(TCLSH) char/bound.tcl eg_rhllat_1 -corner ss -process $(word 1,$(subst _, ,$*)) -vdd $(word 2,$(subst _, ,$*)) \
		-temp $(word 3,$(subst _, ,$*)) -netlist build/extracted/eg_rhllat_1.spice -dir build/range/run_$* > $@.tmp
	@mv $@.tmp $@

reports/eg_rhllat_1_range.txt: $(RANGE)
	@liberty=$$(sed -n 's/^# .* against \(.*\), in .*/\1/p' $(firstword $^)); \
	test -n "$$liberty" || { echo "make: $(firstword $^) names no Liberty" >&2; exit 1; }; \
	{ echo "# Written by make range (tclsh char/bound.tcl at each process, supply and temperature) on the extracted"; \
	echo "# eg_rhllat_1 against $$liberty, the clocking of blocks/eghv_ctrl.sdc and slews of 0.4 ns."; \
	echo "# Times in ns; a margin is the Liberty's or the low phase's figure less the latch's."; \
	printf '%-8s %5s %5s %8s %8s %8s %8s %8s %8s %8s\n' process vdd temp setup_r setup_f pulse_1 pulse_0 m_pulse m_setup m_block; \
	for file in $^; do \
		set -- $$(basename $$file .txt | tr _ ' '); \
		printf '%-8s %5s %5s' $$1 $$2 $$3; \
		for name in setup_rise_ns setup_fall_ns pulse_one_ns pulse_zero_ns pulse_margin_ns setup_margin_ns block_margin_ns; do \
			value=$$(awk -v n=$$name '$$1 == n && $$2 == "=" {print $$3}' $$file); \
			test -n "$$value" || { echo "make: $$file gives no $$name" >&2; exit 1; }; \
			printf ' %8.3f' $$value; \
		done; \
		echo; \
	done; } > $@.tmp
	@mv $@.tmp $@
	@cat $@

# ROUTED BLOCK
# The block is built from the committed LEF and Liberty, which signoff holds equal to the rebuilt ones.
block: $(BLOCK).odb $(BLOCK).gds

$(BLOCK).odb: flow/block.tcl flow/taps.tcl spec/cells.tcl blocks/eghv_ctrl.v blocks/eghv_ctrl.sdc blocks/eghv_ctrl.tcl \
		$(wildcard lef/*.lef) $(wildcard lib/*.lib) $(SPEC_SRC)
	@mkdir -p build/logs
	@start=$$(date +%s); $(OPENROAD) flow/block.tcl > build/logs/block.log 2>&1 \
		|| { tail -30 build/logs/block.log >&2; exit 1; }; \
	grep '^block:' build/logs/block.log; echo "make: place and route took $$(( $$(date +%s) - start )) s"

$(BLOCK).gds: $(BLOCK).odb flow/gds.tcl $(CELLS:%=build/mag/%.mag) | kit
	$(MAGIC) flow/gds.tcl > build/logs/block_gds.log 2>&1 || { tail -30 build/logs/block_gds.log >&2; exit 1; }
	@grep '^gds:' build/logs/block_gds.log

timing: $(BLOCK)_timing.rpt

$(BLOCK)_timing.rpt: $(BLOCK).odb flow/timing.tcl char/char.tcl spec/cells.tcl $(wildcard lib/*.lib)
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
# The suite reads the built views, so a fresh clone is built first
test: all
	@start=$$(date +%s); $(TCLSH) tests/all.tcl; status=$$?; \
	echo "make: tests took $$(( $$(date +%s) - start )) s"; exit $$status

signoff: all
	@start=$$(date +%s); $(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "make: signoff took $$(( $$(date +%s) - start )) s"; exit $$status

check: test signoff

clean:
	rm -rf build
