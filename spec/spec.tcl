# Laptick specification table: the limit of every row, per kit. The specification owns every
# limit; the request's nine rows (spec/request.tcl) also carry the requested figure, printed
# beside the limit, and a limit is never eased past it (tests/request_cases.tcl). Fixed at the
# first milestone (docs/milestone1.md); no limit is edited after it. Each row:
#   kind   max | min | within | spans    (how measured values are held against the limit)
#   meas   list of <bench>.<name>        (values read from build/<kit>/<corner>/<bench>.meas)
#   unit   SI unit of the values
#   requested,<kit>  the requested figure (the request's nine rows only), in the same form as
#          the limit, printed beside it; a design row has none
#   limit,<kit>  the limit for that kit
#   reason why the limit differs from the requested figure ("" where it does not; the request's
#          rows must have "")
#   modes  (optional) the bench forms that measure the row (full: a short-form result does not)
#   corners (optional) the corners the row is measured at
#   cross  (optional) {<bench>.<name> <reltol>}: a figure of another method the row's values must
#          agree with
#   runs   (optional) {<bench>.<name> <n>}: a Monte Carlo row; a result of fewer than n runs is
#          no figure (the row is not measured)
# within/spans take {lo hi}; within: every value in [lo,hi]; spans: first value <= lo and second >= hi.
# Design rows (every row but the request's nine) are figures the design needs; the comment above
# each says where its limit comes from.

set spec(rows) {supply vco_range reference power lock spo mismatch duty trim_cover}
# The design rows beside the request's: every entry of this table that is a row (not the row
# list above, the cell, bench, fault and later-release maps at the end, or a per-kit key), sorted.
proc spec_extra_rows {} {
    global spec
    lsort [lmap n [array names spec] {expr {[string match *,* $n] || $n in {rows cells benches faults later pvt} || $n in $spec(rows) ? [continue] : $n}}]
}

# The request names the nominal supply (1.8 V, 1.2 V); the row holds the supply the loop ran from
# at each corner (nominal -10 %, nominal, +10 %) inside the range around it the PLL must work over.
set spec(supply) {
    kind within meas {pll_lock.vdd} unit V
    requested,sky130 {1.8 1.8} requested,sg13g2 {1.2 1.2}
    limit,sky130 {1.62 1.98} limit,sg13g2 {1.08 1.32}
    reason ""
}
set spec(vco_range) {
    kind spans meas {vco_tuning.fmin vco_tuning.fmax} unit Hz
    requested,sky130 {100e6 1e9} requested,sg13g2 {100e6 1e9}
    limit,sky130 {100e6 1e9} limit,sg13g2 {100e6 1e9}
    reason ""
}
# The reference the loop holds with zero cycle slips over the last 20 reference cycles,
# measured from the reference's own edges (pll_lock.fref_lock, written only when no cycle
# slipped); the mean feedback frequency over the same cycles is its cross-check (0.1 %: one
# slip in 20 cycles moves it 5 %). Restored to the requested figure by issue 12 (the revision of
# milestone 1, 49.95..50.05 MHz on the mean feedback frequency, is withdrawn).
set spec(reference) {
    kind within meas {pll_lock.fref_lock} unit Hz cross {pll_lock.fb_mean 1e-3}
    requested,sky130 {50e6 50e6} requested,sg13g2 {50e6 50e6}
    limit,sky130 {50e6 50e6} limit,sg13g2 {50e6 50e6}
    reason ""
}
set spec(power) {
    kind max meas {pll_lock.p_total} unit W
    requested,sky130 {4e-3} requested,sg13g2 {4e-3}
    limit,sky130 4e-3 limit,sg13g2 4e-3
    reason ""
}
set spec(lock) {
    kind max meas {pll_lock.t_lock_max} unit s
    requested,sky130 {5e-6} requested,sg13g2 {5e-6}
    limit,sky130 5e-6 limit,sg13g2 5e-6
    reason ""
}
set spec(spo) {
    kind max meas {pll_lock.spo_abs_trim} unit s
    requested,sky130 {20e-12} requested,sg13g2 {20e-12}
    limit,sky130 20e-12 limit,sg13g2 20e-12
    reason ""
}
# The request's Monte Carlo is 30 runs (fixed seed, before and after trim): fewer is no figure.
set spec(mismatch) {
    kind max meas {cp_mc.mm_after_abs_max} unit % runs {cp_mc.runs 30}
    requested,sky130 {2} requested,sg13g2 {2}
    limit,sky130 2 limit,sg13g2 2
    reason ""
}
set spec(duty) {
    kind within meas {duty.duty_min duty.duty_max} unit %
    requested,sky130 {48 52} requested,sg13g2 {48 52}
    limit,sky130 {48 52} limit,sg13g2 {48 52}
    reason ""
}
set spec(trim_cover) {
    kind min meas {cp_mc.cover_ratio} unit {} runs {cp_mc.runs 30}
    requested,sky130 {1} requested,sg13g2 {1}
    limit,sky130 1 limit,sg13g2 1
    reason ""
}

