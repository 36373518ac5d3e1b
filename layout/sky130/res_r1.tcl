# Loop-filter resistor r1 for sky130 (batch Magic), drawn by layout/analog.tcl from subcircuit
# res_r1 (length sz(lf_r1_l) of the hand analysis). Run from the repository top:
#   magic -dnull -noconsole -rcfile <magicrc of the kit> layout/sky130/res_r1.tcl
# Output: build/sky130/layout/res_r1.{mag,gds}.
source [file join [file dirname [file normalize [info script]]] .. analog.tcl]
ana_begin sky130 res_r1
ana_res_unit res_r1
lay_finish
quit -noprompt
