# vco_buf layout for sky130 (batch Magic): the shared drawing layout/cells/vco_buf.tcl, sizes from kits/sky130.tcl.
source [file join [file dirname [file normalize [info script]]] .. common.tcl]
lay_begin sky130 vco_buf
source [file join $::lay_top layout cells vco_buf.tcl]
lay_finish
quit -noprompt
