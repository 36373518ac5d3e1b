# vco_xamp layout for sky130 (batch Magic): the shared drawing layout/cells/vco_xamp.tcl, sizes from kits/sky130.tcl.
source [file join [file dirname [file normalize [info script]]] .. common.tcl]
lay_begin sky130 vco_xamp
source [file join $::lay_top layout cells vco_xamp.tcl]
lay_finish
quit -noprompt
