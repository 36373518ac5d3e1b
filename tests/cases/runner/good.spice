* runner case good: a clean run with a declared reduction (tests/runner_cases.tcl)
*@ repeatability 1e-3
*@ reduce v_max max v_at_*
.include corner.inc
V1 a 0 pulse(0 1 0 1n 1n 5n 10n)
R1 a 0 1k
.control
tran 0.1n 20n
meas tran t1 when v(a)=0.5 rise=1
echo "t_rise $&t1" > out.meas
echo "v_at_1 0.25" >> out.meas
echo "v_at_2 0.75" >> out.meas
echo "v_at_3 0.5" >> out.meas
.endc
.end
