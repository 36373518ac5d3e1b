# lg_inv3 layout for sg13g2 (batch Magic): the shared drawing layout/cells/lg_inv3.tcl, sizes from kits/sg13g2.tcl.
source [file join [file dirname [file normalize [info script]]] .. common.tcl]
lay_begin sg13g2 lg_inv3
source [file join $::lay_top layout cells lg_inv3.tcl]
lay_finish
quit -noprompt
