# MIM capacitor unit of the loop filter for sg13g2 (batch Magic), drawn by layout/analog.tcl from
# subcircuit mim_unit (side sz(mim_side) of the hand analysis). Run from the repository top:
#   magic -dnull -noconsole -rcfile <magicrc of the kit> layout/sg13g2/mim_unit.tcl
# Output: build/sg13g2/layout/mim_unit.{mag,gds}.
source [file join [file dirname [file normalize [info script]]] .. analog.tcl]
ana_begin sg13g2 mim_unit
ana_mim_unit
lay_finish
quit -noprompt
