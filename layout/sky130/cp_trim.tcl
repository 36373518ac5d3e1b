# CP DN trim legs for sky130 (batch Magic), drawn by layout/analog.tcl from netlist/cells/cp_trim.sp
# with the sizes of kits/sky130.tcl. Run from the repository top:
#   magic -dnull -noconsole -rcfile <magicrc of the kit> layout/sky130/cp_trim.tcl
# Output: build/sky130/layout/cp_trim.{mag,gds}.
source [file join [file dirname [file normalize [info script]]] .. analog.tcl]
ana_begin sky130 cp_trim
ana_cp_trim
lay_finish
quit -noprompt
