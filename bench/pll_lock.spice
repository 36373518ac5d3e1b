* pll_lock: the whole PLL (netlist/cells/pll.sp) against a 50 MHz reference: lock time, static
* phase offset (SPO) after trim, output duty cycle and total power in lock, all from one supply.
* Trim: the front-end procedure (bench/cp_mc.spice) on the PLL's own CP: CP code 8, CP output
* held at vc_mid, UP on: Iup; DN on at every trim code 0..7: Idn; the code with the smallest
* |mismatch| = 100 (Iup - Idn)/((Iup + Idn)/2) is kept (mm_code<k>, trim_code). Bench switches
* hold the PFD outputs and the loop-filter nodes for these DC points only; they are open in the
* transients. Every closed loop runs with the trimmed code.
* Pre-biased cases (N = 20 short form; N = 2, 10, 20 full form, 100 MHz, 500 MHz, 1 GHz): the
* filter nodes start at the control voltage of vco_tuning (switches open at 0.25 ns, the ring
* kicked for a repeatable start; vco_startup shows it starts without). Three open-loop passes (CP
* code 0) correct it by Kvco steps (two left 3.5 % at SG13G2 ff, Kvco 4.8 GHz/V on a coarse
* curve), a fourth finds the first feedback edge; the closed loop then
* starts with the reference's first edge on that feedback edge and the control voltage set 1 %
* of the target frequency low, 1 us (short form 0.2 %, 0.7 us: at 0.5 % the SG13G2 loop was
* still settling after 0.6 us). A stated pre-bias error: a loop that does not act drifts 40 ps
* per cycle at 0.2 % and 1 GHz and never meets the lock criterion. Full form adds 'rail': N = 20 from
* vctl = 0 V (below the control range) with the reference at an arbitrary phase: the
* full-range PFD must pull the loop in over the whole band.
* Lock criterion: the feedback-to-reference edge offset (vdd/2) settled within 50 ps of its
* final value (the mean of the last 10 cycles, the SPO) for good; t_lock is the first reference
* edge after the last cycle outside that band, from the first reference edge; a case is locked
* when at least 10 cycles follow it (a drifting or slipping loop never is). The offset itself
* is held by the spo row, not by the lock criterion.
* SPO = mean edge offset (fb - ref) over the last 10 cycles; spo_drift = mean of the last 5
* minus mean of the 5 before (settling check). Power: mean Vdd current x vdd over the last 10
* cycles of N = 20 (output divider /1). Duty of the corrected clock clk over its last 5 periods.
* Reference (N = 20): slips_n20, the cycle slips over the last 20 reference cycles; locked and
* with none, fref_lock (the reference frequency the loop holds, from the reference's own edges) and fb_mean
* (the mean feedback frequency over the same cycles, its cross-check).
* Writes the reference figures, p_total, duty_clk, vdd and the per-case figures (locked_<case>;
* t_lock_<case>, spo_<case>, fref_<case>: mean feedback frequency over the last 10 cycles, of a
* locked case); t_lock_max and spo_abs_trim, the worst lock time and |SPO| over the pre-biased
* cases (n2, n10, n20: the rail case n0 is the pull-in row's), are declared reductions
* (bench/run.tcl), written only when every pre-biased case locked. Edge errors per cycle:
* lock_err.txt, control voltage of N = 20: lock_vctl.txt (plots).
*@ uses vco_tuning pll_op
*@ reduce t_lock_max max t_lock_n[1-9]* -all locked_n[1-9]*
*@ reduce spo_abs_trim maxabs spo_n[1-9]* -all locked_n[1-9]*
*@ may-fail e4 e12 tf t21 fba fbz
*@ repeatability 1e-3
.include corner.inc
* The schematic operating point of bench/pll_op.spice (same kit, corner and output folder) as node
* sets, and ngspice's transient operating point as the last resort (optran below), as the tuning
* bench has them (issue 35). Without them the SKY130 loop never ran at ss or ff: the first
* pre-bias pass's operating point failed gmin and source stepping and the default transient-op
* fallback made no progress in 17..19 CPU minutes (issue 12, commits 19b83c9, 62aadad, 8e6bd59);
* with the node sets dynamic gmin stepping converges there (SKY130 ss, a copy of this deck
* stopped after the first pass, issue 31).
.include ../pll_op.run/pll_op.nodeset
* gear integration (corner.inc; trapezoidal made the PFD latch miss edges) and 1 Gohm node
* shunts (the dividers' TSPC nodes float at DC): with 1 Tohm the SG13G2 tt PLL with the
* shift-register feedback divider (commit da2b03c) found no operating point (every DC method
* failed, then 'Transient op failed, timestep too small'), as the extracted PLLs in the tuning
* bench did (bench/pll_tuning.spice; issue 35). The shunts' own current (at most 2 nA a node, a
* thousand nodes) adds at most about 2 uA to the supply current the power row reads.
.option rshunt=1e9
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 5n 50p 50p {10n-50p} 20n)
Vc0 c0 0 {vdd}
Vc1 c1 0 {vdd}
Vc2 c2 0 {vdd}
Vc3 c3 0 {vdd}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vm0 m0 0 0
Vm1 m1 0 {vdd}
Vm2 m2 0 0
Vm3 m3 0 {vdd}
* output divider /1: its buffers toggle at the VCO rate (worst-case power)
Vs s 0 0
Xpll ref c0 c1 c2 c3 t0 t1 t2 m0 m1 m2 m3 s s s clkout clk fb vctl vdd 0 pll
* wiring load of the port clk in the tiled PLL (kit table dsn(cw,pll); the internal nets'
* come from bench/run.tcl; 0 on an extracted netlist)
Cwclk clk 0 {cw_pll_clk}
* bench switches: trc closes the PFD-output forcing (trim), pbc the pre-bias of the filter nodes
.model swf sw vt={vdd/2} vh=0 ron=1 roff=1e14
Vtrc trc 0 0
Vpbc pbc 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
Vfu fu 0 {vdd}
Vfub fub 0 0
Vfd fd 0 0
Vfdb fdb 0 {vdd}
SFU xpll.up fu trc 0 swf
SFUB xpll.upb fub trc 0 swf
SFD xpll.dn fd trc 0 swf
SFDB xpll.dnb fdb trc 0 swf
Vpb pb 0 {vc_mid}
SP1 xpll.vcp pb pbc 0 swf
SP2 xpll.xf.n1 pb pbc 0 swf
SP3 vctl pb pbc 0 swf
* ring kick (one stage output pair held apart at the operating point): a deterministic start
.ic v(xpll.xv.a1)=0 v(xpll.xv.b1)={vdd}
* the same as a first guess for the DC trim points (the ring's symmetric rest point converges
* poorly)
.nodeset v(xpll.xv.a1)=0 v(xpll.xv.b1)={vdd}
.control
let vh = p_vdd/2
let tref = 20n
echo "vdd $&p_vdd" > out.meas
* ---- trim procedure (cp_mc): CP code 8, output at vc_mid
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vpb dc = p_vc_mid
alter vtrc dc = p_vdd
alter vfu dc = p_vdd
alter vfub dc = 0
alter vfd dc = 0
alter vfdb dc = p_vdd
op
let iu = i(vpb)
set iuv = "$&iu"
alter vfu dc = 0
alter vfub dc = p_vdd
alter vfd dc = p_vdd
alter vfdb dc = 0
* DN on: trim codes 0..3 and 4..7 as two sweeps of bits t0 (inner) and t1
set best = 1e9
set bestc = -1
foreach b2 0 1
  let x = $b2*p_vdd
  alter vt2 dc = x
  dc vt0 0 $&p_vdd $&p_vdd vt1 0 $&p_vdd $&p_vdd
  let idn = -i(vpb)
  foreach j 0 1 2 3
    let t = 4*$b2 + $j
    let id = idn[$j]
    let mm = 100*($iuv - id)/(($iuv + id)/2)
    echo "mm_code$&t $&mm" >> out.meas
    if abs(mm) < $best
      let am = abs(mm)
      set best = "$&am"
      set bestc = "$&t"
      set mma = "$&mm"
    end
  end
end
echo "mm_after $mma" >> out.meas
echo "trim_code $bestc" >> out.meas
* ---- loop. Vectors that later analyses read go into the const plot (a vector lives in the
* plot current when it is made; const is searched from every plot). Vector names must not be
* node names of the deck (c1, t0, ..): after an analysis a node voltage shadows the vector.
setplot const
let vh = p_vdd/2
let tref = 20n
alter vtrc dc = 0
let ca = $bestc
let p2 = 1
foreach b 0 1 2
  let bx = floor(ca/p2) - 2*floor(ca/(2*p2))
  let ux = bx*p_vdd
  alter vt{$b} dc = ux
  let p2 = 2*p2
end
if p_short = 1
  set cases = ( 20 )
else
  set cases = ( 2 10 20 0 )
end
echo "# N(0 = rail) t_ref_s err_s" > lock_err.txt
foreach cs $cases
  setplot const
  set nm = n$cs
  if $cs = 2
    let nn = 2
    let ccx = 2
    let v0 = p_u_vco_tuning_v_100m
    let kv = p_u_vco_tuning_kvco_100m
  end
  if $cs = 10
    let nn = 10
    let ccx = 8
    let v0 = p_u_vco_tuning_v_500m
    let kv = 900e6/(p_u_vco_tuning_v_1g - p_u_vco_tuning_v_100m)
  end
  if $cs = 20
    let nn = 20
    let ccx = 15
    let v0 = p_u_vco_tuning_v_1g
    let kv = p_u_vco_tuning_kvco_1g
  end
  if $cs = 0
    set nm = rail
    let nn = 20
    let ccx = 15
    let v0 = 0
    let kv = 1
  end
  let ft = nn*50e6
  * M = N/2
  let mm = nn/2
  let p2 = 1
  foreach b 0 1 2 3
    let bx = floor(mm/p2) - 2*floor(mm/(2*p2))
    let ux = bx*p_vdd
    alter vm{$b} dc = ux
    let p2 = 2*p2
  end
  set vps = "$&v0"
  set tfbs = "5.025e-9"
  alter @vref[pulse] = [ 0 $&p_vdd 5n 50p 50p 9.95n 20n ]
  if $cs > 0
    * open-loop passes (CP code 0): Kvco steps from v0, the first feedback edge at the last
    alter vc0 dc = 0
    alter vc1 dc = 0
    alter vc2 dc = 0
    alter vc3 dc = 0
    set kvs = "$&kv"
    set fts = "$&ft"
    let tx = 35n
    if 12n + 14/ft > tx
      let tx = 12n + 14/ft
    end
    set txs = "$&tx"
    foreach ps 1 2 3 4
      alter vpb dc = $vps
      * the transient operating point where every DC method fails: 1 us in 10 ns steps (its
      * default, 10 us in 100 ns steps, gave no point in 50 minutes in the tuning bench)
      optran 1 1 1 10n 1u 0
      tran 10p $txs 0 50p
      let e4 = -1
      let e12 = -1
      meas tran e4 when v(clk)=$&vh rise=4
      meas tran e12 when v(clk)=$&vh rise=12
      meas tran tfb when v(fb)=$&vh rise=1 td=2n
      let f0 = 8/(e12 - e4)
      let dv = ($fts - f0)/$kvs
      if abs(dv) > 0.1
        let dv = 0.1*dv/abs(dv)
      end
      let vq = $vps + dv
      if $ps < 4
        set vps = "$&vq"
        echo "f_pre{$ps}_$nm $&f0" >> out.meas
      end
      set tfbs = "$&tfb"
    end
    * the stated pre-bias error: 1 % of the target frequency low (short form 0.2 %)
    let pe = 0.01
    if p_short = 1
      let pe = 0.002
    end
    let vq = $vps - pe*$fts/$kvs
    set vps = "$&vq"
    let td = $tfbs - 25p
    alter @vref[pulse] = [ 0 $&p_vdd $&td 50p 50p 9.95n 20n ]
  end
  echo "vpre_$nm $vps" >> out.meas
  * back to const: vectors made after the open-loop analyses would live in their plots only
  setplot const
  alter vpb dc = $vps
  let p2 = 1
  foreach b 0 1 2 3
    let bx = floor(ccx/p2) - 2*floor(ccx/(2*p2))
    let ux = bx*p_vdd
    alter vc{$b} dc = ux
    let p2 = 2*p2
  end
  let tstop = 1.0u
  if p_short = 1
    let tstop = 0.7u
  end
  if $cs = 0
    let tstop = 4u
  end
  tran 10p $&tstop 0 50p
  if $cs = 20
    wrdata lock_vctl.txt v(vctl)
  end
  * edge error of every reference cycle: first fb rising edge after t_ref - T/2
  let tr0 = $tfbs
  let nk = floor((tstop - tr0)/tref)
  let err = vector(nk)
  let k = 0
  while k < nk
    let tk = tr0 + k*tref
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
  * settling: the offset at the end (mean of the last 10 cycles), the last cycle off it by 50 ps
  * or more; locked when at least 10 cycles follow that one
  let se = 0
  let k = nk - 10
  while k < nk
    let se = se + err[k]
    let k = k + 1
  end
  let se = se/10
  let kl = 0
  let k = 0
  while k < nk
    if abs(err[k] - se) >= 50p
      let kl = k + 1
    end
    let k = k + 1
  end
  let ok = 0
  if nk - kl >= 10
    let ok = 1
  end
  echo "locked_$nm $&ok" >> out.meas
  * reference row (N = 20): the loop locked (above) and holding the reference with zero cycle
  * slips over the last 20 reference cycles: in each cycle exactly one feedback edge within half
  * a period of the reference edge (a cycle without one, or a 21st edge in the 20 periods, is a
  * slip); then fref_lock is the reference frequency measured from its own edges over those
  * cycles, and fb_mean (the mean feedback frequency over them) its cross-check. A loop that
  * drifts slower than a slip in 20 cycles is not locked: with R1 open (SG13G2 tt) no cycle
  * slipped while the feedback ran 0.1 % slow
  if $cs = 20
    let ns = 0
    let k = nk - 20
    while k < nk
      if abs(err[k]) >= tref/2
        let ns = ns + 1
      end
      let k = k + 1
    end
    let tw0 = tr0 + (nk - 20)*tref - tref/2
    let tw1 = tw0 + 20*tref
    let t21 = -1
    meas tran t21 when v(fb)=$&vh rise=21 td=$&tw0
    if t21 > 0
      if t21 < tw1
        let ns = ns + 1
      end
    end
    echo "slips_n20 $&ns" >> out.meas
    let nok = ns
    if ok = 0
      let nok = 1
    end
    let fba = -1
    let fbz = -1
    meas tran fba when v(fb)=$&vh rise=1 td=$&tw0
    meas tran fbz when v(fb)=$&vh rise=20 td=$&tw0
    if fbz > fba
      if fba > 0
        let fbm = 19/(fbz - fba)
        echo "fb_mean $&fbm" >> out.meas
      end
    end
    if nok = 0
      meas tran ra when v(ref)=$&vh rise=1 td=$&tw0
      meas tran rz when v(ref)=$&vh rise=20 td=$&tw0
      let frl = 19/(rz - ra)
      echo "fref_lock $&frl" >> out.meas
    end
  end
  if ok = 1
    let tl = kl*tref
    let sa = 0
    let sb = 0
    let k = nk - 10
    while k < nk
      if k >= nk - 5
        let sb = sb + err[k]
      else
        let sa = sa + err[k]
      end
      let k = k + 1
    end
    let spo = (sa + sb)/10
    let drift = (sb - sa)/5
    let ta = tr0 + (nk - 10)*tref - tref/2
    let tb = tr0 + (nk - 1)*tref
    meas tran fa when v(fb)=$&vh rise=1 td=$&ta
    meas tran fz when v(fb)=$&vh rise=10 td=$&ta
    let fr = 9/(fz - fa)
    meas tran vc avg v(vctl) from=$&ta to=$&tb
    echo "t_lock_$nm $&tl" >> out.meas
    echo "spo_$nm $&spo" >> out.meas
    echo "spo_drift_$nm $&drift" >> out.meas
    echo "fref_$nm $&fr" >> out.meas
    echo "vctl_$nm $&vc" >> out.meas
    if $cs = 20
      meas tran idd avg i(vdd) from=$&ta to=$&tb
      let p = -idd*p_vdd
      echo "p_total $&p" >> out.meas
      * duty of clk: the last 5 periods before the end
      let tw = tstop - 7/ft
      meas tran ca1 when v(clk)=$&vh rise=1 td=$&tw
      meas tran ca6 when v(clk)=$&vh rise=6 td=$&tw
      let hs = 0
      let j = 1
      while j <= 5
        meas tran tr when v(clk)=$&vh rise=$&j td=$&tw
        meas tran tq when v(clk)=$&vh fall=1 td=$&tr
        let hs = hs + tq - tr
        let j = j + 1
      end
      let dty = 100*hs/(ca6 - ca1)
      echo "duty_clk $&dty" >> out.meas
    end
  end
end
.endc
.end
