# Laptick: wide-range charge-pump PLL clock multiplier on SKY130 and IHP SG13G2.
# Every step is a target; every generated file goes under build/. `make help` lists them.
KIT     ?= sky130
KITS    := sky130 sg13g2
CORNERS := tt ss ff
MODE    ?= short
# Short forms land in build/, full forms (make full) in build/full/, the ends form of the VCO
# tuning (CI over the PVT matrix, make pvt-ci) in build/ends/.
OUT     := $(if $(filter full,$(MODE)),build/full,$(if $(filter ends,$(MODE)),build/ends,build))
TCLSH   := tclsh
comma   := ,

# Benches per issue; each runs at every corner and writes $(OUT)/<kit>/<corner>/<bench>.meas.
BENCHES_M1  := device_char inv_delay
BENCHES_FE  := cp_iv cp_mc pfd cp_deadzone bias
BENCHES_VCO := vic_iv vco_tuning vco_startup duty divider
BENCHES_PLL := pll_lock spo_cb
# The whole PLL open loop over the control range (issue 14): pll_op writes the schematic
# operating point that pll_tuning reads back as node sets; both views run the same deck
# (extracted: make pex-tuning).
BENCHES_TUNE := pll_op pll_tuning
# Monte Carlo of the locked loop: typical corner only (mismatch, not process, is its subject).
BENCHES_MC  := pll_mc
BENCHES     := $(BENCHES_M1) $(BENCHES_FE) $(BENCHES_VCO) $(BENCHES_PLL) $(BENCHES_TUNE)
MEAS_MC      = $(foreach b,$(BENCHES_MC),$(OUT)/$(1)/tt/$(b).meas)
# Spec rows each group is held against (spec/spec.tcl; extra rows are listed there too).
ROWS_ALL   := supply vco_range reference power lock spo mismatch duty trim_cover
ROWS_FE    := mismatch trim_cover cp_current cp_dac_monotonic pfd_transfer pfd_dead_zone bias_startup
ROWS_VCO   := vco_range vco_oscillates duty vco_startup vco_monotonic divider vco_power
ROWS_PLL   := supply reference power lock spo spo_cb lock_duty $(if $(filter full,$(MODE)),pull_in)
ROWS_MC    := spo_mc

.DEFAULT_GOAL := report

.PHONY: datasheet layouts plots results unmet release
.PHONY: help report deps tools netlist analysis benches check test full clean \
        toolchain signoff-inv faults-inv signoff-cells faults-layout frontend vco pll pll-lock spo-cb faults faults-fe faults-vco faults-pll m1-benches

help:
	@echo "Laptick PLL: make [target] [KIT=sky130|sg13g2] [MODE=short|full]"
	@echo "  report      (default) tools, netlist, every bench at tt/ss/ff for KIT, results kept, datasheet, unmet list, checker's table"
	@echo "  test        CI short form for both kits; ends with 'N passed, N failed'"
	@echo "  full        full forms of every bench for KIT (build/full/)"
	@echo "  deps        install the Debian packages the image lacks (gnuplot-nox; apt-get, only when missing)"
	@echo "  tools       deps, then check that ngspice, magic, netgen, klayout, tclsh, gnuplot and both kits are present"
	@echo "  netlist     kit SPICE from the one topology: build/KIT/netlist/cells.spice"
	@echo "  analysis    hand analysis (loop filter, trim, headroom, power) for KIT"
	@echo "  benches     run every bench at tt/ss/ff for KIT"
	@echo "  check       hold the measured figures against spec/spec.tcl for KIT"
	@echo "  frontend    PFD, charge pump and bias benches at tt/ss/ff for KIT, then their rows"
	@echo "  vco         VIC, VCO, duty corrector and divider benches at tt/ss/ff for KIT, then their rows"
	@echo "  pll         closed-loop benches (lock, power, static phase offset, loop MC) at tt/ss/ff for KIT, then their rows"
	@echo "  layouts     draw the layout cells of KIT with batch Magic into build/KIT/layout"
	@echo "  toolchain   inverter through Magic, KLayout DRC, LVS, RC extraction and simulation for KIT"
	@echo "  faults      every planted fault of KIT (inverter, front end, VCO, loop, layout) must be caught"
	@echo "  faults-inv  planted faults on the inverter must be caught by DRC and LVS for KIT"
	@echo "  signoff-cells  DRC (KLayout: one run on a gallery of the cells), LVS, RC extraction of every layout cell, extracted-cell benches, docs/signoff-KIT.md"
	@echo "  faults-layout  planted layout faults (signoff/faults/table.tcl) must be caught for KIT"
	@echo "  faults-pll-layout  planted layout faults on the whole PLL (signoff/faults/table_pll.tcl) must be caught for KIT"
	@echo "  pex-tuning  the whole PLL's open-loop tuning bench on its R+C extraction at tt/ss/ff for KIT (build/pex/; CORNERS=tt for one)"
	@echo "  pex-duty-split  where the extracted clock's duty error comes from, at CORNERS for KIT (build/pex/; a diagnosis bench, no row)"
	@echo "  pex-divider  the divider bench on the R+C extraction of the tiled feedback divider div_fb at tt/ss/ff for KIT (build/pex/)"
	@echo "  pex-spread  pex-tuning on three seeded line orders of the same R+C netlist beside the canonical one, each figure's spread (check/spread.tcl)"
	@echo "  pex-tuning-c  the same on the C-only extraction (build/KIT/pex/pll_c.spice; results stamped view=other in build/pexc/)"
	@echo "  composites  the composite cells and the whole PLL tiled by layout/tiler.tcl for KIT"
	@echo "  signoff     composites signed off, then the whole PLL: fill, full DRC with density, LVS, RC extraction, guard rings"
	@echo "  signoff-pll the whole PLL's sign-off alone (composites tiled, not signed off one by one)"
	@echo "  pvt         every bench of spec(pvt,benches) at every point of the PVT matrix for KIT (5 processes x 3 temperatures x 3 supplies + 6), then the rows there"
	@echo "  pvt-ci      the bias bench and the VCO tuning's ends form at the CI's 24 points of the PVT matrix for KIT, held against the committed results"
	@echo "  pvt-report  the rows over the PVT matrix and the worst point of each, from build/ and results/ (check/pvt.tcl)"
	@echo "  datasheet   docs/datasheet-<kit>.md for both kits from the committed results (results/)"
	@echo "  docs        the generated blocks of README.md and docs/porting.md from the committed results"
	@echo "  plots       docs/img/<kit>/*.png from the run folders of build/"
	@echo "  results     keep the fresh results of build/ under results/ with their provenance (then commit)"
	@echo "  unmet       the one list of unmet figures, held against spec/unmet.tcl and the committed results"
	@echo "  release     git tag TAG=<name>, only while every unmet item is proven out of reach"
	@echo "  clean       remove build/"

