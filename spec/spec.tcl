# Laptick specification table. Fixed at the first milestone (docs/milestone1.md); do not edit
# a limit after that milestone. Each row:
#   kind   max | min | within | spans    (how measured values are held against the limit)
#   meas   list of <bench>.<name>        (values read from build/<kit>/<corner>/<bench>.meas)
#   unit   SI unit of the values
#   brief,<kit>  the brief's figure, in the same form as the limit, printed beside it
#   limit,<kit>  the limit in force for that kit
#   reason why the limit in force differs from the brief ("" where it does not)
#   modes  (optional) the bench forms that measure the row (full: a short-form result does not)
#   corners (optional) the corners the row is measured at
#   cross  (optional) {<bench>.<name> <reltol>}: a figure of another method the row's values must
#          agree with
# within/spans take {lo hi}; within: every value in [lo,hi]; spans: first value <= lo and second >= hi.
# Rows tagged 'extra' are design figures added by later issues beside the brief's nine rows.

set spec(rows) {supply vco_range reference power lock spo mismatch duty trim_cover}
# The design rows beside the brief's: every entry of this table that is a row (not the row list
# above, the cell and fault maps at the end, or a per-kit key), sorted.
proc spec_extra_rows {} {
    global spec
    lsort [lmap n [array names spec] {expr {[string match *,* $n] || $n in {rows cells faults} || $n in $spec(rows) ? [continue] : $n}}]
}

# The brief names the nominal supply (1.8 V, 1.2 V); the row holds the supply the loop ran from
# at each corner (nominal -10 %, nominal, +10 %) inside the range around it the PLL must work over.
set spec(supply) {
    kind within meas {pll_lock.vdd} unit V
    brief,sky130 {1.8 1.8} brief,sg13g2 {1.2 1.2}
    limit,sky130 {1.62 1.98} limit,sg13g2 {1.08 1.32}
    reason ""
}
set spec(vco_range) {
    kind spans meas {vco_tuning.fmin vco_tuning.fmax} unit Hz
    brief,sky130 {100e6 1e9} brief,sg13g2 {100e6 1e9}
    limit,sky130 {100e6 1e9} limit,sg13g2 {100e6 1e9}
    reason ""
}
# The reference the loop holds with zero cycle slips over the last 20 reference cycles,
# measured from the reference's own edges (pll_lock.fref_lock, written only when no cycle
# slipped); the mean feedback frequency over the same cycles is its cross-check (0.1 %: one
# slip in 20 cycles moves it 5 %). Restored to the brief's figure by issue 12 (the revision of
# milestone 1, 49.95..50.05 MHz on the mean feedback frequency, is withdrawn).
set spec(reference) {
    kind within meas {pll_lock.fref_lock} unit Hz cross {pll_lock.fb_mean 1e-3}
    brief,sky130 {50e6 50e6} brief,sg13g2 {50e6 50e6}
    limit,sky130 {50e6 50e6} limit,sg13g2 {50e6 50e6}
    reason ""
}
set spec(power) {
    kind max meas {pll_lock.p_total} unit W
    brief,sky130 {4e-3} brief,sg13g2 {4e-3}
    limit,sky130 4e-3 limit,sg13g2 4e-3
    reason ""
}
set spec(lock) {
    kind max meas {pll_lock.t_lock_max} unit s
    brief,sky130 {5e-6} brief,sg13g2 {5e-6}
    limit,sky130 5e-6 limit,sg13g2 5e-6
    reason ""
}
set spec(spo) {
    kind max meas {pll_lock.spo_abs_trim} unit s
    brief,sky130 {20e-12} brief,sg13g2 {20e-12}
    limit,sky130 20e-12 limit,sg13g2 20e-12
    reason ""
}
set spec(mismatch) {
    kind max meas {cp_mc.mm_after_abs_max} unit %
    brief,sky130 {2} brief,sg13g2 {2}
    limit,sky130 2 limit,sg13g2 2
    reason ""
}
set spec(duty) {
    kind within meas {duty.duty_min duty.duty_max} unit %
    brief,sky130 {48 52} brief,sg13g2 {48 52}
    limit,sky130 {48 52} limit,sg13g2 {48 52}
    reason ""
}
set spec(trim_cover) {
    kind min meas {cp_mc.cover_ratio} unit {}
    brief,sky130 {1} brief,sg13g2 {1}
    limit,sky130 1 limit,sg13g2 1
    reason ""
}