# ---- design rows: front end (issue 3).
# Icp at code 8 within +/-40 % of 16 uA: the loop design (analysis/pll.tcl) keeps the phase
# margin >= 55 deg over a 2.7x spread of Icp*Kvco; the constant-gm reference and DAC use 1.4x.
set spec(cp_current) {
    kind within meas {cp_iv.i_up_c8 cp_iv.i_dn_c8} unit A
    limit,sky130 {9.6e-6 22.4e-6} limit,sg13g2 {9.6e-6 22.4e-6}
    reason ""
}
# Every CP-current code 1..15 (the request: "CP current ... for each trim code"), UP and DN, at
# mid-range: its current over its design value code x the DAC unit (hand analysis: Icp = code x
# Iref/5 = code x 2 uA) within the same +/-40 % as code 8 above, for the same reason: each code
# is the loop's Icp at its own divider ratio (code = round(0.75 N)), and the phase margin holds
# only while Icp stays within 1.4x of its design value.
set spec(cp_code_current) {
    kind within unit {} meas {
        cp_iv.i_up_rel_c1 cp_iv.i_up_rel_c2 cp_iv.i_up_rel_c3 cp_iv.i_up_rel_c4 cp_iv.i_up_rel_c5
        cp_iv.i_up_rel_c6 cp_iv.i_up_rel_c7 cp_iv.i_up_rel_c8 cp_iv.i_up_rel_c9 cp_iv.i_up_rel_c10
        cp_iv.i_up_rel_c11 cp_iv.i_up_rel_c12 cp_iv.i_up_rel_c13 cp_iv.i_up_rel_c14 cp_iv.i_up_rel_c15
        cp_iv.i_dn_rel_c1 cp_iv.i_dn_rel_c2 cp_iv.i_dn_rel_c3 cp_iv.i_dn_rel_c4 cp_iv.i_dn_rel_c5
        cp_iv.i_dn_rel_c6 cp_iv.i_dn_rel_c7 cp_iv.i_dn_rel_c8 cp_iv.i_dn_rel_c9 cp_iv.i_dn_rel_c10
        cp_iv.i_dn_rel_c11 cp_iv.i_dn_rel_c12 cp_iv.i_dn_rel_c13 cp_iv.i_dn_rel_c14 cp_iv.i_dn_rel_c15
    }
    limit,sky130 {0.6 1.4} limit,sg13g2 {0.6 1.4}
    reason ""
}
set spec(cp_dac_monotonic) {
    kind min meas {cp_iv.dac_monotonic} unit {}
    limit,sky130 1 limit,sg13g2 1
    reason ""
}
# Average (UP-DN)/vdd against phase over -0.9..0.9 of the period: worst error as a fraction of T.
set spec(pfd_transfer) {
    kind max meas {pfd.pfd_transfer_err} unit {}
    limit,sky130 0.02 limit,sg13g2 0.02
    reason ""
}
# No dead zone: the CP charge gained for a 10 ps phase error is at least half the gain per ps
# seen at 50 ps.
set spec(pfd_dead_zone) {
    kind min meas {cp_deadzone.dz_ratio} unit {}
    limit,sky130 0.5 limit,sg13g2 0.5
    reason ""
}
set spec(bias_startup) {
    kind min meas {bias.startup_ok} unit {}
    limit,sky130 1 limit,sg13g2 1
    reason ""
}

