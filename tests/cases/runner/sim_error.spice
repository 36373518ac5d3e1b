* runner case sim_error: an element on an unknown model: the simulator stops with an error (tests/runner_cases.tcl)
*@ repeatability 1e-3
.include corner.inc
V1 a 0 1
X1 a 0 no_such_subckt
.control
op
echo "i_a 1e-3" > out.meas
.endc
.end
