#!/usr/bin/env tclsh
# The composites' own sign-off verdict (make signoff-composites): every composite named has a
# result (build/<kit>/signoff/<cell>.res, signoff/cell.tcl) whose DRC line passes with no
# KLayout error and whose LVS line passes; a missing or unreadable result fails by name
# (tests/composites_cases.tcl). Prints one line per composite, exits 1 on any failure.
# Usage: tclsh signoff/composites.tcl <kit> <cell> ...
set top [file dirname [file dirname [file normalize [info script]]]]
set cells [lassign $argv kitname]
if {$kitname eq "" || ![llength $cells]} { puts "COMPOSITES: FAIL (usage: composites.tcl <kit> <cell> ...)"; exit 1 }
set st 0
foreach c $cells {
    set f [file join $top build $kitname signoff $c.res]
    set why {}
    if {![file exists $f]} {
        set why "no result $f"
    } else {
        set fh [open $f]; set text [read $fh]; close $fh
        set r {}
        if {[catch { foreach l [split [string trim $text] \n] { dict set r [lindex $l 0] [lindex $l 1] } } err]} {
            set why "result unreadable ($err)"
        } elseif {![dict exists $r drc] || ![dict exists $r lvs]} {
            set why "result unreadable (no [expr {[dict exists $r drc] ? {lvs} : {drc}}] line)"
        } else {
            set d [dict get $r drc]; set l [dict get $r lvs]
            if {![regexp "^DRC $kitname $c \[^\{\]* PASS" $d] || ![regexp { klayout=0 } $d]} { lappend why "DRC: $d" }
            if {![regexp "^LVS $kitname $c PASS" $l]} { lappend why "LVS: $l" }
            set why [join $why {; }]
        }
    }
    if {$why eq ""} {
        puts "COMPOSITE $kitname $c clean"
    } else {
        puts "COMPOSITE $kitname $c: not clean: $why"
        set st 1
    }
}
exit $st
