* pfd: PFD transfer at 50 MHz and PFD+CP dead zone. PFD instances with the feedback edge
* delayed by a fixed phase (fraction of the period) give the average (UP-DN)/vdd against phase
* over -2pi..+2pi; PFD+CP instances with small delays give the CP charge per cycle against the
* phase error (dead zone); the zero-delay one gives the propagation delay and reset width.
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
.subckt pfdcp ref fb vbn vbp vbnc vbpc out up dn vdd vss t0 t1 t2
XP ref fb up upb dn dnb vdd vss pfd
XC up upb dn dnb t0 t1 t2 vbn vbp vbnc vbpc out vdd vss cp
.ends
* transfer: phase = -0.9 .. +0.9 of the period (fb delayed by (1+phase)*T: fb lags for phase>0)
.param ph1=-0.9 ph2=-0.6 ph3=-0.3 ph4=-0.1 ph5=0.1 ph6=0.3 ph7=0.6 ph8=0.9
Vf1 f1 0 pulse(0 {vdd} {tref*(1+ph1)} {tr} {tr} {tref/2-tr} {tref})
Vf2 f2 0 pulse(0 {vdd} {tref*(1+ph2)} {tr} {tr} {tref/2-tr} {tref})
Vf3 f3 0 pulse(0 {vdd} {tref*(1+ph3)} {tr} {tr} {tref/2-tr} {tref})
Vf4 f4 0 pulse(0 {vdd} {tref*(1+ph4)} {tr} {tr} {tref/2-tr} {tref})
Vf5 f5 0 pulse(0 {vdd} {tref*(1+ph5)} {tr} {tr} {tref/2-tr} {tref})
Vf6 f6 0 pulse(0 {vdd} {tref*(1+ph6)} {tr} {tr} {tref/2-tr} {tref})
Vf7 f7 0 pulse(0 {vdd} {tref*(1+ph7)} {tr} {tr} {tref/2-tr} {tref})
Vf8 f8 0 pulse(0 {vdd} {tref*(1+ph8)} {tr} {tr} {tref/2-tr} {tref})
X1 ref f1 u1 ub1 d1 db1 vdd 0 pfd
X2 ref f2 u2 ub2 d2 db2 vdd 0 pfd
X3 ref f3 u3 ub3 d3 db3 vdd 0 pfd
X4 ref f4 u4 ub4 d4 db4 vdd 0 pfd
X5 ref f5 u5 ub5 d5 db5 vdd 0 pfd
X6 ref f6 u6 ub6 d6 db6 vdd 0 pfd
X7 ref f7 u7 ub7 d7 db7 vdd 0 pfd
X8 ref f8 u8 ub8 d8 db8 vdd 0 pfd
* dead zone: feedback late by 0, 10, 20, 50 ps
.param dz1=0 dz2=10p dz3=20p dz4=50p
Vg1 g1 0 pulse(0 {vdd} {tref+dz1} {tr} {tr} {tref/2-tr} {tref})
Vg2 g2 0 pulse(0 {vdd} {tref+dz2} {tr} {tr} {tref/2-tr} {tref})
Vg3 g3 0 pulse(0 {vdd} {tref+dz3} {tr} {tr} {tref/2-tr} {tref})
Vg4 g4 0 pulse(0 {vdd} {tref+dz4} {tr} {tr} {tref/2-tr} {tref})
Vq1 q1 0 {vc_mid}
Vq2 q2 0 {vc_mid}
Vq3 q3 0 {vc_mid}
Vq4 q4 0 {vc_mid}
XZ1 ref g1 vbn vbp vbnc vbpc q1 uz1 dnz1 vdd 0 t0 t1 t2 pfdcp
XZ2 ref g2 vbn vbp vbnc vbpc q2 uz2 dnz2 vdd 0 t0 t1 t2 pfdcp
XZ3 ref g3 vbn vbp vbnc vbpc q3 uz3 dnz3 vdd 0 t0 t1 t2 pfdcp
XZ4 ref g4 vbn vbp vbnc vbpc q4 uz4 dnz4 vdd 0 t0 t1 t2 pfdcp
.control
tran 20p 120n
let t1 = 80n
let t2 = 120n
let vh = p_vdd/2
* transfer: average (up-dn)/vdd over two periods against the applied phase
set phs = ( -0.9 -0.6 -0.3 -0.1 0.1 0.3 0.6 0.9 )
set errmax = 0
set k = 1
foreach ph $phs
  let ud = (v(u$k) - v(d$k))/p_vdd
  meas tran av avg ud from=$&t1 to=$&t2
  let e = abs(av - $ph)
  echo "pfd_avg_ph$k $&av" >> out.meas
  if e > $errmax
    set errmax = "$&e"
  end
  let k = $k + 1
  set k = "$&k"
end
echo "pfd_transfer_err $errmax" >> out.meas
* dead zone: CP charge per period against the extra feedback delay
let icp = 8*2e-6
set dzs = ( 0 10e-12 20e-12 50e-12 )
set k = 1
foreach d $dzs
  let iq = -i(vq$k)
  meas tran qa avg iq from=$&t1 to=$&t2
  let q = qa*20e-9
  echo "cp_charge_dz$k $&q" >> out.meas
  set q$k = "$&q"
  let k = $k + 1
  set k = "$&k"
end
let dzr = (($q1 - $q2)/10e-12)/(($q1 - $q4)/50e-12)
echo "dz_ratio $&dzr" >> out.meas
* propagation (ref edge -> up) and reset (up pulse width at zero phase)
meas tran tprop trig v(ref) val=$&vh rise=5 targ v(uz1) val=$&vh rise=5
meas tran tup_w trig v(uz1) val=$&vh rise=5 targ v(uz1) val=$&vh fall=5
meas tran tdn_w trig v(dnz1) val=$&vh rise=5 targ v(dnz1) val=$&vh fall=5
echo "pfd_t_prop $&tprop" >> out.meas
echo "pfd_t_reset_up $&tup_w" >> out.meas
echo "pfd_t_reset_dn $&tdn_w" >> out.meas
.endc
.end
