* pll_tuning: open-loop tuning of the WHOLE PLL (netlist/cells/pll.sp), one deck for the schematic
* and the RC-extracted netlist (issue 14): the control node vctl held by an ideal source, CP code
* 0, N = 20 (M = 10), output divider /1, the reference held low, the ring kicked as
* bench/pll_lock.spice does (one stage output pair held apart in the operating point, released
* at t = 0). Points: 8 control voltages evenly over the corner's usable control range vc_lo ..
* vc_hi (hand analysis, as vco_tuning); the short form runs the bottom and the top only, the same
* two points of the same procedure, so its fmin and fmax are the full form's.
* Per point: the operating point (from scratch, guided by the node sets the schematic run of
* bench/pll_op.spice wrote in the same output folder: the extracted operating point does not
* converge directly otherwise, see pll_op; where no DC method converges, ngspice's transient
* one, 'optran' below; its cost per point is in the log, ngspice rusage),
* then a transient watched edge by edge (ngspice 'stop
* when' and 'resume'): the first rising edge of clk (vdd/2) after t = 0 is the ring's start and
* is skipped; from the second on, periods of clk are counted until 20 are counted (one whole
* cycle of the feedback divider, N = 20: the dividers' load on clk and clkb and their supply
* current repeat every 20 periods, so duty and power over 20 periods do not depend on where the
* count began; over 8 periods they moved by 0.6 % of duty and 5 % of power at the SKY130 top
* between two schematic runs of different operating-point paths), or, at low frequency, 2 or more
* are counted and 250 ns have passed since the count began (20 periods down to 80 MHz; a period at
* the bottom of the extracted range is 80..300 ns); the transient ends there. The VCO output
* (xpll.outp) is watched the same way: when it completes 12 periods after its first edge while
* clk has not completed its count, clk is broken at that point (the duty corrector fails: seen
* above 1 GHz on SG13G2) and the point gives no clk figure; a transient also ends at 4 us, or
* when the VCO output has not crossed vdd/2 for 1 us (a ring that does not run).
* Per point i, over the counted clk periods: f_p<i> (counted periods / time from their first to
* their last rising edge), duty_p<i> (high time over that time, vdd/2), p_p<i> (mean supply
* power -i(vdd)*vdd over the same window: the whole PLL from its one supply), n_p<i> (periods counted), vctl_p<i>; fv_p<i> the VCO output's frequency over
* its own counted periods where it has them (may be absent at a point where clk gave its count
* first); clk_ok_p<i> 1 when clk gave its count. A point without a clk count writes no f_p<i>,
* duty_p<i> or p_p<i>: fmin and fmax (declared reductions over f_p*) then leave it out, which can
* only narrow the range the rows see.
* Duty at the points nearest 100 MHz, 500 MHz and 1 GHz (nearest on a log scale, among the points
* with a clk count): duty_n100m, duty_n500m, duty_n1g, with f_n100m, f_n500m, f_n1g the frequency
* of the point each was taken at. Where the range stops short of a target the nearest point is
* the end of the range (the extracted SKY130 PLL of today: 1 GHz is taken at its top, about
* 226 MHz): f_n1g says so, and the vco_range row fails on the same figures. duty_min and duty_max
* are declared reductions over the three. p_top: the power at the top point (vctl = vc_hi).
* Which rows read it: in the extracted view the rows vco_range (fmin, fmax) and duty (duty_min,
* duty_max, full form only: the short form has no point near 500 MHz) read this bench
* (spec(meas,extracted) in spec/spec.tcl), not vco_tuning and duty: those benches run the VCO
* alone with its duty-corrector load, cells of which the layout holds only the whole tiled PLL;
* the wiring that costs the speed (the ring's routing across the VCO row, the VCO output and
* clk nets) exists only in the whole PLL's extraction. The schematic view's rows read vco_tuning
* and duty as before; this bench's schematic run stands beside the extracted one, same deck.
* Node names: the extracted netlist carries the schematic's (signoff/pex.tcl), so the kick and
* the watched nodes read the same in both views.
*@ uses pll_op
*@ reduce fmin min f_p*
*@ reduce fmax max f_p*
*@ reduce duty_min min duty_n100m duty_n500m duty_n1g
*@ reduce duty_max max duty_n100m duty_n500m duty_n1g
*@ may-fail fva fvz
*@ repeatability 1e-3
.include corner.inc
* the schematic operating point of bench/pll_op.spice (same kit, corner, output folder) as node
* sets: missing (pll_op not run first) fails the run
.include ../pll_op.run/pll_op.nodeset
* 1 Tohm node shunts (the dividers' TSPC nodes float at DC)
.option rshunt=1e12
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
* The operating point's last resort. Where Newton, gmin stepping and source stepping all fail
* (the extracted SKY130 PLL at ff, with and without the node sets; the schematic one at ff too,
* with them), ngspice takes the state at the end of a transient from zero with the supply on
* ('optran'). Its default, 10 us in 100 ns steps, gave no point in 50 minutes (commit 423ac3d);
* here 1 us in 10 ns steps at the first point (at the extracted SKY130 ff bottom point 100 ns
* gave the power 1.9 % lower than 1 us, the bias still settling) and 100 ns at the later ones
* (with 1 us the extracted SKY130 ff top point took 2480 s of analysis, the bottom one 1000 s;
* docs/porting.md holds the two settings against each other at the top). The first three flags keep
* Newton, gmin and source stepping first, as by default, so at the kit-corners where those
* converge nothing changes.
optran 1 1 1 10n 1u 0
* Vectors the loop over the points reads and writes live in the const plot (a vector lives in
* the plot current when it is made; const is searched from every plot); those of one point's
* transient in its own plot, carried back as strings (as in bench/pll_lock.spice).
setplot const
let vh = p_vdd/2
let vlo = p_vc_lo
let vhi = p_vc_hi
let npf = 8
* periods counted: ncmax (a whole feedback-divider cycle), at least ncmin once twin has passed
* since the count began;
* the VCO output's periods that declare clk broken; the transient's end
let ncmax = 20
let ncmin = 2
let twin = 250n
let nvbrk = 12
let tcap = 4u
* a VCO output without a crossing for tquiet is stopped (no oscillation): the point ends there
* (the longest gap seen, the extracted SKY130 ring at the bottom of the range: about 200 ns)
let tquiet = 1u
* the points of this form: full 0..7, short the two ends (the full form's points 0 and 7)
if p_short = 1
  compose pts values 0 7
else
  compose pts values 0 1 2 3 4 5 6 7
end
let npts = length(pts)
let fv = vector(npts)
let dv = vector(npts)
let okv = vector(npts)
echo "# pll_tuning: per point, then the figures" > out.meas
echo "* vctl_V f_clk_Hz duty_pct p_W f_vco_Hz" > tuning_curve.txt
save v(clk) v(xpll.outp) i(vdd)
let k = 0
while k < npts
  setplot const
  let ip = pts[k]
  let v = vlo + ip*(vhi - vlo)/(npf - 1)
  alter vctl dc = v
  * the first stop just after t = 0 (a stop at the operating point itself would make 'resume'
  * start the analysis over, in a new plot), then one at every crossing of vh the watch awaits
  delete all
  * 'delete all' removes the save list with the stops: without it every node of the extracted
  * PLL is kept, 1.2 GB more at each point (the SKY130 full form reached 8.6 GB and the kernel
  * stopped a run): the three vectors are named again before every analysis and every resume
  save v(clk) v(xpll.outp) i(vdd)
  stop when time > 10p
  if k > 0
    optran 1 1 1 1n 100n 0
  end
  tran 10p $&tcap 0 50p
  * watch clk and the VCO output edge by edge: sc/so = 1 while waiting for the signal to go
  * below vh, 2 while waiting for it to rise through it; rc/ro count their rising edges
  let sc = 1
  let so = 1
  let rc = 0
  let ro = 0
  let tc0 = -1
  let tvo = 0
  let done = 0
  let tprev = -1
  while done = 0
    * the last point so far (a stop at t = 0 leaves vectors of one point: no index then)
    let nt = length(time)
    if nt > 1
      let tn = time[nt - 1]
      let vcn = v(clk)[nt - 1]
      let von = v(xpll.outp)[nt - 1]
    else
      let tn = time
      let vcn = v(clk)
      let von = v(xpll.outp)
    end
    * a transient that cannot go on (a 'resume' that ends where it started) would keep this loop
    * going for ever: the run fails instead (no result is written)
    if tn <= tprev
      echo "pll_tuning: the transient stopped advancing at $&tn s (point $&ip): the run fails"
      quit 1
    end
    let tprev = tn
    if sc = 1
      if vcn < vh
        let sc = 2
      end
    else
      if vcn > vh
        let sc = 1
        let rc = rc + 1
        if rc = 2
          let tc0 = tn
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
        let ro = ro + 1
        let tvo = tn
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
      save v(clk) v(xpll.outp) i(vdd)
      if sc = 1
        stop when v(clk) < $&vh
      else
        stop when v(clk) > $&vh
      end
      if so = 1
        stop when v(xpll.outp) < $&vh
      else
        stop when v(xpll.outp) > $&vh
      end
      stop when time > $&tcap
      stop when time > $&tqs
      resume
    end
  end
  delete all
  * the cost of the point in the log: Newton iterations and analysis time, the operating point
  * included (ngspice counts them from the start of the run)
  rusage totiter traniter time trantime
  let nc = rc - 2
  echo "vctl_p$&ip $&v" >> out.meas
  let ok = 0
  let f = 0
  let dty = 0
  let p = 0
  if nc >= ncmin
    let ok = 1
    * the counted periods: rising edges 2 .. nc+2 (edge 1 is the start)
    let nend = nc + 2
    meas tran ta when v(clk)=$&vh rise=2
    meas tran tz when v(clk)=$&vh rise=$&nend
    let f = nc/(tz - ta)
    let hs = 0
    let j = 2
    while j < nend
      meas tran tr when v(clk)=$&vh rise=$&j
      meas tran tq when v(clk)=$&vh fall=1 td=$&tr
      let hs = hs + tq - tr
      let j = j + 1
    end
    let dty = 100*hs/(tz - ta)
    meas tran iavg avg i(vdd) from=$&ta to=$&tz
    let p = -iavg*p_vdd
    echo "f_p$&ip $&f" >> out.meas
    echo "duty_p$&ip $&dty" >> out.meas
    echo "p_p$&ip $&p" >> out.meas
    echo "n_p$&ip $&nc" >> out.meas
    if ip = npf - 1
      echo "p_top $&p" >> out.meas
    end
  end
  echo "clk_ok_p$&ip $&ok" >> out.meas
  * the VCO output over its own periods after its first rising edge, where it has at least two
  let fvc = 0
  if ro >= 3
    let nvo = ro - 1
    if nvo > 21
      let nvo = 21
    end
    let fva = -1
    let fvz = -1
    meas tran fva when v(xpll.outp)=$&vh rise=2
    let nz = nvo + 1
    meas tran fvz when v(xpll.outp)=$&vh rise=$&nz
    if fvz > fva
      if fva > 0
        let fvc = (nvo - 1)/(fvz - fva)
        echo "fv_p$&ip $&fvc" >> out.meas
      end
    end
  end
  echo "$&v $&f $&dty $&p $&fvc" >> tuning_curve.txt
  set fs = "$&f"
  set ds = "$&dty"
  set oks = "$&ok"
  setplot const
  let fv[k] = $fs
  let dv[k] = $ds
  let okv[k] = $oks
  let k = k + 1
end
* duty at the points nearest 100 MHz, 500 MHz and 1 GHz (log distance), among the points with a
* clk count; none with a count: nothing written (the duty row then reads no figure)
compose ftg values 100e6 500e6 1e9
let m = 0
while m < 3
  let best = 1e9
  let bk = -1
  let k = 0
  while k < npts
    if okv[k] = 1
      let dist = abs(ln(fv[k]/ftg[m]))
      if dist < best
        let best = dist
        let bk = k
      end
    end
    let k = k + 1
  end
  if bk >= 0
    let dn = dv[bk]
    let fn = fv[bk]
    if m = 0
      echo "duty_n100m $&dn" >> out.meas
      echo "f_n100m $&fn" >> out.meas
    end
    if m = 1
      echo "duty_n500m $&dn" >> out.meas
      echo "f_n500m $&fn" >> out.meas
    end
    if m = 2
      echo "duty_n1g $&dn" >> out.meas
      echo "f_n1g $&fn" >> out.meas
    end
  end
  let m = m + 1
end
.endc
.end
