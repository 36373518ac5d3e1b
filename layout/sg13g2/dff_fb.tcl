# dff_fb layout for sg13g2 (batch Magic): the shared drawing layout/cells/dff_fb.tcl, sizes from kits/sg13g2.tcl.
source [file join [file dirname [file normalize [info script]]] .. common.tcl]
lay_begin sg13g2 dff_fb
source [file join $::lay_top layout cells dff_fb.tcl]
lay_finish
quit -noprompt
