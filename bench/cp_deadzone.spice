* cp_deadzone: PFD + charge pump at 50 MHz with the feedback edge late by 0, 10 and 50 ps:
* CP charge per period against phase error. No dead zone: the charge gained for 10 ps is at
* least half the charge per ps gained at 50 ps (dz_ratio >= 0.5).
*@ repeatability 1e-3
.include corner.inc
.param tref=20n tr=50p
Vdd vdd 0 {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 {vdd}
* nominal DN trim code trim_nom (kit table)
Vt0 t0 0 {vdd*(trim_nom-2*floor(trim_nom/2))}
Vt1 t1 0 {vdd*(floor(trim_nom/2)-2*floor(trim_nom/4))}
Vt2 t2 0 {vdd*floor(trim_nom/4)}
XB c0 c1 c2 c3 vbn vbp vbnc vbpc ivco vdd 0 bias
MLV ivco ivco 0 0 nmos w=2 l=1
Vref ref 0 pulse(0 {vdd} {tref} {tr} {tr} {tref/2-tr} {tref})
.subckt pfdcp ref fb vbn vbp vbnc vbpc out vdd vss t0 t1 t2
XP ref fb up upb dn dnb vdd vss pfd
XC up upb dn dnb t0 t1 t2 vbn vbp vbnc vbpc out vdd vss cp
.ends
.param dz1=0 dz2=10p dz3=50p
Vg1 g1 0 pulse(0 {vdd} {tref+dz1} {tr} {tr} {tref/2-tr} {tref})
Vg2 g2 0 pulse(0 {vdd} {tref+dz2} {tr} {tr} {tref/2-tr} {tref})
Vg3 g3 0 pulse(0 {vdd} {tref+dz3} {tr} {tr} {tref/2-tr} {tref})
Vq1 q1 0 {vc_mid}
Vq2 q2 0 {vc_mid}
Vq3 q3 0 {vc_mid}
XZ1 ref g1 vbn vbp vbnc vbpc q1 vdd 0 t0 t1 t2 pfdcp
XZ2 ref g2 vbn vbp vbnc vbpc q2 vdd 0 t0 t1 t2 pfdcp
XZ3 ref g3 vbn vbp vbnc vbpc q3 vdd 0 t0 t1 t2 pfdcp
.control
tran 50p 80n
let t1 = 40n
let t2 = 80n
foreach k 1 2 3
  let iq = -i(vq$k)
  meas tran qa avg iq from=$&t1 to=$&t2
  let q = qa*20e-9
  echo "cp_charge_dz$k $&q" >> out.meas
  set q$k = "$&q"
end
let dzr = (($q1 - $q2)/10e-12)/(($q1 - $q3)/50e-12)
echo "dz_ratio $&dzr" >> out.meas
.endc
.end
