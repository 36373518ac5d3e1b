* divider: every feedback ratio (div_fb, N = 2M, M = 1..10) at the top input frequency
* div_fin (1.2 GHz, above the VCO's 1 GHz top); the full form repeats it at 1.25 x div_fin for
* margin. The code steps through every ratio (segments long enough for the counter to
* reload); in each segment one output period is measured and compared with N input periods
* (a miscount is off by at least one input period; the check allows 1/4). Writes div_fb_ok
* (1 only if every ratio counts right), div_margin_ok (full form) and the measured ratios.
* The output divider's ratios are checked at 1 GHz by the duty bench (same VCO clock).
*@ may-fail per
*@ repeatability 1e-3
.include corner.inc
.param fin={div_fin}
.param tin={1/fin}
.param tr={0.15/fin}
* The dynamic (TSPC) nodes float at DC, so the supply ramps up from 0 V (power-on) and the
* operating point is the trivial all-zero one; a 1 Tohm shunt per node (1 pA at 1 V) keeps
* floating nodes defined.
.option rshunt=1e12
.param t0={5n + 60*tin}
Vdd vdd 0 pwl(0 0 5n {vdd})
Vck ck 0 pulse(0 {vdd} 0.1n {tr} {tr} {0.5*tin-tr} {tin})
* div_fb code: segments of (6M+4) input periods for M = 1..10
.param sf2={t0+10*tin} sf3={t0+26*tin} sf4={t0+48*tin} sf5={t0+76*tin} sf6={t0+110*tin}
.param sf7={t0+150*tin} sf8={t0+196*tin} sf9={t0+248*tin} sf10={t0+306*tin}
Vm0 m0 0 pwl(0 0 5n {vdd} {sf2} {vdd} {sf2+20p} 0 {sf3} 0 {sf3+20p} {vdd} {sf4} {vdd} {sf4+20p} 0
+ {sf5} 0 {sf5+20p} {vdd} {sf6} {vdd} {sf6+20p} 0 {sf7} 0 {sf7+20p} {vdd} {sf8} {vdd} {sf8+20p} 0
+ {sf9} 0 {sf9+20p} {vdd} {sf10} {vdd} {sf10+20p} 0)
Vm1 m1 0 pwl(0 0 {sf2} 0 {sf2+20p} {vdd} {sf4} {vdd} {sf4+20p} 0 {sf6} 0 {sf6+20p} {vdd}
+ {sf8} {vdd} {sf8+20p} 0 {sf10} 0 {sf10+20p} {vdd})
Vm2 m2 0 pwl(0 0 {sf4} 0 {sf4+20p} {vdd} {sf8} {vdd} {sf8+20p} 0)
Vm3 m3 0 pwl(0 0 {sf8} 0 {sf8+20p} {vdd})
Xf ck m3 m2 m1 m0 f vdd 0 div_fb
.control
let vh = p_vdd/2
let npass = 1
if p_short = 0
  let npass = 2
end
let pass = 0
while pass < npass
  if pass = 1
    let f1 = 1.25*p_div_fin
    alterparam fin = $&f1
    reset
  end
  let fck = p_div_fin*(1 + 0.25*pass)
  let tin = 1/fck
  let t0 = 5n + 60*tin
  let tstop = t0 + 372*tin
  * the clock edges are breakpoints; between them the step follows the logic's edges
  let tstep = tin/25
  let tmax = tin/8
  tran $&tstep $&tstop 0 $&tmax
  let okfb = 1
  compose sf values 0 10 26 48 76 110 150 196 248 306
  let m = 1
  while m <= 10
    let td = t0 + (sf[m-1] + 2*m + 2)*tin
    let per = -1
    meas tran per trig v(f) val=$&vh rise=1 td=$&td targ v(f) val=$&vh rise=2 td=$&td
    let r = per/tin
    if abs(r - 2*m) > 0.25
      let okfb = 0
    end
    if pass = 0
      echo "r_fb_$&m $&r" >> out.meas
    end
    let m = m + 1
  end
  if pass = 0
    echo "div_fb_ok $&okfb" >> out.meas
    echo "div_fin $&fck" >> out.meas
  else
    echo "div_margin_ok $&okfb" >> out.meas
  end
  let pass = pass + 1
end
.endc
.end
