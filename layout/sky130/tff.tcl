# tff layout for sky130 (batch Magic): the shared drawing layout/cells/tff.tcl, sizes from kits/sky130.tcl.
source [file join [file dirname [file normalize [info script]]] .. common.tcl]
lay_begin sky130 tff
source [file join $::lay_top layout cells tff.tcl]
lay_finish
quit -noprompt
