* pll_tuning: open-loop tuning of the WHOLE PLL (netlist/cells/pll.sp), one deck for the schematic
* and the RC-extracted netlist (issue 14): the control node vctl held by an ideal source, CP code
* 0, N = 20 (M = 10), output divider /1, the reference held low, the ring kicked as
* bench/pll_lock.spice does (one stage output pair held apart in the operating point, released
* at t = 0).
* Points (issue 35), each a transient of its own at one control voltage:
*   p0..p7  8 control voltages evenly over the corner's usable control range vc_lo .. vc_hi (hand
*           analysis, as vco_tuning): the tuning curve, fmin and fmax;
*   rail    vctl at the supply: the highest control voltage the loop filter can reach (the CP
*           cannot pull it above vdd). A VCO that runs faster than the duty corrector or the
*           dividers can follow anywhere up to here can leave the divider without edges during a
*           lock from a discharged filter, and the loop then runs to the rail and stays there;
*   t100m, t500m, t1g (full form only) the control voltages where the VCO runs at 100 MHz,
*           500 MHz and 1 GHz, found on the curve of p0..p7 (its VCO frequencies interpolated
*           log-linearly between the two grid points around the target; no point where the
*           curve does not reach the target), so that the duty row reads the clock at those
*           frequencies themselves.
* Order: p0, p7, rail, then p1..p6, then the targets. The short form (CI) runs p0, p7 and rail:
* the full form's first three points by the same procedure (every point from scratch; only the
* time step of a later point comes from the points before it, see below), so its figures are
* the full form's.
* Per point: a transient from the operating point at vc_lo (the same for every point: 'reset'
* reads the circuit anew before each transient; found from the node sets the schematic run of
* bench/pll_op.spice wrote in the same output folder, the extracted operating point does not
* converge directly otherwise, see pll_op; where no DC method converges, ngspice's transient
* one, 'optran' below; its cost per point is in the log, ngspice rusage), the control voltage
* ramped from vc_lo to the point's in 1 ns from 0.1 ns and edges counted from 10 ns after the
* ramp (issue 35: at the top of the range the DC methods converged in some line orders of the
* extracted netlist and not in others, and the transient operating point there, with the ring
* running inside it, took over 10 minutes at SKY130 tt; at vc_lo they converged in the four
* orders tried),
* watched edge by edge (ngspice 'stop when' and 'resume'): the first rising edge of clk (vdd/2)
* after t = 0 (after the settling, where the point has a ramp) is the ring's start and is
* skipped; from the second on, periods of clk are counted until 40 are counted (two whole
* cycles of the feedback divider, N = 20: the dividers' load on clk and clkb and their supply
* current repeat every 20 periods, so duty and power over 20 or 40 periods do not depend on where
* the count began; over 8 periods they moved by 0.6 % of duty and 5 % of power at the SKY130 top
* between two schematic runs of different operating-point paths; 40 so that the feedback
* divider's first output pulse falls inside the count whatever state its counter starts in, see
* fbc_ below), or, at low frequency, 2 or more are counted and 250 ns have passed since the count
* began (40 periods down to 160 MHz; a period at the bottom of the extracted range is 30..40 ns);
* the transient ends there. The VCO output
* (xpll.outp) is watched the same way: when it completes 12 periods after its first edge while
* clk has not completed its count, clk is broken at that point (the duty corrector fails) and the
* point gives no clk figure; a transient also ends at 4 us, or when the VCO output has not
* crossed vdd/2 for 1 us (a ring that does not run).
* Time step (issue 35): the largest step is a fixed fraction of the point's own VCO period,
* T/150 (at most 50 ps, at least 2 ps), T taken from the VCO frequency of the nearest point
* already run at this or a higher control voltage (the curve rises, so the step is at most
* T/150), or where there is none (p0, p7, rail: run first) from a first pass at 50 ps that
* watches the VCO output's first three rising edges; where T/150 is under 45 ps the point is then
* run again from scratch with that step. Measured at the SKY130 tt extracted top (1.45 V, 21
* clk periods, scratch decks of the commit that introduced this): with 50 ps the VCO ran 2.6 %
* slow (1.449..1.451 GHz against 1.488 GHz at 2.5 ps) and the duty moved 48.28..48.90 % with
* the netlist's line order alone (four orders); 20 ps: 1.471 GHz, 47.56 %; 10 ps: 1.483 GHz,
* 47.97 %; 5 ps (T/138): 1.487 GHz, 48.14 %; 2.5 ps: 1.488 GHz, 48.19 %.
* Per point <x> (p0..p7, rail, t100m, t500m, t1g), over the counted clk periods: f_<x> (counted
* periods / time from their first to their last rising edge), duty_<x> (high time over that
* time, vdd/2), p_<x> (mean supply power -i(vdd)*vdd over the same window: the whole PLL from its
* one supply; at a ramped point the CP output, behind R1 and C1 of the loop filter, still follows
* the control voltage then: the SKY130 tt extracted top drew 0.5 % less than from the DC
* operating point at its own control voltage, at the same frequency and duty to 1e-4, scratch
* runs of commit 12f52e2's design), n_<x> (periods counted), vctl_<x>, tmax_<x> (the largest time step used); fv_<x>
* the VCO output's frequency over its own counted periods where it has them (may be absent at a
* point where clk gave its count first); clk_ok_<x> 1 when clk gave its count; follow_<x> the
* clk periods counted over the VCO output's periods in the same window (between the second and
* the last counted rising edge of clk): 1 when the clock follows the VCO edge for edge, below 1
* when it misses edges, above 1 when it makes extra ones, and 0 when clk gave no count or the
* VCO did not run; fbc_<x> where 40 clk periods were counted: the rising edges of the feedback
* divider's output fb (N = 20, clocked by clkb) among them: 1 or 2 while the divider counts (its
* down-counter starts from its operating point's state, up to 15 counts of its /2 clock before
* the first terminal count: the first pulse can come 30 input periods in, so a window of 20 can
* hold none; SKY130 tt extracted, 20-period windows: none at 121 MHz either), 0 when it stops (a
* divider that stops at a fast VCO leaves the loop without feedback edges: it then runs to the
* rail). Not written below 160 MHz, where the 250 ns window holds fewer than 40 periods. A point without a clk count writes no f_, duty_ or p_: fmin and fmax
* (declared reductions over f_p*) then leave it out, which can only narrow the range the rows
* see; its follow_ of 0 fails the row clk_follows.
* duty_b<i>: duty_p<i> again where f_p<i> lies in 100 MHz .. 1 GHz, the band the duty row holds.
* Figures (declared reductions, check/reduce.tcl): fmin, fmax over f_p* (the usable range);
* duty_min, duty_max over the band: the targets and the grid points in it (duty_t*, duty_b*:
* the extracted duty row); cduty_min, cduty_max over every point with a clk count, the rail
* included (duty_p*, duty_rail, duty_t*: row clk_duty); follow_min, follow_max over every point
* and fbc_min over every point with 40 periods counted (row fb_follows). p_top: the power at the top point (vctl = vc_hi).
* Which rows read it: in the extracted view the rows vco_range (fmin, fmax) and duty (duty_min,
* duty_max, full form only: the short form has no point in the band's middle) read this bench
* (spec(meas,extracted) in spec/spec.tcl), not vco_tuning and duty: those benches run the VCO
* alone with its duty-corrector load, cells of which the layout holds only the whole tiled PLL;
* the wiring that costs the speed (the ring's routing across the VCO row, the VCO output and
* clk nets) exists only in the whole PLL's extraction. The rows clk_follows and clk_duty read it
* in both views (full form). The schematic view's vco_range and duty read vco_tuning and duty as
* before; this bench's schematic run stands beside the extracted one, same deck.
* Node names: the extracted netlist carries the schematic's (signoff/pex.tcl), so the kick and
* the watched nodes read the same in both views.
*@ uses pll_op
*@ reduce fmin min f_p*
*@ reduce fmax max f_p*
*@ reduce duty_min min duty_t* duty_b*
*@ reduce duty_max max duty_t* duty_b*
*@ reduce cduty_min min duty_p* duty_rail duty_t*
*@ reduce cduty_max max duty_p* duty_rail duty_t*
*@ reduce follow_min min follow_*
*@ reduce follow_max max follow_*
*@ reduce fbc_min min fbc_*
*@ may-fail fva fvz
*@ repeatability 1e-3
.include corner.inc
* the schematic operating point of bench/pll_op.spice (same kit, corner, output folder) as node
* sets: missing (pll_op not run first) fails the run
.include ../pll_op.run/pll_op.nodeset
* 1 Gohm node shunts (the dividers' TSPC nodes float at DC). 1 Tohm left the DC operating point
* of the extracted PLLs of commit da2b03c (the shift-register feedback divider) without a
* solution: every DC method failed, and the transient operating point gave a state out of the
* rails (SKY130 tt, canonical line order) or none (SG13G2 tt, seed 1's order); with 1 Gohm the DC
* methods converge in every order tried (SKY130 canonical and seed 1, SG13G2 canonical, seeds 1
* and 2: the CP output at 0.350 V and 0.290 V; scratch decks of this bench's operating point,
* issue 35). The shunts' own current, at most 2 nA a node, adds to the supply current the run
* reports (an extracted PLL has some ten thousand nodes: of the order of 1 % of its power; no
* row reads this bench's power).
.option rshunt=1e9
* KLU: the extracted PLL's matrix (10 to 20 thousand nodes) factors about 3x faster than with the
* default sparse solver, the figures the same to 1e-5 (SKY130 tt extracted, top and bottom point:
* f 225.795 MHz both, duty 49.5903 % both; bottom 3.86032 MHz both, duty 45.8662 / 45.8667 %;
* docs/porting.md). The loop benches stay on the default solver: there an operating point
* without node sets fell into the transient-op fallback with KLU (toolchain notes).
.option klu
Vdd vdd 0 {vdd}
* The reference held low: the open loop needs none, and with the 50 MHz reference running the
* power over 20 clk periods moved with where the PFD's edges fell in the window (SKY130 tt
* schematic top: 3.98 and 4.18 mW between two runs); the PFD takes one state after the first
* feedback edge and keeps it, the CP at code 0 passes no current.
Vref ref 0 0
* CP code 0: the loop is open; vctl is held by Vctl
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
* N = 20: M = 10 (m3..m0 = 1010)
Vm0 m0 0 0
Vm1 m1 0 {vdd}
Vm2 m2 0 0
Vm3 m3 0 {vdd}
* output divider /1
Vs s 0 0
Vctl vctl 0 {vc_lo}
Xpll ref c0 c1 c2 c3 t0 t1 t2 m0 m1 m2 m3 s s s clkout clk fb vctl vdd 0 pll
* ring kick (one stage output pair held apart at the operating point): a deterministic start
.ic v(xpll.xv.a1)=0 v(xpll.xv.b1)={vdd}
.control
* The operating point's last resort (set before every transient below). Where Newton, gmin
* stepping and source stepping all fail (the extracted SKY130 PLL at ff, with and without the node
* sets; the schematic one at ff too, with them), ngspice takes the state at the end of a
* transient ('optran'). Its default, 10 us in 100 ns steps, gave no point in 50 minutes (commit
* 423ac3d); here 1 us (at the extracted SKY130 ff bottom point 100 ns gave the power 1.9 % lower
* than 1 us, the bias still settling) in 10 ns steps, and where that gives a state no circuit can
* be in (below: the CP output outside the rails), the point again in 1 ns steps. Issue 35, on the
* extracted PLLs of commit da2b03c (the shift-register feedback divider): in 10 ns steps the
* SKY130 tt PLL ended its transient operating point with the CP output at 3.04 V on a 1.8 V
* supply (its first transient then stopped without convergence at 10.6 ps), in 1 ns steps at
* 0.31 V (scratch decks of this bench's first operating point); in 1 ns steps the SG13G2 tt PLL
* in the line order of seed 1 gave 'Transient op failed, timestep too small', which 10 ns steps
* had passed on every line order of the layout before. Every point starts from scratch (reset,
* below), so every point takes the first point's setting. The first three flags keep Newton,
* gmin and source stepping first, as by default, so at the kit-corners where those converge
* nothing changes.
* Vectors the loop over the points reads and writes live in the const plot (a vector lives in
* the plot current when it is made; const is searched from every plot); those of one point's
* transient in its own plot, carried back as strings (as in bench/pll_lock.spice).
setplot const
let vh = p_vdd/2
let vlo = p_vc_lo
let vhi = p_vc_hi
let npf = 8
* periods counted: ncmax (two whole feedback-divider cycles), at least ncmin once twin has passed
* since the count began;
* the VCO output's periods that declare clk broken; the transient's end
let ncmax = 40
let ncmin = 2
let twin = 250n
let nvbrk = 12
let tcap = 4u
* a VCO output without a crossing for tquiet is stopped (no oscillation): the point ends there
* (the longest gap seen, the extracted SKY130 ring at the bottom of the range: about 200 ns)
let tquiet = 1u
* the time step: the first pass's largest step, the fraction of the VCO period, the bounds
let tmcoarse = 50p
let nstep = 150
let tmfloor = 2p
* the ramp of the control voltage from vc_lo (start, length) and the settling time after it
let tr0 = 100p
let tramp = 1n
let tsettle = 10n
* The points: kind 0 a grid point (ip its index), 1 the rail, 2 a target (ip 0, 1, 2 for
* 100 MHz, 500 MHz, 1 GHz; its control voltage found after the grid). Short form: p0, p7, rail;
* full form: then p1..p6 and the three targets.
let nmax = 12
let kindv = vector(nmax)
* the VCO frequency of every point run (0: none), for the next points' time step
let fvk = vector(nmax)
let ipv = vector(nmax)
let vv = vector(nmax)
let kindv[0] = 0
let ipv[0] = 0
let kindv[1] = 0
let ipv[1] = 7
let kindv[2] = 1
let ipv[2] = 0
let npts = 3
* p6 down to p1: each point's time step then comes from the point just above it (T/nstep of a
* frequency near its own); run upwards they all took p7's, the top period's 1/nstep, and a
* SKY130 extracted point took 10..25 min instead of minutes
if p_short = 0
  let j = 6
  while j > 0
    let kindv[npts] = 0
    let ipv[npts] = j
    let npts = npts + 1
    let j = j - 1
  end
end
let ngrid = npts
let j = 0
while j < ngrid
  if kindv[j] = 0
    let vv[j] = vlo + ipv[j]*(vhi - vlo)/(npf - 1)
  else
    let vv[j] = p_vdd
  end
  let j = j + 1
end
* per grid index 0..7: the VCO frequency (0: none), for the targets
let fvg = vector(npf)
compose ftg values 100e6 500e6 1e9
echo "# pll_tuning: per point, then the figures" > out.meas
echo "* vctl_V f_clk_Hz duty_pct p_W f_vco_Hz" > tuning_curve.txt
let k = 0
while k < npts
  setplot const
  let kd = kindv[k]
  let ip = ipv[k]
  let v = vv[k]
  if kd = 0
    set nm = "p$&ip"
  end
  if kd = 1
    set nm = "rail"
  end
  if kd = 2
    if ip = 0
      set nm = "t100m"
    end
    if ip = 1
      set nm = "t500m"
    end
    if ip = 2
      set nm = "t1g"
    end
  end
  * The step: from the VCO frequency of the nearest point already run at this or a higher
  * control voltage (the curve rises: that frequency is at least this point's, the step at most
  * T/nstep), else from a first pass (pass 0) at the coarse step that watches the VCO's first
  * three rising edges; a point run again (pass 1) starts from its operating point.
  let tmx = tmcoarse
  let pass = 0
  let fup = 0
  let vup = 1e9
  let j = 0
  while j < k
    if fvk[j] > 0
      if vv[j] >= v
        if vv[j] < vup
          let vup = vv[j]
          let fup = fvk[j]
        end
      end
    end
    let j = j + 1
  end
  if fup > 0
    let tmx = 1/fup/nstep
    if tmx > tmcoarse
      let tmx = tmcoarse
    end
    if tmx < tmfloor
      let tmx = tmfloor
    end
    let pass = 1
  end
  * the control voltage's waveform; the edges are counted from tset on (the ramp and 10 ns
  * after it: the VIC and the ring settle to the new control voltage)
  let pw = vector(6)
  let pw[0] = 0
  let pw[1] = vlo
  let pw[2] = tr0
  let pw[3] = vlo
  let pw[4] = tr0 + tramp
  let pw[5] = v
  let tset = 0
  if v > vlo
    let tset = tr0 + tramp + tsettle
  end
  * the transient operating point's step: 10 ns, 1 ns on a point run again for a state out of
  * the rails (retry = 1 marks that run, which does not count as a pass)
  let opstep = 10e-9
  let again = 1
  while again = 1
    let again = 0
    let retry = 0
    * Every transient starts from scratch: 'reset' reads the circuit anew, so the operating point
    * is found from the node sets by the same path at every point, whatever ran before. Without
    * it ngspice starts a point's operating point from the last solution (the previous point's
    * transient), and whether the DC methods converged there depended on the points before and on
    * the line order (SKY130 tt extracted top, 1.45 V: the VCO at 1.512 GHz from the transient
    * operating point in the canonical order after p0, 1.487 GHz from a DC operating point;
    * docs/porting.md, 'The clock over the whole control range').
    reset
    * the control voltage: at vc_lo at t = 0, so that every transient starts from the one
    * operating point that converges at every kit and corner (p0's), then a 1 ns ramp to v
    alter @vctl[pwl] = pw
    * the first stop just after t = 0 (a stop at the operating point itself would make 'resume'
    * start the analysis over, in a new plot), then one at every crossing of vh the watch awaits
    delete all
    * 'delete all' removes the save list with the stops: without it every node of the extracted
    * PLL is kept, 1.2 GB more at each point (the SKY130 full form reached 8.6 GB and the kernel
    * stopped a run): the four vectors are named again before every analysis and every resume
    save v(clk) v(xpll.outp) v(fb) v(xpll.vcp) i(vdd)
    stop when time > 10p
    if tset > 0
      stop when time > $&tset
    end
    optran 1 1 1 $&opstep 1u 0
    tran 10p $&tcap 0 $&tmx
    * A transient whose operating point failed leaves a plot whose vectors are empty (length()
    * of them fails: nstart stays -1): the run fails (before, the deck watched vectors that did
    * not exist and resumed nothing for ever; the log's error line fails the run in any case,
    * bench/run.tcl).
    let nstart = -1
    let nstart = length(time)
    if nstart < 1
      echo "pll_tuning: no operating point at point $nm (transient operating point in steps of $&opstep s): the run fails"
      quit 1
    end
    * watch clk and the VCO output edge by edge: sc/so = 1 while waiting for the signal to go
    * below vh, 2 while waiting for it to rise through it; rc/ro count their rising edges; ro2
    * and roz: the VCO's rising edges seen at clk's second and at its latest rising edge
    let sc = 1
    let so = 1
    let sfb = 1
    let rc = 0
    let ro = 0
    let rf = 0
    let ro2 = 0
    let roz = 0
    let rf2 = 0
    let rfz = 0
    let tc0 = -1
    let tvo = 0
    let tv1 = 0
    let done = 0
    let tprev = -1
    while done = 0
      * the last point so far (a stop at t = 0 leaves vectors of one point: no index then)
      * (a time vector that cannot be read leaves tn at -1: the run fails below, never loops)
      let tn = -1
      let nt = length(time)
      if nt > 1
        let tn = time[nt - 1]
        let vcn = v(clk)[nt - 1]
        let von = v(xpll.outp)[nt - 1]
        let vfn = v(fb)[nt - 1]
        let vpn = v(xpll.vcp)[nt - 1]
      else
        let tn = time
        let vcn = v(clk)
        let von = v(xpll.outp)
        let vfn = v(fb)
        let vpn = v(xpll.vcp)
      end
      * a transient that cannot go on (a 'resume' that ends where it started) would keep this
      * loop going for ever: the run fails instead (no result is written)
      if tn <= tprev
        echo "pll_tuning: the transient stopped advancing at $&tn s (point $nm): the run fails"
        quit 1
      end
      * an edge counts when the stop before the one that saw it came at or after tset (the stop
      * at tset itself is one of them), so it lies after tset, as the measurements below take it
      let tlast = tprev
      let tprev = tn
      * A state no circuit can be in fails the run: the CP output (the loop filter's input) outside
      * the rails by more than a junction drop. The old deck's later points started their operating
      * point from the last solution, and in one line order the SKY130 tt top converged to vcp at
      * -8.3 V, the loop filter's C1 node at -5.4 V and the extracted vss wiring at -2.6 V: the
      * 9.9 mW of the repeatability note (docs/porting.md).
      let offrail = 0
      if vpn < -0.3
        let offrail = 1
      end
      if vpn > p_vdd + 0.3
        let offrail = 1
      end
      if offrail = 1
        if opstep < 5e-9
          echo "pll_tuning: the CP output at $&vpn V at $&tn s (point $nm): no physical state; the run fails"
          quit 1
        end
        echo "pll_tuning: the CP output at $&vpn V at $&tn s (point $nm, transient operating point in 10 ns steps): no physical state; the point again in 1 ns steps"
        let opstep = 1e-9
        let retry = 1
        let again = 1
        break
      end
      let cnt = 0
      if tlast >= tset
        let cnt = 1
      end
      let cedge = 0
      if sc = 1
        if vcn < vh
          let sc = 2
        end
      else
        if vcn > vh
          let sc = 1
          if cnt = 1
            let rc = rc + 1
            let cedge = 1
            if rc = 2
              let tc0 = tn
            end
          end
        end
      end
      if so = 1
        if von < vh
          let so = 2
          let tvo = tn
        end
      else
        if von > vh
          let so = 1
          let tvo = tn
          if cnt = 1
            let ro = ro + 1
          end
          if cnt = 1
            if ro = 1
              let tv1 = tn
            end
          end
          * the first pass: the VCO period from its first three rising edges sets the step
          if ro = 3
            if cnt = 1
            if pass = 0
              let tmf = (tn - tv1)/2/nstep
              if tmf < tmfloor
                let tmf = tmfloor
              end
              if tmf < 0.9*tmcoarse
                let tmx = tmf
                let again = 1
                let done = 1
              end
            end
            end
          end
        end
      end
      if sfb = 1
        if vfn < vh
          let sfb = 2
        end
      else
        if vfn > vh
          let sfb = 1
          if cnt = 1
            let rf = rf + 1
          end
        end
      end
      if cedge = 1
        let roz = ro
        let rfz = rf
        if rc = 2
          let ro2 = ro
          let rf2 = rf
        end
      end
      * counted clk periods: rising edges after the first (the start) minus one
      let nc = rc - 2
      if nc >= ncmax
        let done = 1
      end
      if nc >= ncmin
        if tn - tc0 >= twin
          let done = 1
        end
      end
      if ro - 1 >= nvbrk
        if nc < ncmin
          let done = 1
        end
      end
      if tn >= tcap
        let done = 1
      end
      if tn - tvo >= tquiet
        let done = 1
      end
      let tqs = tvo + tquiet
      if done = 0
        delete all
        save v(clk) v(xpll.outp) v(fb) v(xpll.vcp) i(vdd)
        if sc = 1
          stop when v(clk) < $&vh
        else
          stop when v(clk) > $&vh
        end
        if sfb = 1
          stop when v(fb) < $&vh
        else
          stop when v(fb) > $&vh
        end
        if so = 1
          stop when v(xpll.outp) < $&vh
        else
          stop when v(xpll.outp) > $&vh
        end
        stop when time > $&tcap
        stop when time > $&tqs
        if tn < tset
          stop when time > $&tset
        end
        resume
      end
    end
    delete all
    if retry = 0
      let pass = pass + 1
    end
  end
  * the cost of the point in the log: Newton iterations and analysis time, the operating point
  * included (ngspice counts them from the start of the run)
  rusage totiter traniter time trantime
  let nc = rc - 2
  echo "vctl_$nm $&v" >> out.meas
  echo "tmax_$nm $&tmx" >> out.meas
  let ok = 0
  let f = 0
  let dty = 0
  let p = 0
  let fol = 0
  if nc >= ncmin
    let ok = 1
    * the counted periods: rising edges 2 .. nc+2 (edge 1 is the start)
    let nend = nc + 2
    meas tran ta when v(clk)=$&vh rise=2 td=$&tset
    meas tran tz when v(clk)=$&vh rise=$&nend td=$&tset
    let f = nc/(tz - ta)
    let hs = 0
    let j = 2
    while j < nend
      meas tran tr when v(clk)=$&vh rise=$&j td=$&tset
      meas tran tq when v(clk)=$&vh fall=1 td=$&tr
      let hs = hs + tq - tr
      let j = j + 1
    end
    let dty = 100*hs/(tz - ta)
    meas tran iavg avg i(vdd) from=$&ta to=$&tz
    let p = -iavg*p_vdd
    echo "f_$nm $&f" >> out.meas
    echo "duty_$nm $&dty" >> out.meas
    echo "p_$nm $&p" >> out.meas
    echo "n_$nm $&nc" >> out.meas
    if kd = 0
      if ip = npf - 1
        echo "p_top $&p" >> out.meas
      end
      if f >= 100e6
        if f <= 1e9
          echo "duty_b$&ip $&dty" >> out.meas
        end
      end
    end
    * the VCO's rising edges between clk's counted ones: as many as clk's when it follows
    if roz > ro2
      let fol = nc/(roz - ro2)
    end
    * the feedback divider (N = 20) over a whole count of 40 clk periods: one or two rising edges
    if nc = ncmax
      let fbc = rfz - rf2
      echo "fbc_$nm $&fbc" >> out.meas
    end
  end
  echo "clk_ok_$nm $&ok" >> out.meas
  echo "follow_$nm $&fol" >> out.meas
  * the VCO output over its own periods after its first rising edge, where it has at least two
  let fvc = 0
  if ro >= 3
    let nvo = ro - 1
    if nvo > 21
      let nvo = 21
    end
    let fva = -1
    let fvz = -1
    meas tran fva when v(xpll.outp)=$&vh rise=2 td=$&tset
    let nz = nvo + 1
    meas tran fvz when v(xpll.outp)=$&vh rise=$&nz td=$&tset
    if fvz > fva
      if fva > 0
        let fvc = (nvo - 1)/(fvz - fva)
        echo "fv_$nm $&fvc" >> out.meas
      end
    end
  end
  echo "$&v $&f $&dty $&p $&fvc" >> tuning_curve.txt
  set fs = "$&fvc"
  setplot const
  let fvk[k] = $fs
  if kd = 0
    let fvg[ip] = $fs
  end
  let k = k + 1
  * after the grid (full form): the targets' control voltages on the curve of the VCO frequency,
  * log-linear between the two grid points around each target (the first such pair from the
  * bottom); a target the curve does not reach gets no point
  if k = ngrid
    if p_short = 0
      let m = 0
      while m < 3
        let found = 0
        let i = 0
        while i < npf - 1
          if found = 0
            if fvg[i] > 0
              if fvg[i+1] > 0
                if fvg[i] <= ftg[m]
                  if fvg[i+1] >= ftg[m]
                    let found = 1
                    let va = vlo + i*(vhi - vlo)/(npf - 1)
                    let vb = vlo + (i + 1)*(vhi - vlo)/(npf - 1)
                    let vt = va + (vb - va)*ln(ftg[m]/fvg[i])/ln(fvg[i+1]/fvg[i])
                  end
                end
              end
            end
          end
          let i = i + 1
        end
        if found = 1
          let kindv[npts] = 2
          let ipv[npts] = m
          let vv[npts] = vt
          let npts = npts + 1
        end
        let m = m + 1
      end
    end
  end
end
.endc
.end
