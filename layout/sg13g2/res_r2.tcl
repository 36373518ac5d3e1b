# Loop-filter resistor r2 for sg13g2 (batch Magic), drawn by layout/analog.tcl from subcircuit
# res_r2 (length sz(lf_r2_l) of the hand analysis). Run from the repository top:
#   magic -dnull -noconsole -rcfile <magicrc of the kit> layout/sg13g2/res_r2.tcl
# Output: build/sg13g2/layout/res_r2.{mag,gds}.
source [file join [file dirname [file normalize [info script]]] .. analog.tcl]
ana_begin sg13g2 res_r2
ana_res_unit res_r2
lay_finish
quit -noprompt
