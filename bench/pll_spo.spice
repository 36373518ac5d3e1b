* pll_spo: static phase offset of the whole PLL locked at 1 GHz (N = 20, CP code 15) with the
* DN trim code set by the front-end trim procedure (bench/cp_mc.spice) on the PLL's own CP:
* CP code 8, CP output held at vc_mid, UP on: Iup; DN on at every trim code 0..7: Idn; the code
* with the smallest |mismatch| = 100 (Iup - Idn)/((Iup + Idn)/2) is kept. The PFD outputs and
* the loop-filter nodes are held for these DC points by bench switches (open in the transient).
* Then the loop runs from the locked control voltage of pll_lock (vctl_n20) on vcp, C1 and vctl
* (switches open at 0.25 ns). A first open-loop pass (CP code 0) measures the VCO there and
* the first feedback edge: one Kvco step corrects the pre-bias and the reference's first edge
* is put on that feedback edge, so the loop starts near lock and settles to the offset fast.
* SPO = mean of (feedback edge - reference edge) at vdd/2 over the last 10 reference cycles;
* spo_drift = mean of the last 5 minus mean of the 5 before (settling check).
* Short form: trimmed code only (0.5 us). Full form: nominal code first (spo_before), then the
* trimmed code from the middle of the run (spo_after, spo_abs_trim).
*@ uses vco_tuning pll_lock
.include corner.inc
* trapezoidal integration and 1 Tohm node shunts as in pll_lock
.option method=trap rshunt=1e12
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
Vs s 0 0
Xpll ref c0 c1 c2 c3 t0 t1 t2 m0 m1 m2 m3 s s s clkout clk fb vctl vdd 0 pll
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
.control
let vh = p_vdd/2
let tref = 20n
echo "* pll_spo ($&p_short = short form)" > out.meas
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
    if $&t = p_trim_nom
      set mmn = "$&mm"
    end
    if abs(mm) < $best
      let am = abs(mm)
      set best = "$&am"
      set bestc = "$&t"
      set mma = "$&mm"
    end
  end
end
echo "mm_before $mmn" >> out.meas
echo "mm_after $mma" >> out.meas
echo "trim_code $bestc" >> out.meas
* ---- loop: switches open, code 15. Vectors that later analyses read go into the const plot
* (a vector lives in the plot current when it is made; const is searched from every plot).
setplot const
alter vtrc dc = 0
alter vc0 dc = p_vdd
alter vc1 dc = p_vdd
alter vc2 dc = p_vdd
alter vc3 dc = p_vdd
let v0 = p_u_pll_lock_vctl_n20
alter vpb dc = v0
* codes: segment 1 (full form) nominal, segment 2 trimmed; short form trimmed throughout
let cn = p_trim_nom
let ca = $bestc
let ta = 0.5u
let tstop = 0.5u
let c1 = ca
if p_short = 0
  let c1 = cn
  let ta = 0.45u
  let tstop = 0.9u
end
* pass 1: open loop (CP code 0), VCO frequency at v0 and the first feedback edge
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
tran 10p 35n 0 50p
meas tran e4 when v(clk)=$&vh rise=4
meas tran e20 when v(clk)=$&vh rise=20
meas tran tfb when v(fb)=$&vh rise=1 td=2n
let f0 = 16/(e20 - e4)
let dv = (1e9 - f0)/p_u_vco_tuning_kvco_1g
if abs(dv) > 0.05
  let dv = 0.05*dv/abs(dv)
end
let vq = v0 + dv
set v1s = "$&vq"
set tfbs = "$&tfb"
echo "f_pre $&f0" >> out.meas
echo "vpre $&vq" >> out.meas
* pass 2: closed loop from the corrected pre-bias, reference on the first feedback edge
alter vpb dc = $v1s
alter vc0 dc = p_vdd
alter vc1 dc = p_vdd
alter vc2 dc = p_vdd
alter vc3 dc = p_vdd
let td = $tfbs - 25p
let tp = 10n - 50p
alter @vref[pulse] = [ 0 $&p_vdd $&td 50p 50p $&tp 20n ]
* trim bits as PWL: c1 until ta, ca after
let tw = ta + 1n
let p2 = 1
foreach b 0 1 2
  let bx = floor(c1/p2) - 2*floor(c1/(2*p2))
  let by = floor(ca/p2) - 2*floor(ca/(2*p2))
  let ux = bx*p_vdd
  let uy = by*p_vdd
  let pw = vector(8)
  let pw[0] = 0
  let pw[1] = ux
  let pw[2] = ta
  let pw[3] = ux
  let pw[4] = tw
  let pw[5] = uy
  let pw[6] = tstop
  let pw[7] = uy
  alter @vt{$b}[pwl] = pw
  let p2 = 2*p2
end
tran 10p $&tstop 0 50p
let tr0 = $tfbs
wrdata spo_vctl.txt v(vctl)
* mean edge offset over the last 10 cycles before ta (segment 1) and before tstop
foreach sg 1 2
  let tend = tstop
  if $sg = 1
    let tend = ta
  end
  let kz = floor((tend - tr0)/tref) - 1
  let s10 = 0
  let sa = 0
  let sb = 0
  let k = kz - 9
  while k <= kz
    let tk = tr0 + k*tref
    let tw = tk - tref/2
    let tf = -1
    meas tran tf when v(fb)=$&vh rise=1 td=$&tw
    let e = 1
    if tf > 0
      let e = tf - tk
    end
    let s10 = s10 + e
    if k > kz - 5
      let sb = sb + e
    else
      let sa = sa + e
    end
    let k = k + 1
  end
  let spo = s10/10
  let drift = (sb - sa)/5
  if $sg = 1
    if p_short = 0
      echo "spo_before $&spo" >> out.meas
      echo "spo_drift_before $&drift" >> out.meas
    end
  else
    let sabs = abs(spo)
    echo "spo_after $&spo" >> out.meas
    echo "spo_drift_after $&drift" >> out.meas
    echo "spo_abs_trim $&sabs" >> out.meas
  end
end
.endc
.end
