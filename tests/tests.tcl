# The CI short form: one line per test, each a shell command that exits 0 on success.
# Long tests first so two jobs stay busy. tests/run.tcl generates both kits' netlists first.
# The closed loop (make pll, make faults-pll) is not in the CI short form: one locked transient
# of the whole PLL takes 10 to 70 minutes (about 560 transistors, 3000 equations, 10 ps steps
# for 0.7 us); the 60-minute budget on 2 cores cannot hold it (README, 'CI budget'). Its
# figures come from the committed results (results/, make results), fresh while their inputs
# are unchanged; the unmet list (last, tests/run.tcl) lists them when stale.
# Everything that draws, reads or rewrites build/<kit>/layout runs in ONE chain per kit, in
# order: side by side they read half-written cells (the tiler re-saves the leaf cells it
# tiles; a fault copies a cell while the sign-off extracts it): seen as 'no instance MN0_0 in
# cp_trim' and 'the gallery did not run' with the PLL's sign-off beside the layout faults.
#   milestone benches (the toolchain step reads their inv_delay result), the toolchain
#   inverter and its faults (each caught by its expected verdict, beside a control copy); the LVS
#   gate's own cases on the inverter (tests/lvs_gate_cases.tcl: missing or garbled netlist,
#   cell not drawn, stand-in tools that fail, the fault runner never counting a crash); the cell
#   sign-off (DRC, LVS, extraction of every leaf cell,
#   docs/signoff-<kit>.md) and its planted faults (signoff/faults/table.tcl); the whole PLL's
#   sign-off in its CI form (signoff-pll: composites tiled, fill, full DRC with density and its
#   density fault, LVS, extraction, guard rings) and its planted faults (table_pll.tcl); then
#   every DRC gate fed removed or garbled inputs (tests/drc_gate_cases.tcl: copies of the kit
#   tables and deck folder, dgc_* copies of inv, mim_unit and the tiled pll).
#   Measured (tests/run.tcl 'layout-*', JOBS=2 on 2 pinned cores of a shared 8-core machine):
#   before issue 25's DRC part (a50f077) 300 s CPU SKY130, 660 s SG13G2; with it (this list)
#   455 s and 927 s: the gate cases about 120 s and 215 s of it, the poly and MIM fault lines
#   about 75 s and 90 s, KLayout's reading of each GDS before a deck runs the rest.
#   Then the extracted whole PLL (issue 14): the C-only extraction beside signoff-pll's R+C one,
#   the extracted netlist's check fed damaged copies (tests/pex_cases.tcl), and the short form of
#   the open-loop tuning bench on the R+C extraction at tt (bench/pll_tuning.spice: the bottom and
#   the top of the control range and the supply rail; make pex-tuning), held against the committed
#   full form within the committed short form's spread over line orders (tests/pex_tuning_cases.tcl);
#   its figures also feed the unmet list's extracted vco_range at tt. R+C, not C-only: with KLU it fits (its cost: docs/porting.md).
#   After the check's cases, the canonical form's (tests/pex_canon_cases.tcl: scrambled copies
#   of the R+C netlist must give it byte for byte, a damaged copy must not; about 10 s a kit).
#   Not here: the divider bench on the extraction of the tiled feedback divider (make
#   pex-divider, issue 35). The down-counter it replaced failed at speed, and the ratios it
#   measured there moved with the extraction's last digits: two builds whose div_fb netlists
#   differed in one capacitor's fourth digit (0.5044 / 0.5045 fF) gave r_fb_1 2.01568 and 2.02008
#   at SKY130 tt, more than the bench's stated repeatability, so CI's comparison with the
#   committed result could not hold. The shift-register divider counts every ratio there; its
#   repeatability over builds is not measured yet, and its committed results
#   (results/<kit>/<corner>/extracted/divider.meas) feed the unmet list until it is.
foreach kit {sg13g2 sky130} {
    test layout-$kit "make --no-print-directory KIT=$kit m1-benches && make --no-print-directory KIT=$kit toolchain && make --no-print-directory KIT=$kit faults-inv && tclsh tests/lvs_gate_cases.tcl $kit && make --no-print-directory -j2 KIT=$kit signoff-cells && make --no-print-directory KIT=$kit faults-layout && make --no-print-directory -j2 KIT=$kit signoff-pll && make --no-print-directory KIT=$kit faults-pll-layout && tclsh tests/drc_gate_cases.tcl $kit && tclsh tests/guard_gate_cases.tcl $kit && make --no-print-directory KIT=$kit build/$kit/pex/pll_c.spice && tclsh tests/pex_cases.tcl $kit && tclsh tests/pex_canon_cases.tcl $kit && make --no-print-directory KIT=$kit CORNERS=tt pex-tuning && tclsh tests/pex_tuning_cases.tcl $kit"
}
foreach kit {sg13g2 sky130} {
    # the VCO benches, then the in-lock SPO by charge balance at every corner (minutes; its
    # rows are judged by the unmet list at the end, where the failing ones are listed), and the
    # planted fault of the charge-balance bench (halved CP DN unit); they use the VCO's tuning
    # result: one test, so no two make runs build the same file. The SPO Monte Carlo (pll_mc,
    # 30 runs: its run time is in the README's generated cost table) is read from its committed
    # result, like the closed loop.
    # (the benches alone: their rows are judged by the unmet list at the end, where a failing
    # row is a listed miss; 'make vco' fails on any failing row, and failed CI on SKY130 ff's
    # VCO-path power, which the unmet list lists). The duty bench (the costliest VCO bench: a
    # 1 GHz transient through every output ratio) runs at tt; at ss and ff its figures come from
    # the committed results, fresh or listed stale: the PVT matrix's CI runs (issue 26) took the
    # budget their ss and ff runs had (README, 'CI budget'; the run at 6cbb605 on two quiet cores
    # came near the 60 minutes with the divider at every corner). The divider bench is not run
    # here at all since issue 35 (its figures at tt, ss and ff come from the committed results):
    # the clean-clone run at b181789 took 3915 s on two quiet cores with it at tt (208 s SG13G2,
    # 142 s SKY130) and the PVT matrix at 51 points.
    set vb {}
    foreach c {tt ss ff} { foreach b {vic_iv vco_tuning vco_startup spo_cb} { lappend vb build/$kit/$c/$b.meas } }
    lappend vb build/$kit/tt/duty.meas
    test vco-$kit           "make --no-print-directory -j2 [join $vb] && tclsh bench/faults/run.tcl $kit dn_half_cb"
    test frontend-$kit      "make --no-print-directory KIT=$kit frontend-benches"
}
# The PVT matrix (issue 26): the bias bench and the VCO tuning's ends form at 24 of the 51
# points (make pvt-ci: the Makefile's PVT_CI_POINTS, a fixed list), held against the committed
# ends form and the bottom against the committed short form (tests/pvt_cases.tcl -ends); the
# other points and the other benches of the matrix come from their committed results (make
# pvt), judged by the unmet list like the closed loop's. Then the gates' own cases on synthetic
# results.
foreach kit {sg13g2 sky130} {
    test pvt-$kit           "make --no-print-directory -j2 KIT=$kit pvt-ci"
}
test pvt-cases              "tclsh tests/pvt_cases.tcl"
foreach kit {sky130 sg13g2} {
    test faults-fe-$kit     "make --no-print-directory KIT=$kit faults-fe"
    test faults-vco-$kit    "make --no-print-directory KIT=$kit faults-vco"
    test analysis-$kit      "tclsh analysis/pll.tcl $kit"
}
# the hand analysis's least and greatest values against independent selections (both kits)
test analysis-cases         "tclsh tests/analysis_cases.tcl"
# the benches' trim-code selections (cp_mc, pll_lock, pll_mc, spo_cb) and pll_tuning's nearest
# point run over given figures in both orders (ngspice, one thread each, seconds)
test bench-select-cases     "tclsh tests/bench_select_cases.tcl"
test checker-cases          "tclsh tests/check_cases.tcl"
# Every spec row x kit x value x side: a case past its limit fails, at and inside pass (cases
# generated from the spec, committed as tests/cases/gates.txt); mutants of the judge caught.
test gate-cases             "tclsh tests/gate_cases.tcl"
# one figure of one corner of one kit just past its limit, every other figure of both kits at
# every corner inside: the checker and the unmet list must name that item alone
test item-cases             "tclsh tests/item_cases.tcl"
# the bench and netlist-fault runners on garbled or failed runs (no result kept, no catch)
test runner-cases           "tclsh tests/runner_cases.tcl"
# Every kit's corners against the spec's corner table (device, R and C sections by what they
# load, temperature, supply) with planted kit tables that must fail; 'nokit' refused.
test corner-cases           "tclsh tests/corner_cases.tcl"
# The unmet list's planted cases (fresh clone, unlisted failure, listed pass, stale, ...), the
# spec against the request (its table held by content, no limit eased, every eased copy
# caught), and the datasheets as the committed results give them.
test unmet-cases            "tclsh tests/unmet_cases.tcl"
# The drawing rules fail when batch Magic stops on a Tcl error or writes no GDS (scratch copies).
test draw-step-cases        "tclsh tests/draw_step_cases.tcl"
# A result's input hash refuses to be made without PDK_ROOT (the kit's set-up in it).
test prov-cases             "tclsh tests/prov_cases.tcl"
test spec-request           "tclsh tests/request_cases.tcl"
# the datasheets and the generated blocks of README.md and docs/porting.md as the committed
# results give them (a figure edited in a copy, or a result changed, must be caught); every
# figure of the hand-written docs names its run or source
test docgen-cases           "tclsh tests/docgen_cases.tcl"
test docfig-cases           "tclsh tests/docfig_cases.tcl"
# the one reduction procedure of the checker side: min and max on unequal inputs, both orders
test reduce-cases           "tclsh tests/reduce_cases.tcl"
# the extracted figures' spread over the netlist's line order (check/spread.tcl): least, greatest
# and spread on unequal inputs in both orders, a figure or a result missing, garbled, mis-stamped
test spread-cases           "tclsh tests/spread_cases.tcl"
# signoff/compare.tcl fed its inputs intact, removed and garbled (tests/compare_cases.tcl)
test compare-cases          "tclsh tests/compare_cases.tcl"
# signoff/report.tcl fed its result files intact, removed, garbled and failing (tests/report_cases.tcl)
test report-cases           "tclsh tests/report_cases.tcl"
# signoff/abut.tcl fed removed and garbled row-cell records; signoff/composites.tcl (make
# signoff-composites' verdict) fed passing, failing, removed and garbled composite results
test abut-cases             "tclsh tests/abut_cases.tcl"
test composites-cases       "tclsh tests/composites_cases.tcl"
# Gallery DRC of signoff-cells: report items attributed to the right cell, strays never dropped.
test gallery-attribution    "tclsh tests/gallery_cases.tcl"
test netlist-rejects        "tclsh tests/netlist_cases.tcl"
# the fixed-seed Monte Carlo repeats bit for bit, on both kits
test mc-repeat-sky130       "tclsh tests/mc_repeat.tcl sky130"
test mc-repeat-sg13g2       "tclsh tests/mc_repeat.tcl sg13g2"
# its comparison fed planted pairs: equal, differing, empty, garbled, removed (no simulation)
test mc-repeat-cases        "tclsh tests/mc_repeat_cases.tcl"
# documents cited by title and section, never by file name or number
test cite-cases             "tclsh tests/cite_cases.tcl"
