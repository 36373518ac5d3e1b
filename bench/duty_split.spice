* duty_split: where the corrected clock's duty error comes from (issue 35). The whole PLL open
* loop as bench/pll_tuning.spice holds it (vctl from an ideal source, CP code 0, N = 20, the
* reference low, the ring kicked), at three control voltages: lo (vc_lo + 2/7 of the corner's
* usable range: pll_tuning's p2), hi (vc_hi: its p7) and rail (vctl at the supply). Per point,
* over the same VCO periods, the rising edges (vdd/2) of the ring taps and of what follows them:
*   b1 -> outp: the output buffer XBA (netlist/cells/vco.sp) drives outp, the corrector's s input
*   a1 -> outn: XBB drives outn, the corrector's r input
*   outp rising -> clk rising (the corrector's set), outn rising -> clk falling (its reset)
* and writes, each the mean over the counted periods:
*   fv_<pt>          the ring's frequency (b1)
*   ring_split_<pt>  % of a period from b1 rising to a1 rising (50 % for taps half a period apart)
*   out_split_<pt>   % of a period from outp rising to outn rising (the corrector's input split)
*   buf_p_<pt>, buf_n_<pt>  the buffer delays b1 -> outp and a1 -> outn (s)
*   dset_<pt>, dreset_<pt>  the corrector's delays outp -> clk rising and outn -> clk falling (s)
*   duty_<pt>        clk's high time over the period (%): out_split + (dreset - dset)/T
*   n_<pt>           periods counted (one in two of the window: each measures a period from a
*                    b1 edge and the next, the next iteration starts after it)
* so that duty = ring_split + (buf_n - buf_p)/T + (dreset - dset)/T splits the clock's error into
* the ring taps' split, the two output buffers' difference and the corrector's own. Figures of
* this bench are read by no row (a diagnosis bench): make KIT=<kit> CORNERS=.. pex-duty-split on
* the extraction, the schematic view with make KIT=<kit> build/<kit>/<corner>/duty_split.meas.
* Per point: the operating point at vc_lo from pll_op's node sets (as pll_tuning), the control
* ramped to the point's voltage in 1 ns from 0.1 ns, edges from 10 ns after the ramp; a first
* pass at a 20 ps step over 30 ns takes the ring's period T from its b1 edges, the second runs
* at T/150 (2..50 ps, pll_tuning's rule) for 46 periods. A point whose ring gives no period, or
* whose edges do not read, fails the run.
*@ uses pll_op
*@ repeatability 1e-3
.include corner.inc
.include ../pll_op.run/pll_op.nodeset
* the node shunts and the solver of bench/pll_tuning.spice (the reasons are there)
.option rshunt=1e9
.option klu
Vdd vdd 0 {vdd}
Vref ref 0 0
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vm0 m0 0 0
Vm1 m1 0 {vdd}
Vm2 m2 0 0
Vm3 m3 0 {vdd}
Vs s 0 0
Vctl vctl 0 pwl(0 {vc_lo} 1 {vc_lo})
Xpll ref c0 c1 c2 c3 t0 t1 t2 m0 m1 m2 m3 s s s clkout clk fb vctl vdd 0 pll
.ic v(xpll.xv.a1)=0 v(xpll.xv.b1)={vdd}
.control
setplot const
let vh = p_vdd/2
let vlo = p_vc_lo
let vhi = p_vc_hi
let tset = 11.1e-9
let niter = 20
echo "# duty_split: per point" > out.meas
let ipt = 0
while ipt < 3
  setplot const
  if ipt = 0
    set nm = "lo"
    let v = vlo + 2*(vhi - vlo)/7
  end
  if ipt = 1
    set nm = "hi"
    let v = vhi
  end
  if ipt = 2
    set nm = "rail"
    let v = p_vdd
  end
  let pw = vector(6)
  let pw[0] = 0
  let pw[1] = vlo
  let pw[2] = 0.1e-9
  let pw[3] = vlo
  let pw[4] = 1.1e-9
  let pw[5] = v
  * pass 1: the period at a 20 ps step
  reset
  alter @vctl[pwl] = pw
  delete all
  save v(xpll.xv.b1)
  let tend1 = tset + 30e-9
  tran 10p $&tend1 0 20p
  meas tran tq1 when v(xpll.xv.b1)=$&vh rise=1 td=$&tset
  meas tran tq3 when v(xpll.xv.b1)=$&vh rise=3 td=$&tset
  let tper = (tq3 - tq1)/2
  if tper <= 0
    echo "duty_split: no ring period at point $nm: the run fails"
    quit 1
  end
  let tmx = tper/150
  if tmx > 50e-12
    let tmx = 50e-12
  end
  if tmx < 2e-12
    let tmx = 2e-12
  end
  let tend = tset + 46*tper
  * (a vector lives in the plot it was made in: the step kept as a variable for the result)
  set tmxs = "$&tmx"
  * pass 2: at T/150 (tend and tmx are read as the command is read, in pass 1's plot)
  reset
  alter @vctl[pwl] = pw
  delete all
  save v(clk) v(xpll.outp) v(xpll.outn) v(xpll.xv.a1) v(xpll.xv.b1)
  tran 10p $&tend 0 $&tmx
  let s_t = 0
  let s_rs = 0
  let s_os = 0
  let s_bp = 0
  let s_bn = 0
  let s_ds = 0
  let s_dr = 0
  let s_du = 0
  let k = 0
  meas tran tcur when v(xpll.xv.b1)=$&vh rise=2 td=$&tset
  while k < niter
    meas tran ta when v(xpll.xv.b1)=$&vh rise=1 td=$&tcur
    meas tran tb when v(xpll.xv.b1)=$&vh rise=2 td=$&tcur
    meas tran ta1 when v(xpll.xv.a1)=$&vh rise=1 td=$&ta
    meas tran tp when v(xpll.outp)=$&vh rise=1 td=$&ta
    meas tran tn when v(xpll.outn)=$&vh rise=1 td=$&ta1
    meas tran tcr when v(clk)=$&vh rise=1 td=$&tp
    meas tran tcf when v(clk)=$&vh fall=1 td=$&tn
    let per = tb - ta
    let s_t = s_t + per
    let s_rs = s_rs + (ta1 - ta)/per
    let s_os = s_os + (tn - tp)/per
    let s_bp = s_bp + (tp - ta)
    let s_bn = s_bn + (tn - ta1)
    let s_ds = s_ds + (tcr - tp)
    let s_dr = s_dr + (tcf - tn)
    let s_du = s_du + (tcf - tcr)/per
    let k = k + 1
    let tcur = tb - 1e-12
  end
  let fv = k/s_t
  let rs = 100*s_rs/k
  let os = 100*s_os/k
  let bp = s_bp/k
  let bn = s_bn/k
  let ds = s_ds/k
  let dr = s_dr/k
  let du = 100*s_du/k
  echo "vctl_$nm $&v" >> out.meas
  echo "fv_$nm $&fv" >> out.meas
  echo "ring_split_$nm $&rs" >> out.meas
  echo "out_split_$nm $&os" >> out.meas
  echo "buf_p_$nm $&bp" >> out.meas
  echo "buf_n_$nm $&bn" >> out.meas
  echo "dset_$nm $&ds" >> out.meas
  echo "dreset_$nm $&dr" >> out.meas
  echo "duty_$nm $&du" >> out.meas
  echo "n_$nm $&k" >> out.meas
  echo "tmax_$nm $tmxs" >> out.meas
  let ipt = ipt + 1
end
quit
.endc
.end
