# Loads one kit table into the global arrays kit(), sz() and dsn().
# Usage: source kits/kit.tcl; load_kit sky130
# kit(): kit facts; sz(): device sizes (um) used by netlist/cells; dsn(): hand-analysis inputs.
set ::kitdir [file dirname [file normalize [info script]]]

proc load_kit {name} {
    global kit sz dsn env
    array unset kit; array unset sz; array unset dsn
    set f [file join $::kitdir $name.tcl]
    if {![file exists $f]} { error "unknown kit '$name' (no $f)" }
    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    uplevel #0 [list source $f]
}

# Expands $PDK_ROOT (and other env vars) in a kit string.
proc kit_path {s} {
    global env
    return [subst -nobackslashes -nocommands [string map {$PDK_ROOT $env(PDK_ROOT)} $s]]
}

# Corner record as a dict: libs temp vscale vdd.
proc kit_corner {c} {
    global kit
    if {![info exists kit(corner,$c)]} { error "kit $kit(name) has no corner '$c'" }
    set d $kit(corner,$c)
    dict set d vdd [format %.4g [expr {$kit(vdd) * [dict get $d vscale]}]]
    return $d
}
