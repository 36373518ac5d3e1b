# tgate layout for sg13g2 (batch Magic): the shared drawing layout/cells/tgate.tcl, sizes from kits/sg13g2.tcl.
source [file join [file dirname [file normalize [info script]]] .. common.tcl]
lay_begin sg13g2 tgate
source [file join $::lay_top layout cells tgate.tcl]
lay_finish
quit -noprompt
