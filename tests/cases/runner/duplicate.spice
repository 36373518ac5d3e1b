* runner case duplicate: one name written twice (tests/runner_cases.tcl)
*@ repeatability 1e-3
.include corner.inc
V1 a 0 1
R1 a 0 1k
.control
op
echo "i_a 1e-3" > out.meas
echo "i_a 2e-3" >> out.meas
.endc
.end
