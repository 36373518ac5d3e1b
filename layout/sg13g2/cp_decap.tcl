# CP cascode-bias decoupling for sg13g2 (batch Magic), drawn by layout/analog.tcl from netlist/cells/cp_decap.sp
# with the sizes of kits/sg13g2.tcl. Run from the repository top:
#   magic -dnull -noconsole -rcfile <magicrc of the kit> layout/sg13g2/cp_decap.tcl
# Output: build/sg13g2/layout/cp_decap.{mag,gds}.
source [file join [file dirname [file normalize [info script]]] .. analog.tcl]
ana_begin sg13g2 cp_decap
ana_cp_decap
lay_finish
quit -noprompt
