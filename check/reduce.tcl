# The one reduction procedure of the checker side: every least, greatest or worst value that a
# report or generated doc picks from several (corners, kits, values of a row) is picked here,
# so that one test (tests/reduce_cases.tcl) holds min and max apart for all of them.
# Usage: source check/reduce.tcl
#   reduce <kind> <values>   kind min | max | minabs | maxabs; returns {value index} of the
#                            first value that is least (min), greatest (max), least or greatest
#                            in magnitude (minabs, maxabs); an empty list or a non-number is an
#                            error, never a zero
#   margin <kind> <values> <limit>  the distance of the worst value to a row's limit as a
#                            fraction of the limit (inside is positive), for the row kinds of
#                            spec/spec.tcl (max, min, within, spans)

proc reduce {kind values} {
    if {![llength $values]} { error "reduce $kind: no values" }
    foreach v $values { if {![string is double -strict $v]} { error "reduce $kind: '$v' is not a number" } }
    set key [switch -- $kind {
        min - max       { lmap v $values { expr {double($v)} } }
        minabs - maxabs { lmap v $values { expr {abs(double($v))} } }
        default         { error "reduce: unknown kind '$kind' (min, max, minabs, maxabs)" }
    }]
    set best 0
    for {set i 1} {$i < [llength $key]} {incr i} {
        set a [lindex $key $i]; set b [lindex $key $best]
        if {$kind in {min minabs} ? $a < $b : $a > $b} { set best $i }
    }
    list [lindex $values $best] $best
}

proc margin {kind vals lim} {
    set ms {}
    switch $kind {
        max    { foreach v $vals { lappend ms [expr {($lim - $v)/abs($lim)}] } }
        min    { foreach v $vals { lappend ms [expr {($v - $lim)/abs($lim)}] } }
        within { lassign $lim lo hi
                 set h [expr {($hi - $lo)/2.0}]
                 foreach v $vals { lappend ms [expr {min($v - $lo, $hi - $v)/($h > 0 ? $h : abs($lo))}] } }
        spans  { lassign $lim lo hi; lassign $vals a b
                 lappend ms [expr {($lo - $a)/$lo}] [expr {($b - $hi)/$hi}] }
        default { error "margin: unknown kind '$kind'" }
    }
    lindex [reduce min $ms] 0
}
