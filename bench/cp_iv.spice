* cp_iv: charge-pump output current against the output (control) voltage over the usable
* range vc_lo..vc_hi: UP current (UP on, DN off), DN current (DN on, UP off) and their mismatch
* 100*(Iup-Idn)/((Iup+Idn)/2), for every CP-current code 1..15 (nominal DN trim code) and every DN
* trim code (CP code 8), in both forms. Each code's current at mid-range is also written over its
* design value, code x the DAC unit i0 of the hand analysis (i_up_rel_c<code>, i_dn_rel_c<code>:
* the cp_code_current row).
*@ repeatability 1e-3
.include corner.inc
Vdd vdd 0 {vdd}
Vout out 0 {vc_mid}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
* nominal DN trim code trim_nom (kit table)
Vt0 t0 0 {vdd*(trim_nom-2*floor(trim_nom/2))}
Vt1 t1 0 {vdd*(floor(trim_nom/2)-2*floor(trim_nom/4))}
Vt2 t2 0 {vdd*floor(trim_nom/4)}
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
XB c0 c1 c2 c3 vbn vbp vbnc vbpc ivco vdd 0 bias
* the VCO reference current lands in a diode as in the PLL
MLV ivco ivco 0 0 nmos w=2 l=1
XCP up upb dn dnb t0 t1 t2 vbn vbp vbnc vbpc out vdd 0 cp
.control
echo "vc_lo $&p_vc_lo" > out.meas
echo "vc_hi $&p_vc_hi" >> out.meas
set codes = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
let vstep = (p_vc_hi - p_vc_lo)/20
set prevv = 0
set mono = 1
* ---- CP-current codes, nominal DN trim
foreach c $codes
  let b3 = floor($c/8)
  let b2 = floor(($c - 8*b3)/4)
  let b1 = floor(($c - 8*b3 - 4*b2)/2)
  let b0 = $c - 8*b3 - 4*b2 - 2*b1
  let v3 = b3*p_vdd
  let v2 = b2*p_vdd
  let v1 = b1*p_vdd
  let v0 = b0*p_vdd
  alter vc3 dc = v3
  alter vc2 dc = v2
  alter vc1 dc = v1
  alter vc0 dc = v0
  * UP on
  alter vup dc = p_vdd
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = p_vdd
  dc vout $&p_vc_lo $&p_vc_hi $&vstep
  let iup = i(vout)
  meas dc iupm find iup at=$&p_vc_mid
  set iupv = "$&iupm"
  let iupmin = minimum(iup)
  let iupmax = maximum(iup)
  echo "i_up_c$c $&iupm" >> out.meas
  let irel = iupm/($c*p_i0)
  echo "i_up_rel_c$c $&irel" >> out.meas
  let up_flat = 100*(iupmax - iupmin)/iupm
  echo "up_flat_pct_c$c $&up_flat" >> out.meas
  wrdata cp_iv_up_c$c iup
  set upplot = $curplot
  * DN on
  alter vup dc = 0
  alter vupb dc = p_vdd
  alter vdn dc = p_vdd
  alter vdnb dc = 0
  dc vout $&p_vc_lo $&p_vc_hi $&vstep
  let idn = -i(vout)
  meas dc idnm find idn at=$&p_vc_mid
  echo "i_dn_c$c $&idnm" >> out.meas
  let irel = idnm/($c*p_i0)
  echo "i_dn_rel_c$c $&irel" >> out.meas
  let mmm = 100*($iupv - idnm)/(($iupv + idnm)/2)
  echo "mm_mid_c$c $&mmm" >> out.meas
  let mmv = 100*({$upplot}.iup - idn)/(({$upplot}.iup + idn)/2)
  let mmr = maximum(abs(mmv - mmm))
  echo "mm_range_dev_c$c $&mmr" >> out.meas
  if $iupv <= $prevv
    set mono = 0
  end
  set prevv = "$iupv"
  wrdata cp_iv_dn_c$c idn
end
echo "dac_monotonic $mono" >> out.meas
* ---- DN trim codes at CP code 8
alter vc3 dc = p_vdd
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
alter vup dc = p_vdd
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = p_vdd
op
let iup8 = i(vout)
set iup8v = "$&iup8"
echo "i_up_mid_c8 $iup8v" >> out.meas
alter vup dc = 0
alter vupb dc = p_vdd
alter vdn dc = p_vdd
alter vdnb dc = 0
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
  let idnt = -i(vout)
  let mmt = 100*($iup8v - idnt)/(($iup8v + idnt)/2)
  echo "mm_mid_t$t $&mmt" >> out.meas
end
.endc
.end
