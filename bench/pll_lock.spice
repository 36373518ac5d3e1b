* pll_lock: the whole PLL (netlist/cells/pll.sp) locking to a 50 MHz reference from a
* pre-biased control voltage. The loop-filter nodes (vcp, C1, vctl) start at the control voltage
* vco_tuning found for the target frequency (.ic; the rest of the circuit from its operating
* point, the VCO starts by itself). The short tuning curve is coarse, so a first open-loop pass
* (CP code 0) measures the VCO at that voltage and one Kvco step corrects the pre-bias
* (vpre_<case>); the lock is then timed from t = 0 of the closed-loop pass.
* Lock criterion: the feedback edge lies within 100 ps of the reference edge for 10 consecutive
* reference cycles; t_lock_<case> is the first reference edge of the first such run. A case
* counts as locked only if its last 10 cycles meet the criterion too. CP code per N from the
* hand analysis (round(0.75 N)), nominal trim.
* Cases (full form): N = 2, 10, 20 (100 MHz, 500 MHz, 1 GHz) and 'rail': N = 20 from vctl = 0
* (full-range PFD pull-in across the band, no pre-bias). Short form: N = 20 only.
* Writes per case locked_, t_lock_, fref_ (mean feedback frequency over the last 10 cycles),
* err_ (mean ref-to-fb edge offset there, nominal trim), vctl_ (mean control voltage there);
* t_lock_max (pre-biased cases, only if all locked), fref (N = 20) and p_1g, the supply power
* of all blocks at 1 GHz (mean Vdd current x vdd over the last 10 N = 20 cycles; pll_power
* reports it). Control voltage vs time of the N = 20 case: lock_vctl.txt (plots); edge errors
* of every case: lock_err.txt.
*@ uses vco_tuning
.include corner.inc
* Trapezoidal integration: half the time points of gear at the same edge error (no ideal
* source holds the CP output here). TSPC nodes of the dividers float at DC: 1 Tohm shunts.
.option method=trap rshunt=1e12
.param vpre={u_vco_tuning_v_1g}
Vdd vdd 0 {vdd}
* reference: first rising edge at 5 ns, 50 ps edges (crossing vdd/2 at 5.025 ns + k x 20 ns)
Vref ref 0 pulse(0 {vdd} 5n 50p 50p {10n-50p} 20n)
Vc0 c0 0 {vdd}
Vc1 c1 0 {vdd}
Vc2 c2 0 {vdd}
Vc3 c3 0 {vdd}
* nominal DN trim code trim_nom (kit table)
Vt0 t0 0 {vdd*(trim_nom-2*floor(trim_nom/2))}
Vt1 t1 0 {vdd*(floor(trim_nom/2)-2*floor(trim_nom/4))}
Vt2 t2 0 {vdd*floor(trim_nom/4)}
Vm0 m0 0 0
Vm1 m1 0 {vdd}
Vm2 m2 0 0
Vm3 m3 0 {vdd}
* output divider /1: its buffer toggles at the VCO rate (power at 1 GHz)
Vs s 0 0
Xpll ref c0 c1 c2 c3 t0 t1 t2 m0 m1 m2 m3 s s s clkout clk fb vctl vdd 0 pll
.ic v(vctl)={vpre} v(xpll.vcp)={vpre} v(xpll.xf.n1)={vpre}
.control
let vh = p_vdd/2
let tref = 20n
let t0 = 5n + 25p
if p_short = 1
  set cases = ( 20 )
else
  set cases = ( 2 10 20 0 )
