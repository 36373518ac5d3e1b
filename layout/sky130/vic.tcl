# VCO voltage-to-current converter for sky130 (batch Magic), drawn by layout/analog.tcl from netlist/cells/vic.sp
# with the sizes of kits/sky130.tcl. Run from the repository top:
#   magic -dnull -noconsole -rcfile <magicrc of the kit> layout/sky130/vic.tcl
# Output: build/sky130/layout/vic.{mag,gds}.
source [file join [file dirname [file normalize [info script]]] .. analog.tcl]
ana_begin sky130 vic
ana_vic
lay_finish
quit -noprompt