# ---- design rows: VCO side (issue 4).
# The VCO starts by itself (no initial condition) from its operating point at both ends of
# the control range, from power-on and from bias-on (bench/vco_startup.spice).
set spec(vco_startup) {
    kind min meas {vco_startup.startup_ok} unit {}
    limit,sky130 1 limit,sg13g2 1
    reason ""
}
# The VCO oscillates at every point of the usable control range (a ring stuck at the bottom
# would still meet the vco_range row's "fmin <= 100 MHz").
set spec(vco_oscillates) {
    kind min meas {vco_tuning.oscillates} unit {}
    limit,sky130 1 limit,sg13g2 1
    reason ""
}
# Frequency rises with the control voltage from 100 MHz up (a falling stretch would latch the
# loop); the VIC current rises over the whole usable control range.
set spec(vco_monotonic) {
    kind min meas {vco_tuning.monotonic vic_iv.monotonic} unit {}
    limit,sky130 1 limit,sg13g2 1
    reason ""
}
# VIC I-V linearity (the request's bench): over the locking window (the control voltages where
# the VCO crosses 100 MHz and 1 GHz, from vco_tuning) the VIC's local transconductance (slope
# over 50 mV) against its mean slope over the window, least and greatest. The loop filter is
# designed for a Kvco from 0.6 to 1.6 times its estimate (hand analysis, dsn(kv_spread)); the
# VIC current sets the VCO's frequency, so its slope must stay within that spread.
set spec(vic_linearity) {
    kind within meas {vic_iv.gm_rel_min vic_iv.gm_rel_max} unit {}
    limit,sky130 {0.6 1.6} limit,sg13g2 {0.6 1.6}
    reason ""
}
# Every output ratio /1../32 counts right at 1 GHz (duty bench, from the VCO) and every
# feedback ratio N = 2..20 at 1.2 GHz (divider bench).
set spec(divider) {
    kind min meas {duty.div_out_ok divider.div_fb_ok} unit {}
    limit,sky130 1 limit,sg13g2 1
    reason ""
}
# The VCO path alone (VCO, duty corrector, both dividers) at 1 GHz within the PLL's 4 mW.
set spec(vco_power) {
    kind max meas {duty.p_vco_path} unit W
    limit,sky130 4e-3 limit,sg13g2 4e-3
    reason ""
}

# The ring stage after extraction (issue 14, signoff-cells): the extracted ring-stage cell's ring
# frequency within 30 % of the schematic ring's that carries the cell's own wiring load
# (bench/cell_delay_stage.spice fring_rel, its reference ring; measured at tt, where the cell
# benches run). The bare schematic ring is no reference: its nodes hold a few fF of device
# capacitance, and the cell's wiring alone made the extracted ring 62 % slower (docs/porting.md).
# On the schematic the figure holds the bench's reference ring against the topology's stage.
set spec(ring_stage_pex) {
    kind within meas {cell_delay_stage.fring_rel} unit {} corners tt
    limit,sky130 {0.7 1.3} limit,sg13g2 {0.7 1.3}
    reason ""
}

