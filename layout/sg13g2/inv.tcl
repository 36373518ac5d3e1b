# Inverter layout for sg13g2 (batch Magic). Sizes come from kits/sg13g2.tcl (sz(inv_wn), sz(inv_wp), sz(l)).
# Run from the repository top:
#   magic -dnull -noconsole -rcfile <magicrc of the kit> layout/sg13g2/inv.tcl
# Output: build/sg13g2/layout/inv.mag, inv.gds (and the generated device cells).
source [file join [file dirname [file normalize [info script]]] .. common.tcl]
lay_begin sg13g2 inv
lay_inv
lay_finish
quit -noprompt
