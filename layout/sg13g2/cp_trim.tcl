# CP DN trim legs for sg13g2 (batch Magic), drawn by layout/analog.tcl from netlist/cells/cp_trim.sp
# with the sizes of kits/sg13g2.tcl. Run from the repository top:
#   magic -dnull -noconsole -rcfile <magicrc of the kit> layout/sg13g2/cp_trim.tcl
# Output: build/sg13g2/layout/cp_trim.{mag,gds}.
source [file join [file dirname [file normalize [info script]]] .. analog.tcl]
ana_begin sg13g2 cp_trim
ana_cp_trim
lay_finish
quit -noprompt