# ---- design rows: closed loop (issue 5).
# Duty cycle of the corrected clock in lock at 1 GHz (the whole PLL, bench/pll_lock.spice).
set spec(lock_duty) {
    kind within meas {pll_lock.duty_clk} unit %
    limit,sky130 {48 52} limit,sg13g2 {48 52}
    reason ""
}
# Full form only: from the control voltage at 0 V the full-range PFD pulls the loop in to 1 GHz.
set spec(pull_in) {
    kind min meas {pll_lock.locked_rail} unit {} modes full
    limit,sky130 1 limit,sg13g2 1
    reason ""
}
# SPO after trim by charge balance of the PLL's own PFD/CP/bias at the locked control voltage
# (bench/spo_cb.spice): the in-lock offset at every corner without a CPU-hours loop transient.
set spec(spo_cb) {
    kind max meas {spo_cb.spo_cb_abs} unit s
    limit,sky130 20e-12 limit,sg13g2 20e-12
    reason ""
}
# Monte Carlo of the locked loop (tt only, fixed seed; charge balance as spo_cb): |SPO| after
# trim, worst run.
set spec(spo_mc) {
    kind max meas {pll_mc.spo_after_abs_max} unit s corners tt runs {pll_mc.runs 30}
    limit,sky130 20e-12 limit,sg13g2 20e-12
    reason ""
}

# ---- the clock over the whole control range (issue 35), both views, full form of
# bench/pll_tuning.spice (the whole PLL open loop at 8 control voltages over the usable range,
# at the supply rail, and where the VCO runs at 100 MHz, 500 MHz and 1 GHz).
# The corrected clock follows the VCO edge for edge wherever the VCO can be driven, up to the
# control node at the supply (the most the loop filter can reach): clk periods over VCO periods
# counted in the same window (follow_*), 0 where clk gave no count or the VCO did not run. A
# clock that misses VCO edges leaves the feedback divider short of edges and a loop locking from
# a discharged filter runs to the rail; one missed edge in the 40 counted is 0.975, so the limit
# 0.999..1.001 holds the count exact.
set spec(clk_follows) {
    kind within meas {pll_tuning.follow_min pll_tuning.follow_max} unit {} modes full
    limit,sky130 {0.999 1.001} limit,sg13g2 {0.999 1.001}
    reason ""
}
# The feedback divider behind the clock keeps dividing wherever the VCO can be driven: over 40
# counted clk periods (two cycles of N = 20) its output rises at least once (fbc_*, 1 or 2; 0
# when the divider stops). A divider that stops at a fast VCO leaves the PFD without feedback
# edges, and a loop locking from a discharged filter then runs to the rail and stays there.
set spec(fb_follows) {
    kind min meas {pll_tuning.fbc_min} unit {} modes full
    limit,sky130 1 limit,sg13g2 1
    reason ""
}
# The corrected clock's duty at every point where it is counted, the rail included: the duty
# row's limit (the request's 50 +/- 2 %) over the whole range, not only over 100 MHz..1 GHz, so
# that the clock the dividers and the die see is valid wherever the loop can drive the VCO.
set spec(clk_duty) {
    kind within meas {pll_tuning.cduty_min pll_tuning.cduty_max} unit % modes full
    limit,sky130 {48 52} limit,sg13g2 {48 52}
    reason ""
}

# ---- the extracted view (issue 14): rows that read another bench there. The schematic rows
# vco_range and duty read vco_tuning and duty, which run the VCO alone with its duty-corrector
# load; the layout holds those cells only inside the whole tiled PLL, and the wiring that sets
# the extracted speed (the ring's routing across the VCO row, the VCO output and clk nets) exists
# only in the whole PLL's extraction (build/<kit>/pex/pll.spice). In the extracted view these
# rows read the open-loop tuning bench of the whole PLL, bench/pll_tuning.spice, run with the
# same deck on both netlists: fmin and fmax over its 8 control voltages; duty over the band
# 100 MHz..1 GHz: at the control voltages where the VCO runs at 100 MHz, 500 MHz and 1 GHz
# themselves and at every grid point in between (issue 35). Limits, kind and unit stay the row's. Each entry replaces
# the row's 'meas' (and 'modes') in that view:
#   spec(meas,<view>) {<row> {meas {<bench>.<name> ...} ?modes {short|full ...}?} ...}
# duty: full form only (the short form runs the bottom and the top of the range and the rail: no
# point in the band); vco_range: both forms (the short form's ends are the full form's).
set spec(meas,extracted) {
    vco_range {meas {pll_tuning.fmin pll_tuning.fmax}}
    duty      {meas {pll_tuning.duty_min pll_tuning.duty_max} modes full}
}
# A row as it is judged in a view: its entry, with the view's 'meas' and 'modes' where
# spec(meas,<view>) names the row (check/check.tcl check_row, check/unmet.tcl, check/datasheet.tcl).
proc spec_row {row {view schematic}} {
    global spec
    if {![info exists spec($row)]} { error "no row '$row' in spec" }
    set r $spec($row)
    if {[info exists spec(meas,$view)] && [dict exists $spec(meas,$view) $row]} {
        set r [dict merge $r [dict get $spec(meas,$view) $row]]
    }
    return $r
}

