# rsff_duty layout for sg13g2 (batch Magic): the shared drawing layout/cells/rsff_duty.tcl, sizes from kits/sg13g2.tcl.
source [file join [file dirname [file normalize [info script]]] .. common.tcl]
lay_begin sg13g2 rsff_duty
source [file join $::lay_top layout cells rsff_duty.tcl]
lay_finish
quit -noprompt
