* runner case self_reduce: the bench writes a declared reduction itself (tests/runner_cases.tcl)
*@ repeatability 1e-3
*@ reduce v_max max v_at_*
.include corner.inc
V1 a 0 1
R1 a 0 1k
.control
op
echo "v_at_1 0.25" > out.meas
echo "v_at_2 0.75" >> out.meas
echo "v_max 0.75" >> out.meas
.endc
.end
