* pfd: PFD transfer at 50 MHz: PFD instances with the feedback edge delayed by a fixed phase
* (fraction of the period; fb lags for phase > 0) give the average (UP-DN)/vdd against phase
* over -2pi..+2pi, and the PFD propagation delay and reset pulse width at zero phase. Per
* phase: the average and its error |avg - phase|; pfd_transfer_err, the worst error, is a
* declared reduction (bench/run.tcl).
*@ reduce pfd_transfer_err max pfd_err_ph*
*@ repeatability 1e-3
.include corner.inc
.param tref=20n tr=50p
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} {tref} {tr} {tr} {tref/2-tr} {tref})
.param ph1=-0.9 ph2=-0.6 ph3=-0.3 ph4=-0.1 ph5=0.1 ph6=0.3 ph7=0.6 ph8=0.9
Vf1 f1 0 pulse(0 {vdd} {tref*(1+ph1)} {tr} {tr} {tref/2-tr} {tref})
Vf2 f2 0 pulse(0 {vdd} {tref*(1+ph2)} {tr} {tr} {tref/2-tr} {tref})
Vf3 f3 0 pulse(0 {vdd} {tref*(1+ph3)} {tr} {tr} {tref/2-tr} {tref})
Vf4 f4 0 pulse(0 {vdd} {tref*(1+ph4)} {tr} {tr} {tref/2-tr} {tref})
Vf5 f5 0 pulse(0 {vdd} {tref*(1+ph5)} {tr} {tr} {tref/2-tr} {tref})
Vf6 f6 0 pulse(0 {vdd} {tref*(1+ph6)} {tr} {tr} {tref/2-tr} {tref})
Vf7 f7 0 pulse(0 {vdd} {tref*(1+ph7)} {tr} {tr} {tref/2-tr} {tref})
Vf8 f8 0 pulse(0 {vdd} {tref*(1+ph8)} {tr} {tr} {tref/2-tr} {tref})
Vf0 f0 0 pulse(0 {vdd} {tref} {tr} {tr} {tref/2-tr} {tref})
X1 ref f1 u1 ub1 d1 db1 vdd 0 pfd
X2 ref f2 u2 ub2 d2 db2 vdd 0 pfd
X3 ref f3 u3 ub3 d3 db3 vdd 0 pfd
X4 ref f4 u4 ub4 d4 db4 vdd 0 pfd
X5 ref f5 u5 ub5 d5 db5 vdd 0 pfd
X6 ref f6 u6 ub6 d6 db6 vdd 0 pfd
X7 ref f7 u7 ub7 d7 db7 vdd 0 pfd
X8 ref f8 u8 ub8 d8 db8 vdd 0 pfd
X0 ref f0 u0 ub0 d0 db0 vdd 0 pfd
.control
tran 100p 80n
let t1 = 40n
let t2 = 80n
let vh = p_vdd/2
set phs = ( -0.9 -0.6 -0.3 -0.1 0.1 0.3 0.6 0.9 )
set k = 1
foreach ph $phs
  let ud = (v(u$k) - v(d$k))/p_vdd
  meas tran av avg ud from=$&t1 to=$&t2
  let e = abs(av - $ph)
  echo "pfd_avg_ph$k $&av" >> out.meas
  echo "pfd_err_ph$k $&e" >> out.meas
  let k = $k + 1
  set k = "$&k"
end
meas tran tprop trig v(ref) val=$&vh rise=3 targ v(u0) val=$&vh rise=3
meas tran tup_w trig v(u0) val=$&vh rise=3 targ v(u0) val=$&vh fall=3
meas tran tdn_w trig v(d0) val=$&vh rise=3 targ v(d0) val=$&vh fall=3
echo "pfd_t_prop $&tprop" >> out.meas
echo "pfd_t_reset_up $&tup_w" >> out.meas
echo "pfd_t_reset_dn $&tdn_w" >> out.meas
.endc
.end
