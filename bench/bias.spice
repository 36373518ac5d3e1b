* bias: constant-gm reference: the reference current delivered to the VCO (ivco, into a diode
* as in the PLL) against temperature (-40..125 C) and supply (-10..+10 %), the CP DAC current at
* code 8, and start-up from zero with the supply ramped in 1 us (no initial conditions).
*@ repeatability 1e-3
.include corner.inc
Vdd vdd 0 {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 {vdd}
XB c0 c1 c2 c3 vbn vbp vbnc vbpc ivco vdd 0 bias
Vm ivco ivd 0
MLV ivd ivd 0 0 nmos w=2 l=1
.control
op
let ir = i(vm)
set irv = "$&ir"
echo "iref $&ir" > out.meas
dc temp -40 125 5
let irt = i(vm)
let irtmin = minimum(irt)
let irtmax = maximum(irt)
echo "iref_tmin $&irtmin" >> out.meas
echo "iref_tmax $&irtmax" >> out.meas
let vlo = 0.9*p_vdd
let vhi = 1.1*p_vdd
dc vdd $&vlo $&vhi 0.01
let irv = i(vm)
let sup = 100*(maximum(irv) - minimum(irv))/mean(irv)
echo "iref_supply_pct $&sup" >> out.meas
* start-up: supply ramp, reference within 10 % of its final value
alter @vdd[pwl] = [ 0 0 1u $&p_vdd ]
tran 10n 6u
let irs = i(vm)
meas tran irfin find irs at=6u
let thr = 0.9*irfin
meas tran tst when irs=$&thr rise=1
let ok = (tst lt 5e-6) * (irfin gt 0.5*$irv)
echo "startup_ok $&ok" >> out.meas
echo "t_startup $&tst" >> out.meas
.endc
.end