# ---- extra rows: front end (issue 3). Design figures, not the brief's; brief = limit.
# Icp at code 8 within +/-40 % of 16 uA: the loop design (analysis/pll.tcl) keeps the phase
# margin >= 55 deg over a 2.7x spread of Icp*Kvco; the constant-gm reference and DAC use 1.4x.
set spec(cp_current) {
    kind within meas {cp_iv.i_up_c8 cp_iv.i_dn_c8} unit A
    brief,sky130 {9.6e-6 22.4e-6} brief,sg13g2 {9.6e-6 22.4e-6}
    limit,sky130 {9.6e-6 22.4e-6} limit,sg13g2 {9.6e-6 22.4e-6}
    reason ""
}
set spec(cp_dac_monotonic) {
    kind min meas {cp_iv.dac_monotonic} unit {}
    brief,sky130 1 brief,sg13g2 1 limit,sky130 1 limit,sg13g2 1
    reason ""
}
# Average (UP-DN)/vdd against phase over -0.9..0.9 of the period: worst error as a fraction of T.
set spec(pfd_transfer) {
    kind max meas {pfd.pfd_transfer_err} unit {}
    brief,sky130 0.02 brief,sg13g2 0.02 limit,sky130 0.02 limit,sg13g2 0.02
    reason ""
}
# No dead zone: the CP charge gained for a 10 ps phase error is at least half the gain per ps
# seen at 50 ps.
set spec(pfd_dead_zone) {
    kind min meas {cp_deadzone.dz_ratio} unit {}
    brief,sky130 0.5 brief,sg13g2 0.5 limit,sky130 0.5 limit,sg13g2 0.5
    reason ""
}
set spec(bias_startup) {
    kind min meas {bias.startup_ok} unit {}
    brief,sky130 1 brief,sg13g2 1 limit,sky130 1 limit,sg13g2 1
    reason ""
}

# ---- extra rows: VCO side (issue 4). Design figures, not the brief's; brief = limit.
# The VCO starts by itself (no initial condition) from its operating point at both ends of
# the control range, from power-on and from bias-on (bench/vco_startup.spice).
set spec(vco_startup) {
    kind min meas {vco_startup.startup_ok} unit {}
    brief,sky130 1 brief,sg13g2 1 limit,sky130 1 limit,sg13g2 1
    reason ""
}
# The VCO oscillates at every point of the usable control range (a ring stuck at the bottom
# would still meet the vco_range row's "fmin <= 100 MHz").
set spec(vco_oscillates) {
    kind min meas {vco_tuning.oscillates} unit {}
    brief,sky130 1 brief,sg13g2 1 limit,sky130 1 limit,sg13g2 1
    reason ""
}
# Frequency rises with the control voltage from 100 MHz up (a falling stretch would latch the
# loop); the VIC current rises over the whole usable control range.
set spec(vco_monotonic) {
    kind min meas {vco_tuning.monotonic vic_iv.monotonic} unit {}
    brief,sky130 1 brief,sg13g2 1 limit,sky130 1 limit,sg13g2 1
    reason ""
}
# Every output ratio /1../32 counts right at 1 GHz (duty bench, from the VCO) and every
# feedback ratio N = 2..20 at 1.2 GHz (divider bench).
set spec(divider) {
    kind min meas {duty.div_out_ok divider.div_fb_ok} unit {}
    brief,sky130 1 brief,sg13g2 1 limit,sky130 1 limit,sg13g2 1
    reason ""
}
# The VCO path alone (VCO, duty corrector, both dividers) at 1 GHz within the PLL's 4 mW.
set spec(vco_power) {
    kind max meas {duty.p_vco_path} unit W
    brief,sky130 4e-3 brief,sg13g2 4e-3 limit,sky130 4e-3 limit,sg13g2 4e-3
    reason ""
}

# ---- extra rows: closed loop (issue 5). Design figures, not the brief's; brief = limit.
# Duty cycle of the corrected clock in lock at 1 GHz (the whole PLL, bench/pll_lock.spice).
set spec(lock_duty) {
    kind within meas {pll_lock.duty_clk} unit %
    brief,sky130 {48 52} brief,sg13g2 {48 52} limit,sky130 {48 52} limit,sg13g2 {48 52}
    reason ""
}
# Full form only: from the control voltage at 0 V the full-range PFD pulls the loop in to 1 GHz.
set spec(pull_in) {
    kind min meas {pll_lock.locked_rail} unit {} modes full
    brief,sky130 1 brief,sg13g2 1 limit,sky130 1 limit,sg13g2 1
    reason ""
}
# SPO after trim by charge balance of the PLL's own PFD/CP/bias at the locked control voltage
# (bench/spo_cb.spice): the in-lock offset at every corner without a CPU-hours loop transient.
set spec(spo_cb) {
    kind max meas {spo_cb.spo_cb_abs} unit s
    brief,sky130 20e-12 brief,sg13g2 20e-12 limit,sky130 20e-12 limit,sg13g2 20e-12
    reason ""
}
# Monte Carlo of the locked loop (tt only, fixed seed; charge balance as spo_cb): |SPO| after
# trim, worst run.
set spec(spo_mc) {
    kind max meas {pll_mc.spo_after_abs_max} unit s corners tt
    brief,sky130 20e-12 brief,sg13g2 20e-12 limit,sky130 20e-12 limit,sg13g2 20e-12
    reason ""
}

# ---- corners (issue 13): what every kit's corner must load and where it runs. The brief asks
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

# ---- the brief's cells and planted faults (spec/brief.tcl) as this project builds them
# (issue 12). Each brief cell is met per kit and check (drc, lvs, pex) when every layout cell
# it names is: leaf cells from build/<kit>/signoff/<cell>.res (make signoff-cells), the whole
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
# Each brief fault is met per kit when every planted case it names is caught:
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
    net_open      {layout:nor2_open layout_pll:pll_r1open}
}
