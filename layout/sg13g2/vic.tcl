# VCO voltage-to-current converter for sg13g2 (batch Magic), drawn by layout/analog.tcl from netlist/cells/vic.sp
# with the sizes of kits/sg13g2.tcl. Run from the repository top:
#   magic -dnull -noconsole -rcfile <magicrc of the kit> layout/sg13g2/vic.tcl
# Output: build/sg13g2/layout/vic.{mag,gds}.
source [file join [file dirname [file normalize [info script]]] .. analog.tcl]
ana_begin sg13g2 vic
ana_vic
lay_finish
quit -noprompt