# ---- corners (issue 13): what every kit's corner must load and where it runs. The request asks
# for TT and two extreme corners; the extremes pair the device corner with the resistor and
# capacitor corner that slows the same paths (slow devices with high R and C at 125 C and the
# supply 10 % low; fast devices with low R and C at -40 C and 10 % high). Each kit table's
# kit(corner,<c>) is held against this table by tests/corner_cases.tcl: temperature and
# supply from the record, the device, R and C sections by what they load (bench/corner_char:
# drive, resistance, capacitance at 27 C and nominal supply, against tt's).
#   device typical|slow|fast   R, C typical|high|low   temp in C   supply: times the nominal
set spec(corner,tt) {device typical R typical C typical temp 27  supply 1.0}
set spec(corner,ss) {device slow    R high    C high    temp 125 supply 0.9}
set spec(corner,ff) {device fast    R low     C low     temp -40 supply 1.1}

# ---- the PVT matrix (issue 26): a microcontroller die runs over -40..125 C and a +/-10 % supply
# at whatever process it lands on. The three corners above pair slow devices with the hot, low
# supply and fast ones with the cold, high supply; the matrix also runs slow devices cold, fast
# devices hot, the skewed processes (sf: slow nMOS with fast pMOS; fs the reverse) and each
# process at every supply. R and C: typical with tt, sf and fs; the extreme devices with the
# R/C that slows the same paths (ss, ff as the corners above), and also with the opposite R/C
# where that is the worse case of a row: the bias reference is a constant-gm (beta-multiplier)
# cell, Iref = 2/(mu Cox (W/L) R^2) (1 - 1/sqrt(K))^2, so the CP currents (every code), the
# VIC's bias and the VCO's standby current run highest with slow devices (low mu), low R and the
# hot end (mu falls with temperature), and lowest with fast devices, high R and the cold end:
# ssrl (slow devices, low R and C) at 125 C and ffrh (fast devices, high R and C) at -40 C, at
# every supply. Points are named <process>_<temperature>_<supply> (m40 = -40 C; lo, nom, hi =
# 0.9, 1.0, 1.1 times the nominal supply): 5 x 3 x 3 + 2 x 3 = 51 per kit. Each point is a
# corner record like the three above (spec(corner,<point>)); every kit table's points
# (kits/kit.tcl kit_pvt_expand) are held against them by tests/corner_cases.tcl.
set spec(pvt,process) {
    tt   {device typical R typical C typical}
    ss   {device slow    R high    C high}
    ff   {device fast    R low     C low}
    sf   {device sf      R typical C typical}
    fs   {device fs      R typical C typical}
    ssrl {device slow    R low     C low}
    ffrh {device fast    R high    C high}
}
set spec(pvt,temps)    {m40 -40 27 27 125 125}
set spec(pvt,supplies) {lo 0.9 nom 1.0 hi 1.1}
set spec(pvt,only)     {ssrl 125 ffrh m40}
set spec(pvt) {}
foreach {p rec} $spec(pvt,process) {
    foreach {tn t} $spec(pvt,temps) {
        if {[dict exists $spec(pvt,only) $p] && $tn ni [dict get $spec(pvt,only) $p]} continue
        foreach {sn v} $spec(pvt,supplies) {
            lappend spec(pvt) ${p}_${tn}_$sn
            set spec(corner,${p}_${tn}_$sn) [concat $rec [list temp $t supply $v]]
        }
    }
}
unset -nocomplain p rec tn t sn v
# The benches run at every point of the matrix (short forms, make pvt): the bias reference and
# its start-up, VIC I-V, VCO tuning and start-up, CP current of every code, the CP Monte Carlo
# (mismatch after trim), PFD transfer and dead zone, both dividers, duty at the 100 MHz,
# 500 MHz and 1 GHz points of the point's own tuning curve. Every row whose benches are all
# among these is judged at every point (check/unmet.tcl); CI runs the first two (tests/tests.tcl).
set spec(pvt,benches) {bias vco_tuning vic_iv cp_iv pfd cp_deadzone vco_startup divider cp_mc duty}
# The rows judged over the matrix: every row that reads only benches of the matrix and is not
# restricted to some corners.
proc spec_pvt_rows {} {
    global spec
    set out {}
    foreach row [concat $spec(rows) [spec_extra_rows]] {
        set r [spec_row $row]
        if {[dict exists $r corners]} continue
        set ok 1
        foreach m [dict get $r meas] { if {[lindex [split $m .] 0] ni $spec(pvt,benches)} { set ok 0 } }
        if {$ok} { lappend out $row }
    }
    return $out
}

