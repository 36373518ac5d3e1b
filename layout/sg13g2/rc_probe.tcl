# Extraction probe for sg13g2 (batch Magic): one generated resistor and one MIM capacitor.
#   magic -dnull -noconsole -rcfile <magicrc of the kit> layout/sg13g2/rc_probe.tcl
# Checked by: tclsh signoff/rc_probe.tcl sg13g2
source [file join [file dirname [file normalize [info script]]] .. common.tcl]
lay_begin sg13g2 rc_probe
lay_rc_probe
lay_finish
quit -noprompt
