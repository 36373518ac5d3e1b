* pll_mc: Monte Carlo of the static phase offset (SPO) of the locked loop, before and after
* trim, with the kit's local-mismatch models (run with -mm 1), fixed seed (every run starts with
* reset, which draws anew). Method: in lock the loop settles where the charge the CP delivers per
* reference cycle is zero, and the VCO and dividers only set when the feedback edge arrives; so
* the SPO is the reference-to-feedback offset at which the PFD and CP (with the bias, the PLL's
* own cells) deliver zero net charge with the CP output at the locked control voltage. Per run
* and trim code: two transients of three 50 MHz cycles with the feedback edge dt = -20 ps and
* +20 ps from the reference edge, mean CP output current over the last cycle, zero crossing by
* linear interpolation (no dead zone: the charge is linear in dt there, cp_deadzone). CP code 15
* (N = 20, 1 GHz), CP output at vco_tuning's v_1g. bench/pll_lock.spice measures the SPO of the
* whole loop at the nominal corner; this bench gives its spread, at a cost that allows the runs.
* Trim per run as the front end (cp_mc): CP code 8, output at vc_mid, the DN code with the
* smallest |UP/DN mismatch|. Before trim: nominal code trim_nom.
* 30 runs in both forms: the spo_mc row takes no figure from fewer (spec 'runs'). Per-run
* figures: spo_before_r<k>, spo_after_r<k> (and pll_mc_runs.txt, for the histogram plot); the
* worst |SPO| before and after trim are declared reductions (bench/run.tcl).
*@ reduce spo_before_abs_max maxabs spo_before_r*
*@ reduce spo_after_abs_max maxabs spo_after_r*
*@ -mm 1
*@ uses vco_tuning
*@ repeatability 1e-3
.include corner.inc
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 5n 50p 50p {10n-50p} 20n)
Vfb fb 0 pulse(0 {vdd} 5n 50p 50p {10n-50p} 20n)
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 {vdd}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
XB c0 c1 c2 c3 vbn vbp vbnc vbpc ivco vdd 0 bias
* the VIC's input diode as the bias output's load (bench device)
MLV ivco ivco 0 0 nmos w=2 l=1
XP ref fb up upb dn dnb vdd 0 pfd
XCP up upb dn dnb t0 t1 t2 vbn vbp vbnc vbpc out vdd 0 cp
Vout out 0 {vc_mid}
* bench switches force the PFD outputs for the DC trim points (trc high); open in transients
.model swf sw vt={vdd/2} vh=0 ron=1 roff=1e14
Vtrc trc 0 0
Vfu fu 0 {vdd}
Vfub fub 0 0
Vfd fd 0 0
Vfdb fdb 0 {vdd}
SFU up fu trc 0 swf
SFUB upb fub trc 0 swf
SFD dn fd trc 0 swf
SFDB dnb fdb trc 0 swf
.control
setseed 20261216
* loop state in the const plot (searched from every plot) and in variables
setplot const
let nruns = 30
echo "# run spo_before_s spo_after_s trim_code mm_after_pct" > pll_mc_runs.txt
set sb1 = 0
set sb2 = 0
set sa1 = 0
set sa2 = 0
let sbv = vector(nruns)
let sav = vector(nruns)
let run = 0
while run < nruns
  reset
  * ---- trim procedure (cp_mc): CP code 8, output at vc_mid, PFD outputs forced
  alter vc0 dc = 0
  alter vc1 dc = 0
  alter vc2 dc = 0
  alter vc3 dc = p_vdd
  alter vout dc = p_vc_mid
  alter vtrc dc = p_vdd
  alter vfu dc = p_vdd
  alter vfub dc = 0
  alter vfd dc = 0
  alter vfdb dc = p_vdd
  op
  let iu = i(vout)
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
    let idn = -i(vout)
    foreach j 0 1 2 3
      let t = 4*$b2 + $j
      let id = idn[$j]
      let mm = 100*($iuv - id)/(($iuv + id)/2)
      if abs(mm) < $best
        let am = abs(mm)
        set best = "$&am"
        set bestc = "$&t"
        set mma = "$&mm"
      end
    end
  end
  * ---- lock condition: CP code 15, output at v_1g, PFD free; nominal code, then trimmed
  alter vtrc dc = 0
  alter vc0 dc = p_vdd
  alter vc1 dc = p_vdd
  alter vc2 dc = p_vdd
  alter vout dc = p_u_vco_tuning_v_1g
  foreach seg 1 2
    if $seg = 1
      let cdd = p_trim_nom
    else
      let cdd = $bestc
    end
    let p2 = 1
    foreach b 0 1 2
      let bx = floor(cdd/p2) - 2*floor(cdd/(2*p2))
      let ux = bx*p_vdd
      alter vt{$b} dc = ux
      let p2 = 2*p2
    end
    foreach dd -20 20
      let tfb = 5n + $dd*1p
      alter @vfb[pulse] = [ 0 $&p_vdd $&tfb 50p 50p 9.95n 20n ]
      tran 10p 65n 0 100p
      meas tran qa avg i(vout) from=45n to=65n
      if $dd < 0
        set qm = "$&qa"
      else
        set qp = "$&qa"
      end
    end
    * zero crossing of the mean current between dt = -20 ps and +20 ps
    let z = -20p + 40p*$qm/($qm - $qp)
    if $seg = 1
      set spb = "$&z"
    else
      set spa = "$&z"
    end
  end
  let rr = run
  echo "$&rr $spb $spa $bestc $mma" >> pll_mc_runs.txt
  setplot const
  let x1 = $sb1 + $spb
  let x2 = $sb2 + $spb*$spb
  let y1 = $sa1 + $spa
  let y2 = $sa2 + $spa*$spa
  set sb1 = "$&x1"
  set sb2 = "$&x2"
  set sa1 = "$&y1"
  set sa2 = "$&y2"
  let sbv[run] = $spb
  let sav[run] = $spa
  let run = run + 1
end
let mb = $sb1/nruns
let ma = $sa1/nruns
let sdb = sqrt(abs($sb2 - nruns*mb*mb)/(nruns - 1))
let sda = sqrt(abs($sa2 - nruns*ma*ma)/(nruns - 1))
echo "runs $&nruns" > out.meas
echo "spo_before_mean $&mb" >> out.meas
echo "spo_before_sigma $&sdb" >> out.meas
echo "spo_after_mean $&ma" >> out.meas
echo "spo_after_sigma $&sda" >> out.meas
let k = 0
while k < nruns
  let x = sbv[k]
  echo "spo_before_r$&k $&x" >> out.meas
  let x = sav[k]
  echo "spo_after_r$&k $&x" >> out.meas
  let k = k + 1
end
.endc
.end
