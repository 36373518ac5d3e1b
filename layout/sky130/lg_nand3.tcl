# lg_nand3 layout for sky130 (batch Magic): the shared drawing layout/cells/lg_nand3.tcl, sizes from kits/sky130.tcl.
source [file join [file dirname [file normalize [info script]]] .. common.tcl]
lay_begin sky130 lg_nand3
source [file join $::lay_top layout cells lg_nand3.tcl]
lay_finish
quit -noprompt