end
* state across cases in variables: vectors live in the plot of their analysis
set tlmax = 0
set allok = 1
echo "* pll_lock ($&p_short = short form)" > out.meas
echo "* case(N, 0 = rail) t_ref_s err_s" > lock_err.txt
foreach cs $cases
  * N, CP code (round(0.75 N)), target, pre-bias, local Kvco and duration; case 0 is 'rail'
  set nm = n$cs
  if $cs = 2
    let nn = 2
    let cc = 2
    let vp = p_u_vco_tuning_v_100m
    let kv = p_u_vco_tuning_kvco_100m
    let tstop = 1.2u
  end
  if $cs = 10
    let nn = 10
    let cc = 8
    let vp = p_u_vco_tuning_v_500m
    let kv = 900e6/(p_u_vco_tuning_v_1g - p_u_vco_tuning_v_100m)
    let tstop = 1.2u
  end
  if $cs = 20
    let nn = 20
    let cc = 15
    let vp = p_u_vco_tuning_v_1g
    let kv = p_u_vco_tuning_kvco_1g
    let tstop = 1.2u
    if p_short = 1
      let tstop = 0.7u
    end
  end
  if $cs = 0
    set nm = rail
    let nn = 20
    let cc = 15
    let vp = 0
    let kv = 0
    let tstop = 4.5u
  end
  let ft = nn*50e6
  set nn = "$&nn"
  set cc = "$&cc"
  set vp = "$&vp"
  set kv = "$&kv"
  set ft = "$&ft"
  set tstop = "$&tstop"
  * pass 1 (not for rail): CP current off (code 0), loop open, the VCO frequency at the
  * pre-bias from its clock; one Kvco step corrects the pre-bias (the short tuning curve
  * interpolates linearly between coarse points). Pass 2: the closed-loop lock.
  set passes = ( 1 2 )
  if $cs = 0
    set passes = ( 2 )
  end
  foreach ps $passes
    alterparam vpre=$vp
    reset
    let mm = $nn/2
    let cx = $cc
    let tx = $tstop
    if $ps = 1
      let cx = 0
      let tx = 12n + 14/$ft
    end
    * code bits: c3..c0 = CP code, m3..m0 = M = N/2
    let b3 = floor(cx/8)
    let b2 = floor((cx - 8*b3)/4)
    let b1 = floor((cx - 8*b3 - 4*b2)/2)
    let b0 = cx - 8*b3 - 4*b2 - 2*b1
    let x = b0*p_vdd
    alter vc0 dc = x
    let x = b1*p_vdd
    alter vc1 dc = x
    let x = b2*p_vdd
    alter vc2 dc = x
    let x = b3*p_vdd
    alter vc3 dc = x
    let b3 = floor(mm/8)
    let b2 = floor((mm - 8*b3)/4)
    let b1 = floor((mm - 8*b3 - 4*b2)/2)
    let b0 = mm - 8*b3 - 4*b2 - 2*b1
    let x = b0*p_vdd
    alter vm0 dc = x
    let x = b1*p_vdd
    alter vm1 dc = x
    let x = b2*p_vdd
    alter vm2 dc = x
    let x = b3*p_vdd
    alter vm3 dc = x
    tran 10p $&tx 0 50p
    if $ps = 1
      let c4 = -1
      let c12 = -1
      meas tran c4 when v(clk)=$&vh rise=4
      meas tran c12 when v(clk)=$&vh rise=12
      let f0 = 0
      if c4 > 0
        if c12 > c4
          let f0 = 8/(c12 - c4)
        end
      end
      let dv = 0
      if f0 > 0
        let dv = ($ft - f0)/$kv
      end
      if abs(dv) > 0.2
        let dv = 0.2*dv/abs(dv)
      end
      let v2 = $vp + dv
      echo "f_pre_$nm $&f0" >> out.meas
      echo "vpre_$nm $&v2" >> out.meas
      set vp = "$&v2"
    end
  end
  if $cs = 20
    wrdata lock_vctl.txt v(vctl)
  end
  * edge error of every reference cycle: first fb rising edge after t_ref - T/2
  let nk = floor(($tstop - t0)/tref) - 1
  let err = vector(nk)
  let k = 0
  while k < nk
    let tk = t0 + k*tref
    let tw = tk - tref/2
    let tf = -1
    meas tran tf when v(fb)=$&vh rise=1 td=$&tw
    let e = 1
    if tf > 0
      let e = tf - tk
    end
    let err[k] = e
    echo "$cs $&tk $&e" >> lock_err.txt
    let k = k + 1
  end
  * first run of 10 cycles within 100 ps, and the last 10 cycles
  let run = 0
  let kl = -1
  let k = 0
  while k < nk
    if abs(err[k]) < 100p
      let run = run + 1
    else
      let run = 0
    end
    if run = 10
      if kl < 0
        let kl = k - 9
      end
    end
    let k = k + 1
  end
  let ok = 0
  if run >= 10
    let ok = 1
  end
  echo "locked_$nm $&ok" >> out.meas
  if ok = 1
    let tl = t0 + kl*tref
    let ta = t0 + (nk - 11)*tref
    let tb = t0 + (nk - 1)*tref
    meas tran fa when v(fb)=$&vh rise=1 td=$&ta
    meas tran fz when v(fb)=$&vh rise=11 td=$&ta
    let fr = 10/(fz - fa)
    let es = 0
    let k = nk - 10
    while k < nk
      let es = es + err[k]
      let k = k + 1
    end
    let es = es/10
    meas tran vc avg v(vctl) from=$&ta to=$&tb
    echo "t_lock_$nm $&tl" >> out.meas
    echo "fref_$nm $&fr" >> out.meas
    echo "err_$nm $&es" >> out.meas
    echo "vctl_$nm $&vc" >> out.meas
    if $cs = 20
      meas tran idd avg i(vdd) from=$&ta to=$&tb
      let p = -idd*p_vdd
      echo "fref $&fr" >> out.meas
      echo "p_1g $&p" >> out.meas
    end
    if $cs > 0
      if tl > $tlmax
        set tlmax = "$&tl"
      end
    end
  else
    if $cs > 0
      set allok = 0
    end
  end
end
* t_lock_max only when every pre-biased case locked: a missing figure fails the checker
if $allok = 1
  echo "t_lock_max $tlmax" >> out.meas
end
.endc
.end
