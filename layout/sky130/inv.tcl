# Inverter layout for sky130 (batch Magic). Sizes come from kits/sky130.tcl (sz(inv_wn), sz(inv_wp), sz(l)).
# Run from the repository top:
#   magic -dnull -noconsole -rcfile <magicrc of the kit> layout/sky130/inv.tcl
# Output: build/sky130/layout/inv.mag, inv.gds (and the generated device cells).
source [file join [file dirname [file normalize [info script]]] .. common.tcl]
lay_begin sky130 inv
lay_inv
lay_finish
quit -noprompt
