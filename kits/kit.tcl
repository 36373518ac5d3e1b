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
    kit_pvt_expand
}

# The PVT matrix (spec(pvt), issue 26) from the kit table's three lists:
#   kit(pvt,process)  {<process> {<model sections of a corner record>} ...}
#   kit(pvt,temps)    {<name> <temperature in C> ...}
#   kit(pvt,supplies) {<name> <times the nominal supply> ...}
#   kit(pvt,only)     {<process> {<temperature name> ...} ...}: a process run at those
#                     temperatures only (every one where it is not named)
# Every point <process>_<temperature>_<supply> becomes a corner record kit(corner,<point>) (the
# sections, temp, vscale), in that order in kit(pvt); a record the table already sets for a
# point is kept as the table writes it. A kit table without kit(pvt,process) has no matrix.
proc kit_pvt_expand {} {
    global kit
    set kit(pvt) {}
    if {![info exists kit(pvt,process)]} return
    set only [expr {[info exists kit(pvt,only)] ? $kit(pvt,only) : {}}]
    foreach {p secs} $kit(pvt,process) {
        foreach {tn t} $kit(pvt,temps) {
            if {[dict exists $only $p] && $tn ni [dict get $only $p]} continue
            foreach {sn v} $kit(pvt,supplies) {
                set pt ${p}_${tn}_$sn
                lappend kit(pvt) $pt
                if {![info exists kit(corner,$pt)]} { set kit(corner,$pt) [concat $secs [list temp $t vscale $v]] }
            }
        }
    }
}

# Expands $PDK_ROOT (and other env vars) in a kit string.
proc kit_path {s} {
    global env
    return [subst -nobackslashes -nocommands [string map {$PDK_ROOT $env(PDK_ROOT)} $s]]
}

# Corner record as a dict: the model sections (mos res cap, and any other section the kit's
# corner deck names), temp, vscale, and vdd (the kit's nominal supply times vscale).
proc kit_corner {c} {
    global kit
    if {![info exists kit(corner,$c)]} { error "kit $kit(name) has no corner '$c'" }
    set d $kit(corner,$c)
    dict set d vdd [format %.4g [expr {$kit(vdd) * [dict get $d vscale]}]]
    return $d
}

# The model lines of a corner (the kit's corner deck, kit(corner_deck), with every %KEY% of the
# corner record filled in and $PDK_ROOT expanded), nominal or with local mismatch (mm 1).
# One writer for every deck that loads models: benches (bench/run.tcl) and sign-off probes.
proc kit_corner_deck {c {mm 0}} {
    global kit
    set map [list %MM% [lindex $kit(mm) [expr {$mm ? 1 : 0}]]]
    dict for {k v} [kit_corner $c] { lappend map %[string toupper $k]% $v }
    set text [string map $map [string trim $kit(corner_deck)]]
    if {[regexp {%[A-Z]+%} $text key]} { error "kit $kit(name) corner $c: the corner deck names $key, the corner record has none" }
    kit_path $text
}
