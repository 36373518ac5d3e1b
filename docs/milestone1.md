# First milestone: measuring chain, kit tables, hand analysis, fixed specification

This note fixes the specification table (`spec/spec.tcl`) and records the toolchain
confirmation. Figures are from `tclsh analysis/pll.tcl` (hand analysis) and from the commands
named beside them; they were measured on 2026-12-16 and recorded at commit 3e0bfd0. Where the
hand analysis prints other figures today, today's are given with the milestone's beside them.

## The specification table: confirmations and revisions

Each row of the request's table for both kits: the requested figure (`spec/request.tcl`) and
the limit (`spec/spec.tcl`). A limit is revised only here and only from hand analysis; after this
milestone the table is fixed.

| row | requested figure | limit (both kits) | decision and reason |
|---|---|---|---|
| supply | 1.8 V (SKY130), 1.2 V (SG13G2) | nominal +/-10 % (1.62..1.98 V, 1.08..1.32 V) | confirmed; the three corners run at -10 %/nominal/+10 % |
| VCO range | 100 MHz..1 GHz | fmin <= 100 MHz and fmax >= 1 GHz inside the usable control range, every corner | confirmed: the control range left by the cascode CP (SKY130 0.35..1.27 V at ss, SG13G2 0.29..0.79 V at ss) spans a VIC/CCO whose Kvco estimate is 1.64 GHz/V (SKY130) and 2.61 GHz/V (SG13G2) in today's `tclsh analysis/pll.tcl` (1.5 and 2.0 GHz/V at this milestone; the VIC's degeneration resistor and offset current entered the hand analysis at commit ef3e8a7); the range needs about 0.55 V and 0.34 V of it (0.6 V and 0.45 V then) |
| reference | 50 MHz | 49.95..50.05 MHz (withdrawn by issue 12: exactly 50 MHz, below) | revised in form only: the row holds the mean feedback-divider frequency in lock over a finite window, so it needs a resolution; 0.1 % is 20 ps of drift over the 20 ns period, below the phase-error lock criterion. The requested 50 MHz is printed beside it |
| power | <= 4 mW at 1 GHz | <= 4 mW | confirmed: estimate (`analysis/pll.tcl`) 1.39 mW (SKY130) and 0.69 mW (SG13G2) at 1 GHz (switching of ~19 VCO-rate nodes, ring crowbar, CP, VIC, bias) |
| lock time | <= 5 us | <= 5 us | confirmed: the linear-loop model of the hand analysis (`analysis/pll.tcl`) settles a 2 % pre-bias error to < 100 ps phase error for 10 cycles in 0.49..0.69 us over N = 2..20 and Kvco 0.6..1.6 x |
| static phase offset after trim | <= 20 ps | <= 20 ps | confirmed: trim residual x reset pulse gives 1.5 ps (SKY130) and 1.4 ps (SG13G2) in the hand analysis (`analysis/pll.tcl`, the same at this milestone and today; this row read ~1 ps before); the design removed the wide-band clock generator paper's untrimmable standby-current term (docs/porting.md, charge pump). The hand analysis still adds an untrimmed standby term of 3.6 ps and 3.5 ps (5.1 ps and 4.9 ps in all) for standby sources at 1/64 of the base current (`dsn(istb_frac)`), which the CP netlist (`netlist/cells/cp_unit.sp`) does not contain |
| UP/DN mismatch after trim | <= 2 % | <= 2 % | confirmed: Pelgrom sigma 0.55 % (SKY130), 0.52 % (SG13G2); 3-bit trim step 2.0 %/1.9 %, residual <= 1.0 % (`analysis/pll.tcl`) |
| duty cycle | 50 +/-2 % | 48..52 % | confirmed: the RS flip-flop corrector sets duty from the 180 degree outputs; the divided outputs were not measured at this milestone; later the divider bench measured 46..48 % at /2 from 1 GHz (recorded at commit d1d87c7), before the T-FF's last stage was resized (docs/porting.md, 'Duty corrector and dividers') |
| trim covers 3 sigma | covers | measured trim correction / needed correction >= 1 | confirmed; the ratio (measured per corner by the Monte Carlo bench, both directions) must be >= 1. Hand analysis (`analysis/pll.tcl`): 1.29 (SKY130), 1.25 (SG13G2) including a 3 % systematic-offset allowance |

No limit was revised to make a result pass.

### Issue 12 (2026-12-17): the requested figures restored as limits and confirmed

The request's inventory is committed as `spec/request.tcl` (under that name since commit
40b70b4): the request in the project's words, with its specification table copied unchanged into
`tests/fixtures/request-table.md` and held by content (its sha256 and the request file), no
longer by the file's git history. `tests/request_cases.tcl` (`tests/spec_cases.tcl` until the
same commit) holds `spec/spec.tcl` against it in CI: every requested row has the request's kind
and requested figure, no revision reason, and a limit that is not eased (a copy of each row eased
by a relative 1e-3 on either side must be caught, and is: case eased_caught).

