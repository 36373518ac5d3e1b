* cp_mc: Monte Carlo of the CP UP/DN mismatch with the kit's local-mismatch models (run with
* -mm 1), fixed seed (repeatable bit for bit). Per run, at CP code 8 and the middle of the
* control range: mismatch 100*(Iup-Idn)/((Iup+Idn)/2) before trim (nominal DN trim code trim_nom) and after
* the trim procedure: measure the mismatch at every DN trim code 0..7 and keep the code with the
* smallest |mismatch| (the production trim). 30 runs in both forms: the request's Monte Carlo
* is 30 runs, and the mismatch and trim_cover rows take no figure from fewer (spec 'runs').
* Per run it writes the mismatch after trim (mm_after_r<k>), the correction the trim can give
* from the nominal code up to code 0 and down to code 7 (corr_up_r<k>, corr_dn_r<k>) and those
* over the 3-sigma spread they must cover (cover_up_r<k>, cover_dn_r<k>); the worst of each
* is a declared reduction (bench/run.tcl): the worst |mismatch| after trim, the least
* correction either way, the cover ratio.
*@ reduce mm_after_abs_max maxabs mm_after_r*
*@ reduce trim_corr_up min corr_up_r*
*@ reduce trim_corr_dn min corr_dn_r*
*@ reduce cover_ratio min cover_up_r* cover_dn_r*
*@ -mm 1
*@ repeatability 1e-3
.include corner.inc
Vdd vdd 0 {vdd}
Vout out 0 {vc_mid}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 {vdd}
* nominal DN trim code trim_nom (kit table)
Vt0 t0 0 {vdd*(trim_nom-2*floor(trim_nom/2))}
Vt1 t1 0 {vdd*(floor(trim_nom/2)-2*floor(trim_nom/4))}
Vt2 t2 0 {vdd*floor(trim_nom/4)}
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
XB c0 c1 c2 c3 vbn vbp vbnc vbpc ivco vdd 0 bias
MLV ivco ivco 0 0 nmos w=2 l=1
XCP up upb dn dnb t0 t1 t2 vbn vbp vbnc vbpc out vdd 0 cp
.control
let nruns = 30
setseed 20261216
set s1 = 0
set s2 = 0
let c0v = vector(nruns)
let c7v = vector(nruns)
let mav = vector(nruns)
let run = 0
echo "# run mm_before mm_after code_after" > cp_mc_runs.txt
while run < nruns
  reset
  alter vup dc = p_vdd
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = p_vdd
  op
  let iu = i(vout)
  set iuv = "$&iu"
  alter vup dc = 0
  alter vupb dc = p_vdd
  alter vdn dc = p_vdd
  alter vdnb dc = 0
  set best = 1e9
  set bestc = -1
  foreach t 0 1 2 3 4 5 6 7
    let b2 = floor($t/4)
    let b1 = floor(($t - 4*b2)/2)
    let b0 = $t - 4*b2 - 2*b1
    let v2 = b2*p_vdd
    let v1 = b1*p_vdd
    let v0 = b0*p_vdd
    alter vt2 dc = v2
    alter vt1 dc = v1
    alter vt0 dc = v0
    op
    let idn = -i(vout)
    let mm = 100*($iuv - idn)/(($iuv + idn)/2)
    set mm$t = "$&mm"
    if $t = p_trim_nom
      set mmn = "$&mm"
    end
    let am = abs(mm)
    if am < $best
      set best = "$&am"
      set bestc = $t
      set after = "$&mm"
    end
  end
  let tn = p_trim_nom
  let b2 = floor(tn/4)
  let b1 = floor((tn - 4*b2)/2)
  let b0 = tn - 4*b2 - 2*b1
  let v2 = b2*p_vdd
  let v1 = b1*p_vdd
  let v0 = b0*p_vdd
  alter vt2 dc = v2
  alter vt1 dc = v1
  alter vt0 dc = v0
  echo "$&run $mmn $after $bestc" >> cp_mc_runs.txt
  let x1 = $s1 + $mmn
  let x2 = $s2 + $mmn*$mmn
  set s1 = "$&x1"
  set s2 = "$&x2"
  * corrections available from the nominal trim code to codes 0 and 7 in this run
  let c0v[run] = $mm0 - $mmn
  let c7v[run] = $mmn - $mm7
  let mav[run] = $after
  let run = run + 1
end
let mean = $s1/nruns
let sd = sqrt(($s2 - nruns*mean*mean)/(nruns - 1))
let hi = mean + 3*sd
let lo = mean - 3*sd
* trim moves the mismatch down by up to corr_dn (DN stronger) and up by up to corr_up: each
* run's corrections over the 3-sigma spread each side must cover
let need_hi = max(hi, 1e-9)
let need_lo = max(-lo, 1e-9)
echo "runs $&nruns" > out.meas
echo "mm_before_mean $&mean" >> out.meas
echo "mm_before_sigma $&sd" >> out.meas
echo "mm_before_3s_lo $&lo" >> out.meas
echo "mm_before_3s_hi $&hi" >> out.meas
let k = 0
while k < nruns
  let x = mav[k]
  echo "mm_after_r$&k $&x" >> out.meas
  let x = c0v[k]
  echo "corr_up_r$&k $&x" >> out.meas
  let x = c7v[k]
  echo "corr_dn_r$&k $&x" >> out.meas
  let x = c0v[k]/need_lo
  echo "cover_up_r$&k $&x" >> out.meas
  let x = c7v[k]/need_hi
  echo "cover_dn_r$&k $&x" >> out.meas
  let k = k + 1
end
.endc
.end
