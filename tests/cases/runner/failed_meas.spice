* runner case failed_meas: a measurement that finds nothing, not named as may-fail (tests/runner_cases.tcl)
*@ repeatability 1e-3
.include corner.inc
V1 a 0 pulse(0 1 0 1n 1n 5n 10n)
R1 a 0 1k
.control
tran 0.1n 20n
let tx = -1
meas tran tx when v(a)=2 rise=1
echo "tx $&tx" > out.meas
.endc
.end
