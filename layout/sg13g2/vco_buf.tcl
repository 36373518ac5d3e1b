# vco_buf layout for sg13g2 (batch Magic): the shared drawing layout/cells/vco_buf.tcl, sizes from kits/sg13g2.tcl.
source [file join [file dirname [file normalize [info script]]] .. common.tcl]
lay_begin sg13g2 vco_buf
source [file join $::lay_top layout cells vco_buf.tcl]
lay_finish
quit -noprompt
