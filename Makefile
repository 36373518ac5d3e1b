# Laptick: wide-range charge-pump PLL clock multiplier on SKY130 and IHP SG13G2.
# Every step is a target; every generated file goes under build/. `make help` lists them.
KIT     ?= sky130
KITS    := sky130 sg13g2
CORNERS := tt ss ff
MODE    ?= short
# Short forms land in build/, full forms (make full) in build/full/.
OUT     := $(if $(filter full,$(MODE)),build/full,build)
TCLSH   := tclsh

# Benches per issue; each runs at every corner and writes $(OUT)/<kit>/<corner>/<bench>.meas.
BENCHES_M1  := device_char inv_delay
BENCHES_FE  := cp_iv cp_mc pfd cp_deadzone bias
BENCHES_VCO :=
BENCHES_PLL :=
BENCHES     := $(BENCHES_M1) $(BENCHES_FE) $(BENCHES_VCO) $(BENCHES_PLL)
# Spec rows each group is held against (spec/spec.tcl; extra rows are listed there too).
ROWS_ALL   := supply vco_range reference power lock spo mismatch duty trim_cover
ROWS_FE    := mismatch trim_cover cp_current cp_dac_monotonic pfd_transfer pfd_dead_zone bias_startup
ROWS_VCO   := vco_range duty

.DEFAULT_GOAL := report

.PHONY: datasheet layouts
.PHONY: help report tools refs netlist analysis benches check test full clean \
        toolchain signoff-inv faults-inv frontend vco faults faults-fe m1-benches

help:
	@echo "Laptick PLL: make [target] [KIT=sky130|sg13g2] [MODE=short|full]"
	@echo "  report      (default) tools, netlist, every bench at tt/ss/ff for KIT, then the checker's table"
	@echo "  test        CI short form for both kits; ends with 'N passed, N failed'"
	@echo "  full        full forms of every bench for KIT (build/full/)"
	@echo "  tools       check that ngspice, magic, netgen, klayout, tclsh and both kits are present"
	@echo "  refs        copy ../shared/references into docs/references"
	@echo "  netlist     kit SPICE from the one topology: build/KIT/netlist/cells.spice"
	@echo "  analysis    hand analysis (loop filter, trim, headroom, power) for KIT"
	@echo "  benches     run every bench at tt/ss/ff for KIT"
	@echo "  check       hold the measured figures against spec/spec.tcl for KIT"
	@echo "  frontend    PFD, charge pump and bias benches at tt/ss/ff for KIT, then their rows"
	@echo "  vco         VIC, VCO, duty corrector and divider benches at tt/ss/ff for KIT, then their rows"
	@echo "  layouts     draw the layout cells of KIT with batch Magic into build/KIT/layout"
	@echo "  toolchain   inverter through Magic, KLayout DRC, LVS, RC extraction and simulation for KIT"
	@echo "  faults-inv  planted faults on the inverter must be caught by DRC and LVS for KIT"
	@echo "  datasheet   docs/datasheet-<kit>.md for both kits from the measured results"
	@echo "  clean       remove build/"

# ---- environment
tools:
	@missing=""; \
	for t in ngspice magic netgen klayout tclsh; do \
	  command -v $$t >/dev/null 2>&1 || missing="$$missing $$t"; done; \
	if [ -z "$$PDK_ROOT" ]; then missing="$$missing PDK_ROOT(unset)"; else \
	  for k in sky130A ihp-sg13g2; do [ -d "$$PDK_ROOT/$$k" ] || missing="$$missing $$PDK_ROOT/$$k"; done; fi; \
	if [ -n "$$missing" ]; then echo "tools: missing:$$missing (see README, 'Fresh machine')"; exit 1; fi; \
	command -v gnuplot >/dev/null 2>&1 || echo "tools: note: gnuplot not found; plots are skipped (README)"; \
	echo "tools: ngspice magic netgen klayout tclsh, sky130A and ihp-sg13g2 present"

