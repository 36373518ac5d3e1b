# vco_delay_stage layout for sg13g2 (batch Magic): the shared drawing layout/cells/vco_delay_stage.tcl, sizes from kits/sg13g2.tcl.
source [file join [file dirname [file normalize [info script]]] .. common.tcl]
lay_begin sg13g2 vco_delay_stage
source [file join $::lay_top layout cells vco_delay_stage.tcl]
lay_finish
quit -noprompt
