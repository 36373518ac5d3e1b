# CP unit slice for sky130 (batch Magic), drawn by layout/analog.tcl from netlist/cells/cp_unit.sp
# with the sizes of kits/sky130.tcl. Run from the repository top:
#   magic -dnull -noconsole -rcfile <magicrc of the kit> layout/sky130/cp_unit.tcl
# Output: build/sky130/layout/cp_unit.{mag,gds}.
source [file join [file dirname [file normalize [info script]]] .. analog.tcl]
ana_begin sky130 cp_unit
ana_cp_unit
lay_finish
quit -noprompt
