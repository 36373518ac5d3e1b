# Porting record: from the 0.65 um, 5 V paper to SKY130 (1.8 V) and SG13G2 (1.2 V)

Every change from the published design (`docs/references/000_*.txt`) with its reason. Numbers
quoted here come from `tclsh analysis/pll.tcl` (hand analysis) or from the named bench; the
generated datasheets hold the measured figures.

## Supply, control range and headroom
- The paper runs at 5 V with a 1..5 V control range. At 1.8 V and 1.2 V the control range is
  what the cascode CP output leaves: two overdrives (output device and cascode, `dsn(vov_cp)`)
  plus a 50 mV margin from each rail. Hand analysis: SKY130 0.35..1.45 V at tt (0.35..1.27 V at
  ss, 1.62 V), SG13G2 0.29..0.91 V at tt (0.29..0.79 V at ss, 1.08 V). The SG13G2 SS corner is
  the tight case: a 0.50 V span must tune the VCO over 100 MHz..1 GHz.
- Benches receive that range as `vc_lo`/`vc_hi`/`vc_mid` (`bench/run.tcl` evaluates the hand
  analysis for the corner's supply), so the range is written once.
- Measured (`bench/cp_iv.spice`): on SKY130 the PMOS output leaves saturation before the top of
  the range (UP current 8 % low at 1.45 V, tt; 22 % low at 1.63 V, ff), the NMOS side holds.
  The lock points therefore belong in the lower 80 % of the SKY130 range; SG13G2 stays within
  1.5 % over its whole range.

## Corners: what each extreme pairs, and which one is the worst case for which figure
- The brief asks for TT and two extreme corners; `spec(corner,*)` (spec/spec.tcl) fixes them:
  ss = slow devices, high R and C, 125 C, supply -10 %; ff = fast devices, low R and C, -40 C,
  supply +10 %. The extremes pair the device corner with the R/C corner that pushes the same
  way on speed: high R and C slow the RC nodes (loop filter, VIC resistor, bias reference)
  where slow devices slow the gates. SG13G2's corner files pair them so already (`mos_ss` with
  `res_wcs`/`cap_wcs`); SKY130's `ss`/`ff` sections of `sky130.lib.spice` load NOMINAL resistors
  and capacitors, so the kit table builds its own corner deck from the kit's parameter files
  (`parameters_fet_ss` + `parameters_res_high` + `parameters_cap_high`, the FET files of its
  `ss`/`ff` sections and the R/C files of its `hh`/`ll` sections), referenced in place.
  `tests/corner_cases.tcl` checks what each corner loads (res_xhigh_po +15 %/-15 %, MIM
  +14 %/-13 %, nMOS drive -7 %/+7 % against tt at 27 C and nominal supply on SKY130).