| row | decision of milestone 1 | issue 12 |
|---|---|---|
| reference | revised to 49.95..50.05 MHz on the mean feedback frequency over a finite window | **restored to exactly 50 MHz**, the requested figure (spec/spec.tcl). The figure is now the reference frequency the loop holds with zero cycle slips over the last 20 reference cycles (`pll_lock.fref_lock`, measured from the reference's own edges and written only when every one of the 20 cycles has exactly one feedback edge within half a period of its reference edge; `bench/pll_lock.spice` since commit 19b83c9); the mean feedback frequency over the same cycles (`pll_lock.fb_mean`) is its cross-check and must agree within 0.1 % (one slip in 20 cycles moves it 5 %). The revision is withdrawn: a frequency-counting window needs a resolution, a lock does not. |
| supply | 1.62..1.98 V / 1.08..1.32 V shown as the requested figure | confirmed as the limit, the range the PLL must run over; the requested figure is now printed as the request states it, the nominal 1.8 V / 1.2 V, which the range contains |
| VCO range, power, lock, SPO, mismatch, duty, trim cover | confirmed | confirmed unchanged (tests/spec_cases.tcl, now tests/request_cases.tcl) |

Every limit of the request's rows is the requested figure, the supply's the range around the
requested nominal (`spec/spec.tcl`); what is not yet met is on the unmet list (`make unmet`,
expectations in `spec/unmet.tcl`).

## Hand analysis (summary; run `tclsh analysis/pll.tcl` for all numbers)
- Control range per corner from the cascode CP headroom, VIC breakpoints (VCR at Vtn at this
  milestone, at Vtn + Ik*RV since commit ef3e8a7; source follower at 2Vtn + Vov), Kvco estimate.
- Feedback divider N = 2M (T-FF /2 then programmable /M, M = 1..10): VCO locks at the requested
  100 MHz..1 GHz in 100 MHz steps from the requested 50 MHz reference.
- CP current DAC: Icp = code x 2 uA, code = round(0.75 N) keeps Icp/N within 0.75..1.0
  (`analysis/pll.tcl`).
- DN-leg trim step and range from the kits' Pelgrom coefficients, as the kit tables hand them to
  `analysis/pll.tcl` (SKY130 models_global.spice: 3.356/5.856 mV um; SG13G2
  sg13g2_moslv_mismatch.lib: 3.9/2.2 mV um and 0.5/0.33 % um).
- Loop filter for >= 60 deg design phase margin at both ends of the crossover spread and the
  highest crossover under fref/10, today (`tclsh analysis/pll.tcl sky130 sg13g2`): SKY130
  R1 9.1 k, R2 5.4 k, C1 47 pF (59 MIM units of 20 um), C2 0.8 pF; SG13G2 R1 5.7 k, R2 3.4 k,
  C1 74 pF (124 units), C2 1.2 pF; worst phase margin 59.8 and 59.9 deg (60 deg before C1 and C2
  are rounded to whole units); highest crossover 4.3 MHz on both. At this milestone (the hand
  analysis of commit 3e0bfd0, before the Kvco change of commit ef3e8a7): SKY130 R1 9.7 k,
  R2 5.7 k, C1 44 pF (55 units), C2 0.8 pF; SG13G2 R1 7.6 k, R2 4.5 k, C1 56 pF (94 units),
  C2 0.6 pF; 59.3 and 61.9 deg; 4.3 and 4.4 MHz.
- Bias Rs, lock time, static phase offset and power estimates.

## Toolchain confirmation (inverter `inv`, both kits)

Commands: `make KIT=sky130 toolchain`, `make KIT=sg13g2 toolchain`, `make KIT=<kit> faults-inv`
(figures recorded at commit 3e0bfd0).

| step | SKY130 | SG13G2 |
|---|---|---|
| layout | `layout/sky130/inv.tcl` (batch Magic, sizes from the kit table) | `layout/sg13g2/inv.tcl` |
| DRC (KLayout, counted from the .lyrdb) | `sky130A_mr.drc` with feol/beol/offgrid/floating_met: 0; Magic 0 | `run_drc.py --no_density`: 0; Magic 0 |
| LVS | netgen: circuits match uniquely, no property errors | KLayout `run_lvs.py --run_mode=deep`: PASS; netgen beside it: match |
| planted faults | metal1 short: LVS FAIL; device w x1.5: LVS property error; half metal1 spacing: DRC FAIL | same three caught |
| RC extraction (Magic; recorded at commit 3e0bfd0) | tphl 43.2 -> 71.7 ps, tplh 53.0 -> 85.2 ps (FO4, tt) | tphl 49.5 -> 70.0 ps, tplh 46.2 -> 64.5 ps |

### Is Magic's extraction of SG13G2 correct? Yes.
Evidence (`signoff/rc_probe.tcl`, `signoff/lvs.tcl`):
- devices: the inverter extracts as `sg13_lv_nmos w=0.6u l=0.13u` and `sg13_lv_pmos w=1.2u
  l=0.13u`, the same as KLayout's own extraction; both LVS tools pass.
- resistor: a drawn `rppd` extracts with its name and W/L; two lengths give 253.9 ohm/sq and
  ~70 ohm per end against the model's 260 ohm/sq (-2.3 %; recorded at commit 3e0bfd0).
- capacitor: `cap_cmim` extracts with its name and W/L; two sizes give 1.500 fF/um^2 (model
  1.5 fF/um^2) and 0.04 fF/um perimeter; the plate-to-substrate parasitics are 0.66/0.97 fF, so
  the double-counted top plate of IHP issue #802 does not appear with Magic 8.3.629 (recorded at
  commit 3e0bfd0).
klayout-pex is therefore not used.

### Traps recorded
- Magic's R+C recipe (extresist) counts coupling capacitance twice (Magic issue #550);
  `signoff/pex.tcl` scales the grounded part back to the net's own substrate capacitance.
- SKY130 `res_xhigh_po` extracts as `sky130_fd_pr__res_xhigh_po_0p35` (w fixed); the kit table
  now writes that name, and the hand analysis uses the measured 2582 ohm per drawn square
  (`signoff/rc_probe.tcl`; in the kit table since commit 63547ae).
- Magic DRC counts are taken on a flat copy; generated device cells must not be re-saved.
