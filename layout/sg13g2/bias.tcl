# Bias cell (reference, DAC, CP bias voltages; its mirrors are the bias mirror) for sg13g2 (batch Magic), drawn by layout/analog.tcl from netlist/cells/bias.sp
# with the sizes of kits/sg13g2.tcl. Run from the repository top:
#   magic -dnull -noconsole -rcfile <magicrc of the kit> layout/sg13g2/bias.tcl
# Output: build/sg13g2/layout/bias.{mag,gds}.
source [file join [file dirname [file normalize [info script]]] .. analog.tcl]
ana_begin sg13g2 bias
ana_bias
lay_finish
quit -noprompt
