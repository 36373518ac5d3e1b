# inv_buf layout for sg13g2 (batch Magic): the shared drawing layout/cells/inv_buf.tcl, sizes from kits/sg13g2.tcl.
source [file join [file dirname [file normalize [info script]]] .. common.tcl]
lay_begin sg13g2 inv_buf
source [file join $::lay_top layout cells inv_buf.tcl]
lay_finish
quit -noprompt