- What the R/C pairing changed on SKY130 (commit 8e6bd59 against the nominal-R/C results): the
  constant-gm bias current goes as 1/R^2, so high R now offsets the slow devices: the CP
  current at code 8 spreads 15.1..16.7 uA over the corners instead of 13.7..18.5 uA; the VCO
  top at ss falls 1.29 -> 1.19 GHz (the VIC's resistor is higher); the charge-balance SPO after
  trim at ff doubles (-17.6 -> -35.5 ps, now over the limit; issue 17) while ss improves a
  little (84 -> 78 ps).
- Worst corner per figure, from the committed results (SKY130 / SG13G2):

| figure | worst corner | why | measured at the worst corner |
|---|---|---|---|
| VCO top (vco_range fmax) | ss | slow ring gates, high VIC resistor, 10 % less supply | 1.19 GHz / 1.30 GHz |
| VCO bottom (vco_range fmin) | ff (SKY130), ss (SG13G2) | the highest bottom of the tuning curve (limit: at or below 100 MHz) | 52 MHz / 40 MHz |
| power (loop, VCO path) | ff | fast devices and +10 % supply: more crowbar and ring current | VCO path 2.45 mW / 2.09 mW; loop 2.39 mW (SG13G2) |
| lock time | ss and ff alike (SG13G2; SKY130 ss/ff not run) | from a pre-biased control voltage (short form); issue 16 measures lock from the rail | 420 ns at both (tt 280 ns) |
| SPO (closed loop, charge balance) | ss | the UP path's cascode loses headroom at -10 % supply and 125 C: late UP charge | 78 ps / 423 ps (charge balance) |
| UP/DN mismatch after trim | ff | -40 C: mirrors nearer weak inversion, larger sigma | 0.76 % / 0.76 % |
| trim cover | tt | the trim range scales with the current, the spread does not shrink | 1.20 / 1.37 |
| duty (corrector, every ratio) | ss (SKY130), tt (SG13G2) | slowest edges at the corrector's latch | 48.19 % / 49.24 % |
| PFD dead zone, transfer | ss | the reset pulse is longest and the CP switches slowest | 0.75 / 0.70 (dead-zone ratio) |
| CP current at code 8 | tt (SKY130), ff (SG13G2): nearest the 9.6 uA floor | constant-gm: I ~ 1/(mu Cox (W/L) R^2); cold fast devices lower it, low R raises it | 15.1 uA / 10.3 uA |

## Stacking
- No more than two devices are stacked between a rail and a CP output (output mirror device and
  cascode); the switches are on the cascode gates, not in the current path.
- The PFD flip-flop keeps at most two series devices per branch (clk/arm set stack, clk/rst
  precharge), as in the paper.

## PFD and reset path
- Flip-flop (`netlist/cells/dff_latch.sp`): our own dynamic differential latch after the
  paper's figure 2: the node `arm` is precharged while clk is low and reset is off, the clk rising
  edge discharges `qb` through the clk/arm stack and the latch sets `q`; the direct reset device
  on `q` (the paper's M11) pulls Out+ low at once, `rst` discharges `arm`, `rstb` pulls `qb` high.
  The `qb` keeper is gated by clk so the set stack never fights it (at 1.2 V a ratioed fight
  would cost most of the set speed).
- Precharge timing at low voltage: with D tied high the flip-flop re-arms only after clk falls
  *and* reset is released (series PMOS clk/rst), so an edge that arrives during reset is not
  lost as a false set; the price is a blind window equal to the reset pulse near +/-2 pi.
- Reset path: NOR of the two `qb` nodes, then a chain of six inverters, then `rstb`. The paper's
  NOR alone gave 0.127 ns at 5 V; at 1.8/1.2 V the CP needs the reset pulse to outlast the
  cascode-gate switching, otherwise the charge for small phase errors is compressed (dead zone):
  with two inverters the SG13G2 ff corner delivered 9 % of the ideal charge at 10 ps; the chain
  stretches the pulse to about 0.25..0.4 ns.

## Charge pump (changed structure, same elements)
- The paper switches the *input* of the cascode mirrors with transmission gates and keeps the
  mirrors alive with small standby sources. At a 50 MHz reference this fails twice:
  1. With the standby current small, the mirror gate (pF for matched devices) is far too slow
     for 0.2..0.5 ns pulses: measured 0.4 fC of an ideal 8 fC delivered within 38 ns for a
     0.5 ns UP pulse (SKY130, tt, first cut).
  2. With the standby current large enough to keep the mirror fast, its UP/DN imbalance is an
     untrimmable DC error: static phase offset = T_ref x dI_stb / Icp, 200 ps for a 1 %
     imbalance at I_stb = Icp over the 20 ns period (the paper's 787 MHz reference hid it).
- The port keeps the mirrors at full current all the time (base sources -> low-voltage
  cascode mirrors) and steers each mirror's output between two cascodes sharing its drain: the
  output cascode to the loop filter, and a standby cascode to the opposite rail (the paper's
  standby path: the mirror never turns off and the output is never driven by a switch).
  Transmission gates switch the cascode gates between the cascode bias and the rail. UP and DN
  paths are mirror images; the output node sees only the two cascode drains.
- The cascodes are small and minimum length so the gate charge switched per cycle (~5 fF)
  barely kicks `vbpc`/`vbnc` (a 24 um cascode moved `vbpc` by 120 mV); MOS capacitors decouple
  both biases.
- CP current: 4-bit DAC in the bias cell, Icp = code x Iref/5 (2 uA design step). The code is
  chosen per feedback ratio N (code = round(0.75 N)) so Icp/N, hence the loop bandwidth, stays
  within 4/3 over N = 2..20 (analysis/pll.tcl).
- DN-leg trim (3 bit): binary legs of the NMOS output mirror (1, 2, 4 steps) into the DN
  steering node. Nominal code 3 (main DN width 1-3 steps): the systematic offset of both kits is
  UP > DN (cp_mc means +0.7..+3.1 %), so the range leans to a stronger DN: -3..+4 steps. The
  step comes from Pelgrom coefficients of the kit (analysis/pll.tcl); legs have the mirror's
  length (a longer leg of equal W/L gave 17 % less current than drawn).
- Matching: mirror and source devices of L = 8 um; at L = 4 um the cold (ff, -40 C) corner
  showed 2.5..2.9 % sigma (weak inversion), at L = 8 um 0.4..1.0 % at every corner.

## Bias
- Constant-gm (beta-multiplier, K = 4) reference with its own start-up, instead of the paper's
  bias devices Mb1..Mb8 fed from outside: Rs from the square law (`analysis/pll.tcl`), W/L chosen
  so the core is in strong inversion (SG13G2 W/L = 0.5; a W/L of 4 put it in moderate inversion
  and gave twice the design current).
- Start-up: a long weak PMOS pulls `st` up while the core is off, `st` injects current from the
  PMOS gate into the NMOS diode; the core's own gate voltage pulls `st` down once it runs. The
  pull-down had to be 5x wider than first drawn: at 1.8 V `st` stayed at 0.8..1.2 V and the
  start-up device kept injecting, giving a 55 % supply sensitivity (4.7 % after the fix).

## Loop filter
- The paper's figure 7 (R1 series, R2 + C1 shunt, C2 shunt) is for a voltage-output detector.
  For a current-output CP the port uses: CP output node `vcp` with R2 + C1 to ground (the zero),
  R1 from `vcp` to `vctl`, C2 at `vctl` (the added pole the paper introduces C2 for). Poles at 0
  and about 1/(R1 C2), zero at 1/(R2 C1): the paper's 2-pole 1-zero filter with its four
  elements. Opening R1 disconnects the VCO from the CP (the planted lock fault).
- Values from the hand analysis: phase margin >= 60 deg (design; 55 deg limit) at both ends of
  the crossover spread (Kvco 0.6..1.6 x nominal, Icp/N 0.75..1.0) with the highest crossover
  under fref/10 = 5 MHz; smallest C1 + C2. C1 is built from 20 um MIM unit cells.

## Feedback divider
- The paper divides the VCO for outputs only (its reference equals the output clock). With a
  fixed 50 MHz reference the VCO needs N = 2..20: a T-FF /2 followed by a programmable /M
  (M = 1..10), so every 100 MHz step of the VCO from 100 MHz to 1 GHz can be locked.

## Resistors
- SKY130 `res_xhigh_po` is used as the 0.35 um-wide variant (`sky130_fd_pr__res_xhigh_po_0p35`),
  the device Magic extracts; its effective width of ~0.27 um gives 2582 ohm per drawn square
  (measured on an extracted probe, `signoff/rc_probe.tcl`), not the model's 2000 ohm/sq.

## VCO (voltage-to-current converter, ring, cross-coupled amplifier)
- VIC after the paper's figure 9(b): standby current (a fraction of the 10 uA bias), a
  voltage-controlled resistor and a source follower summing into one PMOS diode. The port
  degenerates the VCR device with a poly resistor RV and lifts its source with an offset current
  Ik (a copy of the bias): the VCR conducts from vctl = Vtn + Ik*RV and then gives
  (vctl - Vgs)/RV - Ik, a slope set by a resistor rather than by mobility, so it moves less
  between the hot-slow and cold-fast corners than a bare device would. The offset keeps the VCR
  off at the bottom of the control range at the corner with the lowest Vtn (hot), where the ring
  then runs on the standby current alone below 100 MHz. Breakpoints from the hand analysis
  (`analysis/pll.tcl`): SKY130 RV 5.2 kohm, Ik 10 uA, VCR on at 0.63 V, follower at 1.26 V
  (ss top 1.27 V); SG13G2 RV 4.2 kohm, Ik 40 uA, VCR on at 0.40 V, follower at 0.56 V
  (ss top 0.79 V). The follower device is 4x wider on SG13G2: at the slow corner the VCR alone
  ran out of drain headroom under the diode and the top of the range reached only 1.13 GHz.
- Output mirror: the VIC current is copied into the ring-load bias vbp through an NMOS mirror.
  A stacked pair of NMOS diodes (cascode bias) needed two gate-source voltages and left the
  copying PMOS in triode at 1.62 V, 125 C (SKY130 ss: the VCO stopped rising at 990 MHz); the
  port uses a self-cascoded pair (both gates on the top drain, the upper device 4x narrower),
  which needs about one gate-source voltage.
- Ring: four differential pseudo-inverter stages (PMOS current-source load on vbp, NMOS switch),
  closed with crossed wires, and a cross-coupled NMOS pair on every output pair (the paper's
  cross-coupled amplifier) holding the two sides at 180 degrees. The loads are narrow (SKY130
  3 um at L = 0.3 um): the drain junction of the load is most of the node capacitance; an 8 um
  load cost half the top frequency once its diffusion was counted.
- SKY130 netlists now carry the drain/source areas the Magic generator draws (the SKY130 models
  take none by default; `kits/sky130.tcl` fmt,mos): the extracted ring stage was 70 % slower
  than the schematic before, because the schematic had no junction capacitance at all.
- Start-up: no initial condition anywhere; `bench/vco_startup.spice` starts the VCO from its
  operating point at both ends of the control range, from a supply ramp and from a bias step.

## Duty corrector and dividers
- RS flip-flop after the paper's figure 14: each rising input edge fires an edge detector that
  pulls one side of a latch low; q and qb come from the latch through inverters. One q edge
  follows its event after one stage, the other after two (through the latch), which put the
  duty at 53..57 % at 1 GHz. The cross-coupled keeper on q/qb is made twice as strong as the
  output inverters, so q and qb switch together at their crossing, which is symmetric.
- T-FF (the paper's dynamic CMOS T-FF, a TSPC stage chain): its output rises one stage later
  than it falls after the clock (46..48 % at /2 from 1 GHz); the last stage's pull-up is made
  wide and its pull-down narrow to even the two out.
- Output divider: the three-level transmission-gate multiplexer has an inverter after each level
  (three gates in series gave slow edges whose crossing moved with the inverter thresholds over
  the corners, up to 5 % of duty on the /1 path), and its input inverter is twice as wide (it
  drives the first T-FF's clock).

## Closed loop and static phase offset
- Loop bench (`bench/pll_lock.spice`): the whole PLL from one supply, trimmed by the front end's
  DC procedure on its own CP, pre-biased from the tuning curve (two open-loop passes correct the
  coarse short-form curve by Kvco steps), the reference's first edge on the first feedback edge
  and a stated pre-bias error (0.5 % of the target frequency in the short form, 1 % in the full
  form). Lock = the edge offset settled within 50 ps of its final value for good (at least 10
  cycles); the final value itself is the SPO row. A first criterion (|offset| < 100 ps) mixed
  the two: a loop locked with a 400 ps offset would have read "never locks".
- Short-form window: a first short form started 0.5 % off and ran 0.6 us. SKY130 tt locked
  (t_lock 320 ns, offset +14.9 ps still drifting by -17 ps between the last two groups of five
  cycles, 2.59 mW, clk duty 49.8 %, feedback 50.011 MHz); SG13G2 tt/ss/ff were still settling
  at 0.6 us (edge offsets falling through 27 ps, 213 ps and -28 ps): its loop is slower than the
  hand analysis says, as the DAC gives 19 uA, not 30 uA, at code 15 (cp at 1.2 V). The short
  form now starts 0.2 % off and runs 0.7 us; the full form keeps 1 % and 1 us.
- Cost: about 560 transistors, 3000 circuit equations (BSIM4/PSP internal nodes), 5..7 Newton
  iterations per time point: 0.1..0.2 s per accepted point, 20 to 70 minutes per 0.7 us on this machine. The
  ring's symmetric rest point is left by a kick in the loop benches (vco_startup shows the VCO
  starts without one); trapezoidal integration halves the points but made the PFD miss edges,
  `bypass` changed a single-cycle duty by 0.8 %: neither is used.
- SPO by charge balance (`bench/spo_cb.spice`, every corner; `bench/pll_mc.spice` with
  mismatch): in lock the CP's net charge per reference cycle is zero, so the SPO is the
  reference-to-feedback offset at which the PLL's own bias, PFD and CP deliver zero net charge
  with the CP output at the locked control voltage. Cheap enough for every corner and for a
  Monte Carlo; the closed loop checks it at the corners it could run. Measured against the
  loop (pll_lock short form at commit ab2c225): SKY130 tt -10.7 ps in the loop, -8.5 ps by
  charge balance; SG13G2 tt +17.9 / +17.3 ps. At SG13G2 ss +199 ps in the loop (locked at
  0.686 V) against +423 ps by charge balance at the tuning curve's 0.721 V: near the top of the
  range the offset depends steeply on the control voltage, and the coarse curve's estimate of
  it is the weak point of the method there.
- Switch sizing for the offset: the UP/DN cascode-gate switches were sized at the front end for
  equal on-time loss at code 8 and mid-range; in lock (code 15, 1 GHz) SKY130 showed -27 ps at
  tt. The DN transmission gate 1.5x (1.0/2.0 um -> 1.5/3.0 um) gives -8 ps tt, -17 ps ff.
- Open: the slow corner. At ss (1.62 V / 1.08 V, slow devices) the UP path's low-voltage
  cascode has no headroom left: its gate sits at 0.1 V when on (SG13G2), the mirror drain node
  moves when the current is steered, and the UP charge arrives late; the net charge per pulse
  is DN-heavy even though the DC currents match within 1.6 % (SG13G2 ss, code 15, 0.72 V). SPO
  by charge balance: SKY130 ss +84 ps, SG13G2 ss +422 ps (limit 20 ps). Wider UP switches
  (3x) did not help; a faster UP pull-off (2x) halved it. The fix is in the CP's UP branch
  headroom (cascode bias or a non-cascoded UP output at 1.2 V), not in the trim.
- Open: the typical corner in the loop. The settled closed loop (short form, three correction
  passes) gives SKY130 tt -28.5 ps and SG13G2 tt +25.5 ps (ff -18.2 ps, ss +206 ps): 10..20 ps
  beyond the charge-balance figure of the same corner, and over the 20 ps limit. The Monte Carlo
  (5 runs, tt) adds a sigma of 9..17 ps, dominated by timing mismatch, not by the DC currents
  the trim corrects (0.6 % after trim). Both ask for faster, better matched UP/DN switching in
  the CP, and for a trim that measures the offset rather than the DC currents.

## Sign-off of the whole PLL and its planted faults
- Planted layout faults on the whole PLL (`make KIT=<kit> faults-pll-layout`,
  `signoff/faults/table_pll.tcl`), each made by `signoff/faults/pll.tcl` from the tiled PLL by
  instance path and net names (the cells on the path copied, the last one changed): R1 open at
  its vctl end (escape wire cut), ring outputs a2/a3 of Xd1/Xd2 bridged (a column of one net
  carried on to the other's track; the tiler now writes its tracks and columns per net,
  `build/<kit>/layout/<cell>.route`), C1 array unit U1 at half the MIM spacing, CP slice XU0
  without taps, CP DN mirror MN2 10 % wide in all four slices; a control copy with nothing
  planted must pass LVS. Measured on both kits (2 cores, `taskset -c 6,7`): 5 caught, control
  passed; LVS fails with nets 281/280 (open), devices 552/555 and nets 279/280 (short), netgen
  property error w 49.68/45.12 um SKY130, 41.4/37.7 um SG13G2 (size); the kit deck reports
  capm.2a (SKY130) / MIM.b (SG13G2); the guard check flags 14 nmos and 19 pmos gates.
- Guard-ring check (`signoff/guard_ring_check.tcl`): the free space is joined run by run
  (union-find over each grid column's free runs) instead of filled cell by cell, and only the
  gate and tap layers are read: whole PLL 65 -> 3 s (SKY130), 44 -> 3 s (SG13G2); identical
  lines on both kits for the guard cells, their planted faults, the PLL and the CP fault.
- SG13G2 KLayout DRC runs the kit's `run_drc.py --run_mode=flat --density_thr=1` (every rule
  kept; the sg13g2_maximal deck took most of the deep run): main deck on the whole PLL
  77 -> 29 s, full deck with density on the filled PLL 92 -> 38 s (clean both ways), gallery of
  the 25 leaf cells 91 -> 23 s (0 items both ways), the same items on the MIM fault (MIM.b,
  TM1.b); `make KIT=sg13g2 faults-layout` still catches its 13 faults. Threads do not help
  here (deep and flat runs are single-threaded; SKY130 `-rd thr=1/2/4`: 29/27/26 s).
