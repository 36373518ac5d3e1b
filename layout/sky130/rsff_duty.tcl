# rsff_duty layout for sky130 (batch Magic): the shared drawing layout/cells/rsff_duty.tcl, sizes from kits/sky130.tcl.
source [file join [file dirname [file normalize [info script]]] .. common.tcl]
lay_begin sky130 rsff_duty
source [file join $::lay_top layout cells rsff_duty.tcl]
lay_finish
quit -noprompt
