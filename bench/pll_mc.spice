* pll_mc: Monte Carlo of the locked loop with the kit's local-mismatch models (run with -mm 1),
* fixed seed (setseed; every run, the first included, starts with reset, which draws anew):
* static phase offset at N = 20 (1 GHz) before trim (nominal DN code) and after the trim
* procedure of cp_mc run on the PLL's own CP (code 8, output at vc_mid, smallest |mismatch|).
* Per run, as bench/pll_spo.spice: the DC trim points with the PFD outputs and filter nodes held
* by bench switches, two open-loop passes that correct the pre-bias from vco_tuning and a third
* that finds the first feedback edge (ring kicked at the operating point), then one closed-loop transient with the reference on that edge:
* nominal code until 0.6 us, trimmed code after (to 0.9 us: the trim moves the offset by a few ps); each SPO is the mean edge offset over the last
* 10 reference cycles before the code change and before the end. Per-run figures go to
* pll_mc_runs.txt (run spo_before spo_after trim_code mm_before mm_after; histogram plot).
* Short form 2 runs, full form 10.
*@ -mm 1
*@ uses vco_tuning
.include corner.inc
* gear integration (corner.inc; trapezoidal made the PFD miss edges) and 1 Tohm node shunts
.option rshunt=1e12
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
* ring kick (one stage output pair held apart at the operating point): a deterministic start,
* so every pass starts the VCO the same way (vco_startup shows it starts without)
.ic v(xpll.xv.a1)=0 v(xpll.xv.b1)={vdd}
* the same as a first guess for the DC trim points (the ring's symmetric rest point converges
* poorly, not at all with mismatch)
.nodeset v(xpll.xv.a1)=0 v(xpll.xv.b1)={vdd}
.control
let vh = p_vdd/2
let tref = 20n
let nruns = 2
if p_short = 0
  let nruns = 10
end
setseed 20261216
echo "* run spo_before_s spo_after_s trim_code mm_before_pct mm_after_pct" > pll_mc_runs.txt
set sb1 = 0
set sb2 = 0
set sa1 = 0
set sa2 = 0
set bmax = 0
set amax = 0
let run = 0
while run < nruns
  reset
  * ---- trim procedure (cp_mc): CP code 8, output at vc_mid; switches closed
  alter vc0 dc = 0
  alter vc1 dc = 0
  alter vc2 dc = 0
  alter vc3 dc = p_vdd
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
  * ---- loop at N = 20 (vector names must not be node names of the deck; vectors later
  * analyses read live in the const plot)
  setplot const
  alter vtrc dc = 0
  let cn = p_trim_nom
  let ca = $bestc
  let ccx = 15
  let v0 = p_u_vco_tuning_v_1g
  let kv = p_u_vco_tuning_kvco_1g
  let ta = 0.6u
  let tstop = 0.9u
  * M = 10: m3..m0 = 1010
  alter vm0 dc = 0
  alter vm1 dc = p_vdd
  alter vm2 dc = 0
  alter vm3 dc = p_vdd
  alter vc0 dc = 0
  alter vc1 dc = 0
  alter vc2 dc = 0
  alter vc3 dc = 0
  set vps = "$&v0"
  set kvs = "$&kv"
  foreach ps 1 2 3
    alter vpb dc = $vps
    tran 10p 35n 0 50p
    let e4 = -1
    let e12 = -1
    meas tran e4 when v(clk)=$&vh rise=4
    meas tran e12 when v(clk)=$&vh rise=12
    meas tran tfb when v(fb)=$&vh rise=1 td=2n
    let f0 = 8/(e12 - e4)
    let dv = (1e9 - f0)/$kvs
    if abs(dv) > 0.1
      let dv = 0.1*dv/abs(dv)
    end
    let vq = $vps + dv
    if $ps < 3
      set vps = "$&vq"
    end
    set tfbs = "$&tfb"
  end
  alter vpb dc = $vps
  alter vc0 dc = p_vdd
  alter vc1 dc = p_vdd
  alter vc2 dc = p_vdd
  alter vc3 dc = p_vdd
  let td = $tfbs - 25p
  alter @vref[pulse] = [ 0 $&p_vdd $&td 50p 50p 9.95n 20n ]
  let tw = ta + 1n
  let p2 = 1
  foreach b 0 1 2
    let bx = floor(cn/p2) - 2*floor(cn/(2*p2))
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
  foreach sg 1 2
    let kz = floor((tstop - tr0)/tref) - 1
    if $sg = 1
      let kz = floor((ta - tr0)/tref) - 1
    end
    let s10 = 0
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
      let k = k + 1
    end
    let spo = s10/10
    if $sg = 1
      set spb = "$&spo"
    else
      set spa = "$&spo"
    end
  end
  let rr = run
  echo "$&rr $spb $spa $bestc $mmn $mma" >> pll_mc_runs.txt
  let x1 = $sb1 + $spb
  let x2 = $sb2 + $spb*$spb
  let y1 = $sa1 + $spa
  let y2 = $sa2 + $spa*$spa
  set sb1 = "$&x1"
  set sb2 = "$&x2"
  set sa1 = "$&y1"
  set sa2 = "$&y2"
  let ab = abs($spb)
  let aa = abs($spa)
  if ab > $bmax
    set bmax = "$&ab"
  end
  if aa > $amax
    set amax = "$&aa"
  end
  setplot const
  let run = run + 1
end
setplot const
let mb = $sb1/nruns
let ma = $sa1/nruns
let sdb = sqrt(abs($sb2 - nruns*mb*mb)/(nruns - 1))
let sda = sqrt(abs($sa2 - nruns*ma*ma)/(nruns - 1))
echo "runs $&nruns" > out.meas
echo "spo_before_mean $&mb" >> out.meas
echo "spo_before_sigma $&sdb" >> out.meas
echo "spo_before_abs_max $bmax" >> out.meas
echo "spo_after_mean $&ma" >> out.meas
echo "spo_after_sigma $&sda" >> out.meas
echo "spo_after_abs_max $amax" >> out.meas
.endc
.end
