# tgate layout for sky130 (batch Magic): the shared drawing layout/cells/tgate.tcl, sizes from kits/sky130.tcl.
source [file join [file dirname [file normalize [info script]]] .. common.tcl]
lay_begin sky130 tgate
source [file join $::lay_top layout cells tgate.tcl]
lay_finish
quit -noprompt