# ---- environment
# Debian packages the project uses that the machine image does not carry (the plots' gnuplot).
DEB_PACKAGES := gnuplot-nox
# Installs the missing ones (apt-get update first; sudo where not root); nothing when all are
# present, so it runs first in every `make` and `make test` (through tools). Two CI runs on one
# host may both install: the second waits for the first one's dpkg lock instead of failing.
deps:
	@need=""; for p in $(DEB_PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || need="$$need $$p"; done; \
	if [ -z "$$need" ]; then echo "deps: $(DEB_PACKAGES) present"; exit 0; fi; \
	echo "deps: installing$$need"; \
	if [ "$$(id -u)" = 0 ]; then sudo=""; else sudo=sudo; fi; \
	lock="-o DPkg::Lock::Timeout=600"; \
	$$sudo apt-get $$lock update -qq && \
	DEBIAN_FRONTEND=noninteractive $$sudo apt-get $$lock install -y -qq --no-install-recommends $$need

tools: deps
	@missing=""; \
	for t in ngspice magic netgen klayout tclsh gnuplot; do \
	  command -v $$t >/dev/null 2>&1 || missing="$$missing $$t"; done; \
	if [ -z "$$PDK_ROOT" ]; then missing="$$missing PDK_ROOT(unset)"; else \
	  for k in sky130A ihp-sg13g2; do [ -d "$$PDK_ROOT/$$k" ] || missing="$$missing $$PDK_ROOT/$$k"; done; fi; \
	if [ -n "$$missing" ]; then echo "tools: missing:$$missing (see README, 'Fresh machine')"; exit 1; fi; \
	echo "tools: ngspice magic netgen klayout tclsh gnuplot, sky130A and ihp-sg13g2 present"

# ---- netlist and analysis
NETLIST_SRC = $(wildcard netlist/cells/*.sp) netlist/gen.tcl kits/kit.tcl analysis/pll.tcl
build/%/netlist/cells.spice: $(NETLIST_SRC) kits/%.tcl
	$(TCLSH) netlist/gen.tcl $* $@

netlist: build/$(KIT)/netlist/cells.spice

analysis:
	$(TCLSH) analysis/pll.tcl $(KIT)

# ---- benches: $(OUT)/<kit>/<corner>/<bench>.meas
.SECONDEXPANSION:
# A bench's '*@ uses <bench>..' line: those benches of the same kit and corner run first.
bench_uses = $(shell sed -n 's/^\*@ *uses *//p' bench/$(1).spice)
$(OUT)/%.meas: bench/$$(word 3,$$(subst /, ,$$*)).spice bench/run.tcl build/$$(word 1,$$(subst /, ,$$*))/netlist/cells.spice \
               $$(foreach u,$$(call bench_uses,$$(word 3,$$(subst /, ,$$*))),$(OUT)/$$(word 1,$$(subst /, ,$$*))/$$(word 2,$$(subst /, ,$$*))/$$(u).meas)
	$(TCLSH) bench/run.tcl $(word 1,$(subst /, ,$*)) $(word 2,$(subst /, ,$*)) $(word 3,$(subst /, ,$*)) -mode $(MODE) -out $(OUT)

meas_of = $(foreach c,$(CORNERS),$(foreach b,$(2),$(OUT)/$(1)/$(c)/$(b).meas))

benches: $(call meas_of,$(KIT),$(BENCHES)) $(call MEAS_MC,$(KIT))

m1-benches: $(call meas_of,$(KIT),$(BENCHES_M1))

check:
	$(TCLSH) check/check.tcl -build $(OUT) -kits $(KIT) -rows "$(ROWS_ALL)"

# Issue groups: their benches at three corners, then their rows.
frontend: $(call meas_of,$(KIT),$(BENCHES_FE))
	$(TCLSH) check/check.tcl -build $(OUT) -kits $(KIT) -corners "$(CORNERS)" -rows "$(ROWS_FE)"

# The groups' benches alone (CI: their rows are judged by the unmet list, where a failing row is
# a listed miss, not a failed run; the targets above fail on any failing row).
.PHONY: frontend-benches vco-benches
frontend-benches: $(call meas_of,$(KIT),$(BENCHES_FE))
vco-benches: $(call meas_of,$(KIT),$(BENCHES_VCO))

vco: $(call meas_of,$(KIT),$(BENCHES_VCO))
	$(TCLSH) check/check.tcl -build $(OUT) -kits $(KIT) -corners "$(CORNERS)" -rows "$(ROWS_VCO)"

pll-lock: $(call meas_of,$(KIT),$(BENCHES_PLL))
	$(TCLSH) check/check.tcl -build $(OUT) -kits $(KIT) -corners "$(CORNERS)" -rows "$(ROWS_PLL)"

# The in-lock SPO by charge balance alone (minutes, not hours): the CI's loop figure.
spo-cb: $(call meas_of,$(KIT),spo_cb)
	$(TCLSH) check/check.tcl -build $(OUT) -kits $(KIT) -corners "$(CORNERS)" -rows spo_cb

pll: pll-lock $(call MEAS_MC,$(KIT))
	$(TCLSH) check/check.tcl -build $(OUT) -kits $(KIT) -corners tt -rows "$(ROWS_MC)"

# The main job: every bench of KIT, the fresh results kept under results/ (commit them), the
# datasheet from them, the unmet list, then the checker's table (fails on any row not met).
report: tools benches toolchain
	$(TCLSH) check/promote.tcl -kits $(KIT)
	$(TCLSH) check/plots.tcl $(KIT)
	$(TCLSH) check/datasheet.tcl $(KIT)
	$(TCLSH) check/docgen.tcl
	@st=0; $(MAKE) --no-print-directory unmet || { echo "report: the unmet list failed (above)"; st=1; }; \
	$(MAKE) --no-print-directory check || st=1; exit $$st

# The generated blocks of README.md and docs/porting.md (worst corner per figure, loop cost,
# unmet counts) from the committed results (check/docgen.tcl).
.PHONY: docs
docs:
	$(TCLSH) check/docgen.tcl
# Datasheets of both kits from the committed results (results/).
datasheet:
	$(TCLSH) check/datasheet.tcl sky130
	$(TCLSH) check/datasheet.tcl sg13g2
# Plots from the run folders of build/ (the run whose results are kept).
plots:
	$(TCLSH) check/plots.tcl sky130
	$(TCLSH) check/plots.tcl sg13g2

# The fresh results of build/ (both kits, every view, netlist-fault verdicts) kept under
# results/<kit>/<corner>/<view>/ with their provenance: commit them with the change that made them.
results:
	$(TCLSH) check/promote.tcl

# The one list of unmet figures (spec/request.tcl inventory x kit x corner x view, cells, benches,
# faults, later releases),
# held against spec/unmet.tcl both ways and this run's results against the committed ones.
unmet:
	$(TCLSH) check/unmet.tcl -check 1

# A release tag only while every unmet item is one proven out of reach (make release TAG=v1.0).
release:
	@test -n "$(TAG)" || { echo "make release TAG=<name>"; exit 1; }
	$(TCLSH) check/unmet.tcl -release 1 -quiet 1
	git tag $(TAG)

full:
	$(MAKE) MODE=full report

# ---- layout: batch Magic draws a cell into build/<kit>/layout/<cell>.{mag,gds}
# Batch Magic exits 0 after a Tcl error in its script ('Error parsing "<script>": ..', the rest of
# the script not run): a drawing step passes only when its log holds no such line and its GDS was
# written (<stem>.magic.log, <stem>.gds).
magic_ok = ! grep -q '^Error parsing' $(1).magic.log && test -s $(1).gds
# Leaf cells drawn per kit (layout/<kit>/<cell>.tcl); logic/ring cells and analog cells.
LAYOUT_LOGIC  := dff_latch nor2 inv_buf tgate vco_delay_stage vco_xamp rsff_duty tff \
                 lg_inv lg_inv2 lg_nand2 lg_nor2 lg_tgmux2 lg_xnor2 dff_tspc vco_buf \
                 lg_inv3 lg_inv4 lg_nand3 lg_tgmux3 lg_xnor3 dff_fb tff_fb
LAYOUT_ANALOG := cp_unit bias mim_unit res_r1 res_r2 cp_trim cp_decap vic
LAYOUT_CELLS  := inv $(LAYOUT_LOGIC) $(LAYOUT_ANALOG)
layouts: $(foreach c,$(LAYOUT_CELLS),build/$(KIT)/layout/$(c).gds)

build/$(KIT)/layout/%.gds: layout/$(KIT)/%.tcl layout/common.tcl kits/$(KIT).tcl
	@mkdir -p build/$(KIT)/layout
	magic -dnull -noconsole -rcfile $$($(TCLSH) kits/path.tcl $(KIT) magicrc) $< > build/$(KIT)/layout/$*.magic.log 2>&1 \
	  && $(call magic_ok,build/$(KIT)/layout/$*) || (tail -20 build/$(KIT)/layout/$*.magic.log; rm -f $@; exit 1)

# ---- sign-off of the toolchain-confirmation cell (the schematic inverter delay is the bench
# result make builds, build/<kit>/tt/inv_delay.meas, the milestone benches' own: one run folder
# per run, where this step had run the bench again into the same folder)
toolchain: build/$(KIT)/netlist/cells.spice build/$(KIT)/layout/inv.gds build/$(KIT)/tt/inv_delay.meas
	$(TCLSH) signoff/drc.tcl $(KIT) inv
	$(TCLSH) signoff/lvs.tcl $(KIT) inv
	$(TCLSH) signoff/pex.tcl $(KIT) inv
	$(TCLSH) bench/run.tcl $(KIT) tt inv_delay -netlist build/$(KIT)/pex/inv.spice -view extracted -out build/pex
	$(TCLSH) signoff/compare.tcl $(KIT) inv_delay build/$(KIT)/tt/inv_delay.meas build/pex/$(KIT)/tt/inv_delay.meas

# Planted netlist faults of the front end: the checker must fail their rows.
faults-fe: build/$(KIT)/netlist/cells.spice
	$(TCLSH) bench/faults/run.tcl $(KIT) dn_half

# Planted netlist fault of the VCO: adjacent stage outputs shorted must fail the VCO rows.
faults-vco: build/$(KIT)/netlist/cells.spice
	$(TCLSH) bench/faults/run.tcl $(KIT) dly_short

# Planted netlist faults of the loop: R1 open at its vctl end must fail the lock rows; the
# halved CP DN unit must fail the static phase offset row (an offset past its limit, or none
# where its loop does not settle in the window: bench/faults/run.tcl).
faults-pll: build/$(KIT)/netlist/cells.spice build/$(KIT)/tt/vco_tuning.meas
	$(TCLSH) bench/faults/run.tcl $(KIT) r1_open
	$(TCLSH) bench/faults/run.tcl $(KIT) dn_half_loop
	$(TCLSH) bench/faults/run.tcl $(KIT) dn_half_cb

# Every planted fault of KIT (netlist and layout); fails unless each is caught.
faults: faults-inv faults-fe faults-vco faults-pll faults-layout faults-pll-layout

faults-inv: build/$(KIT)/netlist/cells.spice build/$(KIT)/layout/inv.gds
	$(TCLSH) signoff/faults/run.tcl $(KIT) inv a y XN MN

# ---- cell-level sign-off (issues 6, 7)
# Logic and ring cells: one shared drawing each (layout/cells/<cell>.tcl, the row-cell engine of
# layout/common.tcl), sizes from the cell's subcircuit in netlist/cells.
$(foreach c,$(LAYOUT_LOGIC),$(eval build/$(KIT)/layout/$(c).gds: layout/cells/$(c).tcl netlist/cells/$(c).sp))
# Layouts are drawn one after another even under -j: they share the generated device cells of
# build/<kit>/layout.
LAYOUT_GDS := $(foreach c,$(LAYOUT_CELLS),build/$(KIT)/layout/$(c).gds)
$(foreach i,$(wordlist 2,$(words $(LAYOUT_GDS)),$(shell seq 1 $(words $(LAYOUT_GDS)))),$(eval $(word $(i),$(LAYOUT_GDS)): | $(word $(shell expr $(i) - 1),$(LAYOUT_GDS))))
# Per cell: DRC, LVS and RC extraction results in build/<kit>/signoff/<cell>.res.
SIGNOFF_SCRIPTS := signoff/cell.tcl signoff/drc.tcl signoff/lvs.tcl signoff/pex.tcl signoff/lib.tcl kits/$(KIT)_drc.tcl
build/$(KIT)/signoff/%.res: build/$(KIT)/layout/%.gds build/$(KIT)/netlist/cells.spice $(SIGNOFF_SCRIPTS) | $(LAYOUT_GDS)
	$(TCLSH) signoff/cell.tcl $(KIT) $*
# The leaf cells' KLayout DRC: ONE run of the kit's deck on a gallery of every leaf cell
# (signoff/gallery.tcl: the cells' own GDS kit(drc,gallery_gap) um apart, report items
# attributed to the cell they lie in, build/<kit>/signoff/gallery.res; an item in no cell
# fails every cell); each leaf cell takes its count from there (cell.tcl -klayout gallery).
# Magic's DRC, LVS and extraction still run per cell.
GALLERY_RES := build/$(KIT)/signoff/gallery.res
$(GALLERY_RES): $(LAYOUT_GDS) signoff/gallery.tcl signoff/gds.tcl signoff/lib.tcl kits/$(KIT).tcl kits/$(KIT)_drc.tcl | $(LAYOUT_GDS)
	$(TCLSH) signoff/gallery.tcl $(KIT) $(LAYOUT_CELLS)
$(foreach c,$(LAYOUT_CELLS),build/$(KIT)/signoff/$(c).res): build/$(KIT)/signoff/%.res: build/$(KIT)/layout/%.gds \
        build/$(KIT)/netlist/cells.spice $(SIGNOFF_SCRIPTS) $(GALLERY_RES) | $(LAYOUT_GDS)
	$(TCLSH) signoff/cell.tcl $(KIT) $* -klayout gallery
# Extracted cells simulated beside the schematic ones: <bench>:<cell> (the bench instantiates the
# cell by name and nothing else of the cell netlist; build/<kit>/pex/<bench>.compare).
PEX_BENCHES := cell_delay_stage:vco_delay_stage cell_dff:dff_latch cell_cp_unit:cp_unit
define pex_bench
build/$(KIT)/pex/$(1).compare: bench/$(1).spice bench/run.tcl build/$(KIT)/signoff/$(2).res build/$(KIT)/netlist/cells.spice
	$(TCLSH) bench/run.tcl $(KIT) tt $(1) -out build
	$(TCLSH) bench/run.tcl $(KIT) tt $(1) -netlist build/$(KIT)/pex/$(2).spice -view extracted -out build/pex
	$(TCLSH) signoff/compare.tcl $(KIT) $(1) build/$(KIT)/tt/$(1).meas build/pex/$(KIT)/tt/$(1).meas
endef
$(foreach p,$(PEX_BENCHES),$(eval $(call pex_bench,$(word 1,$(subst :, ,$(p))),$(word 2,$(subst :, ,$(p))))))
# Abutment: the row cells of each row group side by side on one row, DRC of the row
# (build/<kit>/signoff/abut_<group>.res; the report judges it); the ring group's compact cells
# as the tiler places them, in the tiled vco (signoff/abut.tcl).
build/$(KIT)/signoff/abut.stamp: $(foreach c,$(LAYOUT_LOGIC),build/$(KIT)/layout/$(c).gds) build/$(KIT)/layout/vco.gds signoff/abut.tcl signoff/drc.tcl | $(LAYOUT_GDS)
	@mkdir -p build/$(KIT)/signoff
	$(TCLSH) signoff/abut.tcl $(KIT) $(LAYOUT_LOGIC)
	@touch $@
# All cells of LAYOUT_CELLS; docs/signoff-<kit>.md is generated from the result files and the
# target fails unless every cell is DRC- and LVS-clean.
signoff-cells: guard-ring $(foreach c,$(LAYOUT_CELLS),build/$(KIT)/signoff/$(c).res) build/$(KIT)/signoff/abut.stamp \
               $(foreach p,$(PEX_BENCHES),build/$(KIT)/pex/$(word 1,$(subst :, ,$(p))).compare)
	$(TCLSH) signoff/report.tcl $(KIT) -cells "$(LAYOUT_CELLS)" -benches "$(PEX_BENCHES)" -gallery gallery

# Planted layout faults of signoff/faults/table.tcl: each must be caught.
faults-layout: build/$(KIT)/netlist/cells.spice layouts
	$(TCLSH) signoff/faults/layout.tcl $(KIT)

# ---- analog cells (layout/analog.tcl; issues 6, 7): CP slice, bias, MIM unit, loop-filter
# resistors, drawn from the topology.
ANALOG_SRC := layout/analog.tcl analysis/pll.tcl netlist/gen.tcl $(wildcard netlist/cells/*.sp)
$(foreach c,$(LAYOUT_ANALOG),$(eval build/$(KIT)/layout/$(c).gds: $(ANALOG_SRC)))
# Cells whose MOS devices must sit inside closed tap rings (CP and bias mirrors, trim legs,
# decoupling, VIC).
GUARD_CELLS := cp_unit bias cp_trim cp_decap vic
.PHONY: guard-ring
guard-ring: $(foreach c,$(GUARD_CELLS),build/$(KIT)/layout/$(c).gds)
	@st=0; for c in $(GUARD_CELLS); do $(TCLSH) signoff/guard_ring_check.tcl $(KIT) $$c || st=1; done; exit $$st

# ---- whole PLL (issue 8): composite cells tiled from the leaf cells by layout/tiler.tcl with the
# kit's placement table layout/<kit>/pll_place.tcl, bottom-up: each composite is signed off
# (DRC, LVS against its subcircuit, RC extraction: build/<kit>/signoff/<cell>.res), then the
# whole PLL (signoff/top.tcl: fill, full deck with density, the density fault, LVS, RC
# extraction into build/<kit>/pex/pll.spice, guard rings).
COMPOSITES := pfd div_out div_fb vco cp lf
TILE_SRC   := layout/tiler.tcl layout/$(KIT)/pll_place.tcl layout/analog.tcl layout/common.tcl kits/$(KIT).tcl
COMP_GDS   := $(foreach c,$(COMPOSITES),build/$(KIT)/layout/$(c).gds)
tile_cmd    = @mkdir -p build/$(KIT)/layout; TILE_KIT=$(KIT) TILE_CELL=$(1) magic -dnull -noconsole \
              -rcfile $$($(TCLSH) kits/path.tcl $(KIT) magicrc) layout/tiler.tcl > build/$(KIT)/layout/$(1).magic.log 2>&1 \
              && $(call magic_ok,build/$(KIT)/layout/$(1)) || (tail -20 build/$(KIT)/layout/$(1).magic.log; rm -f build/$(KIT)/layout/$(1).gds; exit 1)
$(COMP_GDS): build/$(KIT)/layout/%.gds: $(TILE_SRC) netlist/cells/%.sp $(LAYOUT_GDS) | $(LAYOUT_GDS)
	$(call tile_cmd,$*)
build/$(KIT)/layout/pll.gds: $(TILE_SRC) netlist/cells/pll.sp $(COMP_GDS) $(LAYOUT_GDS)
	$(call tile_cmd,pll)
.PHONY: composites signoff-composites signoff
composites: $(COMP_GDS) build/$(KIT)/layout/pll.gds
signoff-composites: $(foreach c,$(COMPOSITES),build/$(KIT)/signoff/$(c).res)
	$(TCLSH) signoff/composites.tcl $(KIT) $(COMPOSITES)
signoff: signoff-composites build/$(KIT)/layout/pll.gds build/$(KIT)/netlist/cells.spice
	$(TCLSH) signoff/top.tcl $(KIT) pll
# The whole PLL alone, its composites tiled but not signed off one by one (the CI's form: the
# whole PLL's DRC and LVS hold every composite; their own results only localise an error).
.PHONY: signoff-pll
signoff-pll: build/$(KIT)/layout/pll.gds build/$(KIT)/netlist/cells.spice
	$(TCLSH) signoff/top.tcl $(KIT) pll

# Planted layout faults on the whole PLL (signoff/faults/table_pll.tcl: R1 open, adjacent ring
# outputs shorted, MIM spacing in the C1 array, CP guard rings removed, CP mirror 10 % wide),
# each made by script from the tiled PLL and caught by the whole-PLL LVS, DRC or guard-ring
# check; fails unless every one is (build/<kit>/faults/layout_pll.res).
.PHONY: faults-pll-layout
faults-pll-layout: build/$(KIT)/layout/pll.gds build/$(KIT)/netlist/cells.spice
	$(TCLSH) signoff/faults/layout.tcl $(KIT) -table signoff/faults/table_pll.tcl

# ---- extracted benches of the whole PLL (issue 14): bench/pll_tuning.spice on the whole PLL's
# extraction, beside its schematic run (same deck). The extracted view's results land in
# $(OUT)/pex/<kit>/<corner>/ (check/prov.tcl prov_build_dirs), where pll_op first writes the
# schematic operating point the extracted run reads back (stamped view=schematic: it is the
# schematic's). The R+C netlist is signoff-pll's (signoff/pex.tcl; remade here when missing or
# older than the layout), the C-only one signoff/pex.tcl -mode c. C-only results are no
# extracted-view results (the provenance does not tell the two extractions apart): they run as
# view 'other' into $(OUT)/pexc/, for the record beside the R+C ones (docs/porting.md).
PEX_SRC := build/$(KIT)/layout/pll.gds build/$(KIT)/netlist/cells.spice signoff/pex.tcl signoff/lib.tcl
build/$(KIT)/pex/pll.spice: $(PEX_SRC)
	$(TCLSH) signoff/pex.tcl $(KIT) pll
build/$(KIT)/pex/pll_c.spice: $(PEX_SRC)
	$(TCLSH) signoff/pex.tcl $(KIT) pll -mode c
# kit/corner of a stem 'kit/corner'
kc = $(word 1,$(subst /, ,$(1))) $(word 2,$(subst /, ,$(1)))
$(OUT)/pex/%/pll_op.meas: bench/pll_op.spice bench/run.tcl build/$$(word 1,$$(subst /, ,$$*))/netlist/cells.spice
	$(TCLSH) bench/run.tcl $(call kc,$*) pll_op -mode $(MODE) -out $(OUT)/pex
$(OUT)/pex/%/pll_tuning.meas: bench/pll_tuning.spice bench/run.tcl build/$$(word 1,$$(subst /, ,$$*))/pex/pll.spice $(OUT)/pex/%/pll_op.meas
	$(TCLSH) bench/run.tcl $(call kc,$*) pll_tuning -mode $(MODE) -netlist build/$(word 1,$(subst /, ,$*))/pex/pll.spice -view extracted -out $(OUT)/pex
$(OUT)/pexc/%/pll_op.meas: bench/pll_op.spice bench/run.tcl build/$$(word 1,$$(subst /, ,$$*))/netlist/cells.spice
	$(TCLSH) bench/run.tcl $(call kc,$*) pll_op -mode $(MODE) -out $(OUT)/pexc
$(OUT)/pexc/%/pll_tuning.meas: bench/pll_tuning.spice bench/run.tcl build/$$(word 1,$$(subst /, ,$$*))/pex/pll_c.spice $(OUT)/pexc/%/pll_op.meas
	$(TCLSH) bench/run.tcl $(call kc,$*) pll_tuning -mode $(MODE) -netlist build/$(word 1,$(subst /, ,$*))/pex/pll_c.spice -view other -out $(OUT)/pexc
# (the operating points are kept: make would take them for intermediate files and remove them)
.PRECIOUS: $(OUT)/pex/%/pll_op.meas $(OUT)/pexc/%/pll_op.meas
.PHONY: pex-tuning pex-tuning-c
pex-tuning: $(foreach c,$(CORNERS),$(OUT)/pex/$(KIT)/$(c)/pll_tuning.meas)
	@for c in $(CORNERS); do echo "pll_tuning $(KIT) $$c extracted:" `grep -E '^(fmin|fmax|duty_min|duty_max|p_top) ' $(OUT)/pex/$(KIT)/$$c/pll_tuning.meas`; done
pex-tuning-c: $(foreach c,$(CORNERS),$(OUT)/pexc/$(KIT)/$(c)/pll_tuning.meas)
	@for c in $(CORNERS); do echo "pll_tuning $(KIT) $$c C-only:" `grep -E '^(fmin|fmax|duty_min|duty_max|p_top) ' $(OUT)/pexc/$(KIT)/$$c/pll_tuning.meas`; done

# Where the extracted clock's duty error comes from (issue 35): bench/duty_split.spice (the ring
# taps' split, the two output buffers' delays, the corrector's set and reset delays) on the R+C
# extraction at CORNERS; the schematic view: make build/<kit>/<corner>/duty_split.meas. No row
# reads it (a diagnosis bench).
$(OUT)/pex/%/duty_split.meas: bench/duty_split.spice bench/run.tcl build/$$(word 1,$$(subst /, ,$$*))/pex/pll.spice $(OUT)/pex/%/pll_op.meas
	$(TCLSH) bench/run.tcl $(call kc,$*) duty_split -mode $(MODE) -netlist build/$(word 1,$(subst /, ,$*))/pex/pll.spice -view extracted -out $(OUT)/pex
.PHONY: pex-duty-split
pex-duty-split: $(foreach c,$(CORNERS),$(OUT)/pex/$(KIT)/$(c)/duty_split.meas)
	@for c in $(CORNERS); do echo "duty_split $(KIT) $$c extracted:" `grep -E '^(ring_split|out_split|duty)_' $(OUT)/pex/$(KIT)/$$c/duty_split.meas`; done

# The feedback divider after extraction (issue 35): bench/divider.spice (every ratio at the top
# input frequency) on the extraction of the tiled div_fb, made by its composite sign-off (DRC,
# LVS, RC extraction: build/<kit>/signoff/div_fb.res). The whole PLL's tuning bench sees only
# whether the divider gives edges, not whether it counts right. The output divider has no
# extracted run of its own (its row reads the duty bench, which needs the whole VCO path), so
# the extracted divider row stays not measured; these are the figures of its div_fb half.
$(OUT)/pex/%/divider.meas: bench/divider.spice bench/run.tcl build/$$(word 1,$$(subst /, ,$$*))/signoff/div_fb.res
	$(TCLSH) bench/run.tcl $(call kc,$*) divider -mode $(MODE) -netlist build/$(word 1,$(subst /, ,$*))/pex/div_fb.spice -view extracted -out $(OUT)/pex
.PHONY: pex-divider
pex-divider: $(foreach c,$(CORNERS),$(OUT)/pex/$(KIT)/$(c)/divider.meas)
	@for c in $(CORNERS); do echo "divider $(KIT) $$c extracted div_fb:" `grep -E '^(r_fb_[0-9]+|div_fb_ok|div_fin) ' $(OUT)/pex/$(KIT)/$$c/divider.meas`; done

# The spread of the extracted tuning figures over the netlist's line order (issue 35): the same
# bench on copies of the canonical R+C netlist with their element lines in the order of seeds
# 1, 2, 3 (signoff/pex_shuffle.tcl; in $(OUT)/pexs<seed>/, a folder never promoted; run as the
# extracted view: as view 'other' the runner would put the schematic's wiring loads on it too),
# beside the canonical run of pex-tuning; check/spread.tcl writes each figure's least, greatest
# and spread to $(OUT)/pex/<kit>/<corner>/pll_tuning.<form>.spread (make results keeps it).
SPREAD_SEEDS := 1 2 3
build/$(KIT)/pex/pll_s%.spice: build/$(KIT)/pex/pll.spice signoff/pex_shuffle.tcl
	$(TCLSH) signoff/pex_shuffle.tcl $< $@ $*
$(OUT)/pexs%/pll_op.meas: bench/pll_op.spice bench/run.tcl build/$$(word 2,$$(subst /, ,$$*))/netlist/cells.spice
	$(TCLSH) bench/run.tcl $(word 2,$(subst /, ,$*)) $(word 3,$(subst /, ,$*)) pll_op -mode $(MODE) -out $(OUT)/pexs$(word 1,$(subst /, ,$*))
$(OUT)/pexs%/pll_tuning.meas: bench/pll_tuning.spice bench/run.tcl build/$$(word 2,$$(subst /, ,$$*))/pex/pll_s$$(word 1,$$(subst /, ,$$*)).spice $(OUT)/pexs%/pll_op.meas
	$(TCLSH) bench/run.tcl $(word 2,$(subst /, ,$*)) $(word 3,$(subst /, ,$*)) pll_tuning -mode $(MODE) -netlist build/$(word 2,$(subst /, ,$*))/pex/pll_s$(word 1,$(subst /, ,$*)).spice -view extracted -out $(OUT)/pexs$(word 1,$(subst /, ,$*))
.PRECIOUS: $(OUT)/pexs%/pll_op.meas
.PHONY: pex-spread
pex-spread: $(foreach c,$(CORNERS),$(OUT)/pex/$(KIT)/$(c)/pll_tuning.meas $(foreach s,$(SPREAD_SEEDS),$(OUT)/pexs$(s)/$(KIT)/$(c)/pll_tuning.meas))
	@st=0; for c in $(CORNERS); do $(TCLSH) check/spread.tcl $(KIT) $$c $(MODE) || st=1; done; exit $$st

# ---- the PVT matrix (issue 26): the benches of spec(pvt,benches) at every point of spec(pvt)
# (5 processes x 3 temperatures x 3 supplies, and the extreme devices with the opposite R/C:
# spec/spec.tcl), short forms, one run folder and one ngspice thread per point and bench:
# $(OUT)/<kit>/<point>/<bench>.meas, kept by make results like the corners' (commit them). The
# benches are listed bench by bench (every point of the cheap ones first), so that make -jN
# fills the points of one bench before the next. make pvt-report: the rows over the matrix and
# the worst point of each (check/pvt.tcl).
spec_list  = $(shell echo 'source spec/spec.tcl; puts $$spec($(1))' | $(TCLSH))
PVT_POINTS  := $(call spec_list,pvt)
PVT_BENCHES := $(call spec_list,pvt$(comma)benches)
# $(call pvt_meas,<dir>,<kit>,<benches>,<points>): one result per bench and point
pvt_meas = $(foreach b,$(3),$(foreach p,$(4),$(1)/$(2)/$(p)/$(b).meas))
.PHONY: pvt pvt-ci pvt-report
pvt: $(call pvt_meas,$(OUT),$(KIT),$(PVT_BENCHES),$(PVT_POINTS))
	$(TCLSH) check/pvt.tcl -kits $(KIT) -build $(OUT)
# CI: the bias bench (short form) and the VCO tuning in its ends form (the short form's first and
# last control voltages, build/ends/) at the points of PVT_CI_POINTS, held against the committed
# ends form and its bottom against the committed short form (tests/pvt_cases.tcl -ends, which
# prints the points it did not run); the rows are judged by the unmet list, from the committed
# results at the other points. make results keeps the ends form under results/<kit>/<point>/ends/.
# PVT_CI_POINTS: a fixed list, the four corners of temperature and supply of every process and
# the opposite-R/C points at their low and high supply (24 of 51): at all 51 the CI run passed
# 60 minutes (README, 'CI budget'). make pvt-ci PVT_CI_POINTS='$(PVT_POINTS)' runs all of them.
PVT_CI_POINTS := $(filter %_m40_lo %_m40_hi %_125_lo %_125_hi,$(PVT_POINTS))
pvt-ci:
	$(MAKE) --no-print-directory MODE=short $(call pvt_meas,build,$(KIT),bias,$(PVT_CI_POINTS))
	$(MAKE) --no-print-directory MODE=ends $(call pvt_meas,build/ends,$(KIT),vco_tuning,$(PVT_CI_POINTS))
	$(TCLSH) tests/pvt_cases.tcl -ends $(KIT) $(PVT_CI_POINTS)
pvt-report:
	$(TCLSH) check/pvt.tcl -kits $(KIT)

# ---- CI short form, both kits
test: tools
	$(TCLSH) tests/run.tcl

clean:
	rm -rf build
