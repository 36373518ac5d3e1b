* runner case error_line: valid measurements, then an error line in the log (tests/runner_cases.tcl)
*@ repeatability 1e-3
.include corner.inc
V1 a 0 1
R1 a 0 1k
.control
op
echo "i_a 1e-3" > out.meas
let z = nosuchvec + 1
.endc
.end