refs:
	mkdir -p docs/references
	cp ../shared/references/* docs/references/

# ---- netlist and analysis
NETLIST_SRC = $(wildcard netlist/cells/*.sp) netlist/gen.tcl kits/kit.tcl analysis/pll.tcl
build/%/netlist/cells.spice: $(NETLIST_SRC) kits/%.tcl
	$(TCLSH) netlist/gen.tcl $* $@

netlist: build/$(KIT)/netlist/cells.spice

analysis:
	$(TCLSH) analysis/pll.tcl $(KIT)

# ---- benches: $(OUT)/<kit>/<corner>/<bench>.meas
.SECONDEXPANSION:
$(OUT)/%.meas: bench/$$(word 3,$$(subst /, ,$$*)).spice bench/run.tcl build/$$(word 1,$$(subst /, ,$$*))/netlist/cells.spice
	$(TCLSH) bench/run.tcl $(word 1,$(subst /, ,$*)) $(word 2,$(subst /, ,$*)) $(word 3,$(subst /, ,$*)) -mode $(MODE) -out $(OUT)

meas_of = $(foreach c,$(CORNERS),$(foreach b,$(2),$(OUT)/$(1)/$(c)/$(b).meas))

benches: $(call meas_of,$(KIT),$(BENCHES))

m1-benches: $(call meas_of,$(KIT),$(BENCHES_M1))

check:
	$(TCLSH) check/check.tcl -build $(OUT) -kits $(KIT) -rows "$(ROWS_ALL)"

# Issue groups: their benches at three corners, then their rows.
frontend: $(call meas_of,$(KIT),$(BENCHES_FE))
	$(TCLSH) check/check.tcl -build $(OUT) -kits $(KIT) -rows "$(ROWS_FE)"

vco: $(call meas_of,$(KIT),$(BENCHES_VCO))
	$(TCLSH) check/check.tcl -build $(OUT) -kits $(KIT) -rows "$(ROWS_VCO)"

report: tools benches toolchain
	$(TCLSH) check/datasheet.tcl $(KIT)
	@$(MAKE) --no-print-directory check

# Datasheets of both kits from whatever has been measured (run the benches first).
datasheet:
	$(TCLSH) check/datasheet.tcl sky130
	$(TCLSH) check/datasheet.tcl sg13g2

full:
	$(MAKE) MODE=full report

# ---- layout: batch Magic draws a cell into build/<kit>/layout/<cell>.{mag,gds}
# Leaf cells drawn per kit (layout/<kit>/<cell>.tcl); logic/ring cells and analog cells.
LAYOUT_LOGIC  :=
LAYOUT_ANALOG :=
LAYOUT_CELLS  := inv $(LAYOUT_LOGIC) $(LAYOUT_ANALOG)
layouts: $(foreach c,$(LAYOUT_CELLS),build/$(KIT)/layout/$(c).gds)

build/$(KIT)/layout/%.gds: layout/$(KIT)/%.tcl layout/common.tcl kits/$(KIT).tcl
	@mkdir -p build/$(KIT)/layout
	magic -dnull -noconsole -rcfile $$($(TCLSH) kits/path.tcl $(KIT) magicrc) $< > build/$(KIT)/layout/$*.magic.log 2>&1 || (tail -20 build/$(KIT)/layout/$*.magic.log; exit 1)

# ---- sign-off of the toolchain-confirmation cell
toolchain: build/$(KIT)/netlist/cells.spice build/$(KIT)/layout/inv.gds
	$(TCLSH) signoff/drc.tcl $(KIT) inv
	$(TCLSH) signoff/lvs.tcl $(KIT) inv
	$(TCLSH) signoff/pex.tcl $(KIT) inv
	$(TCLSH) bench/run.tcl $(KIT) tt inv_delay -out build
	$(TCLSH) bench/run.tcl $(KIT) tt inv_delay -netlist build/$(KIT)/pex/inv.spice -out build/pex
	$(TCLSH) signoff/compare.tcl $(KIT) inv_delay build/$(KIT)/tt/inv_delay.meas build/pex/$(KIT)/tt/inv_delay.meas

# Planted netlist faults of the front end: the checker must fail their rows.
faults-fe: build/$(KIT)/netlist/cells.spice
	$(TCLSH) bench/faults/run.tcl $(KIT) dn_half

faults-inv: build/$(KIT)/netlist/cells.spice build/$(KIT)/layout/inv.gds
	$(TCLSH) signoff/faults/run.tcl $(KIT) inv a y XN

# ---- CI short form, both kits
test: tools
	$(TCLSH) tests/run.tcl

clean:
	rm -rf build
