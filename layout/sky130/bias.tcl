# Bias cell (reference, DAC, CP bias voltages; its mirrors are the bias mirror) for sky130 (batch Magic), drawn by layout/analog.tcl from netlist/cells/bias.sp
# with the sizes of kits/sky130.tcl. Run from the repository top:
#   magic -dnull -noconsole -rcfile <magicrc of the kit> layout/sky130/bias.tcl
# Output: build/sky130/layout/bias.{mag,gds}.
source [file join [file dirname [file normalize [info script]]] .. analog.tcl]
ana_begin sky130 bias
ana_bias
lay_finish
quit -noprompt
