#!/usr/bin/env tclsh
# A copy of an extracted netlist with its element lines in a seeded random order: every line
# between '.subckt' and '.ends' (with its '+' continuation lines, kept after it) moved by a
# Fisher-Yates shuffle on Tcl's rand() after srand(<seed>); every other line, and every line's
# text, as it was. Nothing is renamed, sorted or rounded: this is no canonical form (that is
# signoff/pex.tcl's pex_canon), it is the way to measure how much a bench figure moves when only
# the order of the lines of one and the same network changes (ngspice orders its matrix from the
# netlist): run the bench on copies of several seeds, e.g.
#   tclsh signoff/pex_shuffle.tcl build/sky130/pex/pll.spice build/sky130/pex/pll_s1.spice 1
#   tclsh bench/run.tcl sky130 tt pll_tuning -netlist build/sky130/pex/pll_s1.spice ...
# tests/pex_canon_cases.tcl uses it for the line order of its scrambled copies.
# Usage: tclsh signoff/pex_shuffle.tcl <in> <out> <seed>   (seed: a non-negative integer)
if {[llength $argv] != 3} { puts stderr "usage: pex_shuffle.tcl <in> <out> <seed>"; exit 2 }
lassign $argv in out seed
if {![string is integer -strict $seed] || $seed < 0} { puts stderr "pex_shuffle.tcl: seed '$seed' is no non-negative integer"; exit 2 }
if {[catch {open $in} fh]} { puts stderr "pex_shuffle.tcl: cannot read $in: $fh"; exit 2 }
set text [read $fh]; close $fh
expr {srand($seed)}
set res {}; set units {}; set in_sub 0; set nsub 0; set nel 0
# a '.subckt' line's own continuation lines stay with it, outside the shuffle
set head_cont 0
foreach line [split $text \n] {
    if {!$in_sub} {
        lappend res $line
        if {[regexp -nocase {^\.subckt\s} $line]} { set in_sub 1; set units {}; set head_cont 1; incr nsub }
        continue
    }
    if {$head_cont && [string index $line 0] eq "+"} { lappend res $line; continue }
    set head_cont 0
    if {[regexp -nocase {^\.ends\M} $line]} {
        # Fisher-Yates: unit i swapped with a unit drawn from 0..i
        for {set i [expr {[llength $units] - 1}]} {$i > 0} {incr i -1} {
            set j [expr {int(rand() * ($i + 1))}]
            set u [lindex $units $i]
            lset units $i [lindex $units $j]
            lset units $j $u
        }
        foreach u $units { lappend res {*}$u }
        incr nel [llength $units]
        lappend res $line
        set in_sub 0
        continue
    }
    if {[string index $line 0] eq "+" && [llength $units]} {
        set u [lindex $units end]; lappend u $line; lset units end $u
    } else {
        lappend units [list $line]
    }
}
if {$in_sub} { puts stderr "pex_shuffle.tcl: $in: a subcircuit not ended (.ends missing)"; exit 2 }
if {!$nsub} { puts stderr "pex_shuffle.tcl: $in: no .subckt"; exit 2 }
set fh [open $out w]; puts -nonewline $fh [join $res \n]; close $fh
puts "pex_shuffle: $in -> $out: $nel lines of $nsub subcircuit(s) in the order of seed $seed"
