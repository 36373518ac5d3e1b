# dff_tspc layout for sky130 (batch Magic): the shared drawing layout/cells/dff_tspc.tcl, sizes from kits/sky130.tcl.
source [file join [file dirname [file normalize [info script]]] .. common.tcl]
lay_begin sky130 dff_tspc
source [file join $::lay_top layout cells dff_tspc.tcl]
lay_finish
quit -noprompt
