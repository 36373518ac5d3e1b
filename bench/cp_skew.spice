* cp_skew: effective on-time of the UP and DN paths of the CP (with the PFD output buffers):
* charge for single 250 and 500 ps pulses of each path alone; the current is the slope, the
* lost on-time the intercept. Their difference is the static phase offset the CP alone
* imposes in lock (the loop lengthens the weaker pulse by it); skew_ps is tu - td.
*@ repeatability 1e-3
.include corner.inc
Vdd vdd 0 {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 {vdd}
Vt0 t0 0 {vdd*(trim_nom-2*floor(trim_nom/2))}
Vt1 t1 0 {vdd*(floor(trim_nom/2)-2*floor(trim_nom/4))}
Vt2 t2 0 {vdd*floor(trim_nom/4)}
XB c0 c1 c2 c3 vbn vbp vbnc vbpc ivco vdd 0 bias
MLV ivco ivco 0 0 nmos w=2 l=1
Vu1 ui1 0 pulse(0 {vdd} 2n 30p 30p 250p 40n)
Vu2 ui2 0 pulse(0 {vdd} 2n 30p 30p 500p 40n)
Vd1 di1 0 pulse(0 {vdd} 2n 30p 30p 250p 40n)
Vd2 di2 0 pulse(0 {vdd} 2n 30p 30p 500p 40n)
.subckt bufs q y yb vdd vss
XB1 q b1 vdd vss inv_buf
XB2 b1 y vdd vss inv_buf
XB3 q yb vdd vss inv_buf
.ends
XU1 ui1 up1 upb1 vdd 0 bufs
XU2 ui2 up2 upb2 vdd 0 bufs
XD1 di1 dn1 dnb1 vdd 0 bufs
XD2 di2 dn2 dnb2 vdd 0 bufs
Vz zz 0 0
XC1 up1 upb1 zz vdd t0 t1 t2 vbn vbp vbnc vbpc o1 vdd 0 cp
XC2 up2 upb2 zz vdd t0 t1 t2 vbn vbp vbnc vbpc o2 vdd 0 cp
XC3 zz vdd dn1 dnb1 t0 t1 t2 vbn vbp vbnc vbpc o3 vdd 0 cp
XC4 zz vdd dn2 dnb2 t0 t1 t2 vbn vbp vbnc vbpc o4 vdd 0 cp
Vo1 o1 0 {vc_mid}
Vo2 o2 0 {vc_mid}
Vo3 o3 0 {vc_mid}
Vo4 o4 0 {vc_mid}
.control
tran 10p 20n
meas tran q1 integ i(vo1) from=1.5n to=20n
meas tran q2 integ i(vo2) from=1.5n to=20n
meas tran q3 integ i(vo3) from=1.5n to=20n
meas tran q4 integ i(vo4) from=1.5n to=20n
let iu = (q2-q1)/250p
let id = (q4-q3)/250p
let tu = q1/iu
let td = q3/id
let skew = (tu - td)*1e12
echo "i_up_inc $&iu" > out.meas
let idp = -id
echo "i_dn_inc $&idp" >> out.meas
echo "t_on_up_250p $&tu" >> out.meas
echo "t_on_dn_250p $&td" >> out.meas
echo "skew_ps $&skew" >> out.meas
.endc
.end