# ---- the request's cells, benches, planted faults and later releases (spec/request.tcl) as
# this project builds them (issue 12, issue 24). Each requested cell is met per kit and check
# (drc, lvs, pex) when every layout cell it names is: leaf cells from build/<kit>/signoff/<cell>.res (make signoff-cells), the whole
# PLL from build/<kit>/signoff/pll_top.res (make signoff-pll).
set spec(cells) {
    latch_dff   dff_latch
    reset_nor   nor2
    cp_unit     cp_unit
    delay_stage vco_delay_stage
    xamp        vco_xamp
    tff         tff
    rsff        rsff_duty
    mim_unit    mim_unit
    res_unit    {res_r1 res_r2}
    bias_mirror bias
    pll         pll
}
# Each requested bench is built when the rows it names exist here, and met per kit when each of
# them has a fresh figure (schematic view) at every corner it is measured at.
set spec(benches) {
    pfd           {pfd_transfer pfd_dead_zone}
    cp_codes      {cp_current cp_code_current}
    vic_linearity {vic_linearity}
    vco_tuning    {vco_range vco_oscillates vco_monotonic}
    duty          {duty}
    short_lock    {lock}
    cp_mc30       {mismatch trim_cover}
}
# Each requested fault is met per kit when every planted case it names is caught:
#   netlist:<fault>        bench/faults/run.tcl <kit> <fault> (result build/faults/<fault>/<kit>.fault,
#                          or its committed copy results/<kit>/faults/<fault>.fault while fresh)
#   layout:<faulty cell>   signoff/faults/table.tcl (build/<kit>/faults/layout.res)
#   layout_pll:<faulty cell> signoff/faults/table_pll.tcl on the whole PLL (layout_pll.res)
set spec(faults) {
    cp_dn_half    {netlist:dn_half netlist:dn_half_cb netlist:dn_half_loop}
    r1_open       {netlist:r1_open layout_pll:pll_r1open}
    delay_short   {netlist:dly_short layout_pll:pll_ringshort}
    mim_space     {layout:mim_unit_mimspace layout_pll:pll_capspace}
    guard_missing {layout:cp_unit_noring layout:bias_noring layout:vic_noring layout_pll:pll_cpnoring}
    mis_sized     {layout:dff_latch_size layout:tgate_size layout:cp_trim_size layout_pll:pll_cpwide}
    net_short     {layout:dff_latch_short layout:vco_delay_stage_short layout_pll:pll_ringshort}
    net_open      {layout:nor2_open layout_pll:pll_r1open}
    space_cut     {layout:tgate_space layout:tgate_spacegrid layout_pll:pll_capspace}
}
# Each later release is built when the rows, benches or tests it names here exist; until then
# (an empty list) it is listed not-built for every kit.
set spec(later) {
    jitter        {}
    handover      {}
    dpll_frontend {}
}
