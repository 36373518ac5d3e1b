* vco_startup: the VCO starts by itself, with no initial condition (no .ic, no uic), in four
* cases, each with the duty corrector as load:
*   A  transient from the DC operating point, vctl at the bottom of the control range
*      (standby current only: the slowest and weakest ring);
*   B  the same at the top of the control range;
*   C  power-on: supply ramps from 0 V in 10 ns (operating point all-zero), vctl mid-range;
*   D  bias-on: bias current and control voltage are both 0 at the operating point (ring
*      without current, every node in its leakage-defined rest state); both step on at 5 ns
*      (vctl to mid-range).
* A case passes when outp swings rail to rail (below 10 % and above 90 % of vdd) between its
* fifth and tenth rising edges (short form: third and sixth). t_start of a case: from the
* event (0, 0, supply at 90 %, bias step) to the third rising edge of outp; ok_<case> 1 when the
* case passes; startup_ok = 1 if every case passes; t_startup, the worst case, is a declared
* reduction (bench/run.tcl), written only when every case passed.
*@ may-fail t3 t10 t5
*@ reduce t_startup max t_start_? -all ok_?
*@ repeatability 1e-3
.include corner.inc
.param vdd0={vdd}
Vdd vdd 0 pwl(0 {vdd0} 1 {vdd0})
Vctl vctl 0 pwl(0 0.5 1 0.5)
Iib vdd ib pwl(0 10u 1 10u)
Xvco vctl ib outp outn vdd 0 vco
Xload outp outn q qb vdd 0 rsff_duty
* wiring loads of the tiled PLL's nets on the VCO's and the corrector's outputs (kit table
* dsn(cw,pll); bench/run.tcl: 0 on an extracted netlist), as these nodes carry them in the PLL
Cwop outp 0 {cw_pll_outp}
Cwon outn 0 {cw_pll_outn}
Cwq q 0 {cw_pll_clk}
Cwqb qb 0 {cw_pll_clkb}
.control
let vlo = p_vctl_hdr
let vhi = p_vdd - p_vctl_hdr
let vmid = (vlo + vhi)/2
let vh = p_vdd/2
let v10 = 0.1*p_vdd
let v90 = 0.9*p_vdd
let okall = 1
let nmid = 5
let nlast = 10
if p_short = 1
  let nmid = 3
  let nlast = 6
end
* per case: vctl, supply ramp flag, bias step flag, run time
compose cv values 0 0 0 0
let cv[0] = vlo
let cv[1] = vhi
let cv[2] = vmid
let cv[3] = vmid
compose tw values 1.2u 150n 300n 300n
if p_short = 1
  compose tw values 0.5u 60n 100n 100n
end
* short form (CI): cases B, C, D; case A (0.5 us of the slowest ring) in the full form only:
* the duty bench starts the VCO from its operating point near the bottom of the range anyway
let c = 0
if p_short = 1
  let c = 1
end
while c < 4
  let vc = cv[c]
  alter vctl pwl = [ 0 $&vc 1 $&vc ]
  let t0 = 0
  if c = 2
    alter vdd pwl = [ 0 0 10n $&p_vdd 1 $&p_vdd ]
    let t0 = 9n
  else
    alter vdd pwl = [ 0 $&p_vdd 1 $&p_vdd ]
  end
  if c = 3
    alter iib pwl = [ 0 0 5n 0 5.1n 10u 1 10u ]
    alter vctl pwl = [ 0 0 5n 0 5.1n $&vc 1 $&vc ]
    let t0 = 5n
  else
    alter iib pwl = [ 0 10u 1 10u ]
  end
  let tstop = tw[c]
  let tstep = tstop/4000
  tran $&tstep $&tstop 0 $&tstep
  let t3 = -1
  meas tran t3 when v(outp)=$&vh rise=3
  * count edges: the tenth rising edge must exist, then check the swing after the fifth
  let t10 = -1
  meas tran t10 when v(outp)=$&vh rise=$&nlast
  let ok = 0
  let ts = -1
  if t10 > 0
    let t5 = -1
    meas tran t5 when v(outp)=$&vh rise=$&nmid
    meas tran vmx max v(outp) from=$&t5 to=$&t10
    meas tran vmn min v(outp) from=$&t5 to=$&t10
    if vmx > v90
      if vmn < v10
        let ok = 1
        let ts = t3 - t0
      end
    end
  end
  echo "case $&c vctl $&vc ok $&ok t_start $&ts"
  if ok = 0
    let okall = 0
  end
  if c = 0
    echo "t_start_a $&ts" >> out.meas
    echo "ok_a $&ok" >> out.meas
  end
  if c = 1
    echo "t_start_b $&ts" >> out.meas
    echo "ok_b $&ok" >> out.meas
  end
  if c = 2
    echo "t_start_c $&ts" >> out.meas
    echo "ok_c $&ok" >> out.meas
  end
  if c = 3
    echo "t_start_d $&ts" >> out.meas
    echo "ok_d $&ok" >> out.meas
  end
  destroy all
  let c = c + 1
end
echo "startup_ok $&okall" >> out.meas
.endc
.end
