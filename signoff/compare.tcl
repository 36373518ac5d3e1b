#!/usr/bin/env tclsh
# Prints the schematic and extracted figures of one bench side by side (relative change) and
# appends them to build/<kit>/pex/<bench>.compare for the sign-off report.
# Usage: tclsh signoff/compare.tcl <kit> <bench> <schematic.meas> <extracted.meas>
lassign $argv kit bench fs fe
proc rd {f} {
    set d [dict create]
    set fh [open $f]
    foreach l [split [read $fh] \n] {
        if {[string trim $l] eq "" || [string index [string trimleft $l] 0] eq "#"} continue
        if {[llength $l] != 2} { puts stderr "compare: $f: unreadable line '$l' (not 'name value')"; exit 1 }
        dict set d {*}$l
    }
    close $fh
    return $d
}
set s [rd $fs]; set e [rd $fe]
set out [file join [file dirname [file normalize [info script]]] .. build $kit pex $bench.compare]
file mkdir [file dirname $out]
set fh [open $out w]
dict for {k v} $s {
    if {![dict exists $e $k]} { puts stderr "compare: $k missing in $fe"; exit 1 }
    set x [dict get $e $k]
    set line [format "PEX %s %s %-10s schematic=%-12.4g extracted=%-12.4g change=%+.1f%%" $kit $bench $k $v $x [expr {$v != 0 ? 100.0*($x-$v)/$v : 0}]]
    puts $line; puts $fh $line
}
close $fh
