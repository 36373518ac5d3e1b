# Extraction probe for sky130 (batch Magic): one generated resistor and one MIM capacitor.
#   magic -dnull -noconsole -rcfile <magicrc of the kit> layout/sky130/rc_probe.tcl
# Checked by: tclsh signoff/rc_probe.tcl sky130
source [file join [file dirname [file normalize [info script]]] .. common.tcl]
lay_begin sky130 rc_probe
lay_rc_probe
lay_finish
quit -noprompt
