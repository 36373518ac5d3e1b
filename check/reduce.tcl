# The one reduction procedure of the checker side: every least, greatest or worst value that a
# report or generated doc picks from several (corners, kits, values of a row) is picked here,
# so that one test (tests/reduce_cases.tcl) holds min and max apart for all of them.
# Usage: source check/reduce.tcl
#   reduce <kind> <values>   kind min | max | minabs | maxabs; returns {value index}: the first
#                            value that is least (min) or greatest (max), or the magnitude of the
#                            first value least or greatest in magnitude (minabs, maxabs); an
#                            empty list or a non-number is an error, never a zero
#   reduce_decls <deck text> the declarations '*@ reduce <figure> <kind> <item glob> ...
#                            [-all <flag glob>]' of a bench deck: {figure kind globs flagglob}...
#   reduce_apply <decls> <items>  the declared figures from a dict of the bench's items (in the
#                            order written): {figure value ...} and the notes of the figures left
#                            unwritten (a flag not 1, no item); an error on a bench that writes
#                            a declared figure itself or a bad declaration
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
    # the value as it was written (min, max), or its magnitude (minabs, maxabs)
    if {$kind in {min max}} { return [list [lindex $values $best] $best] }
    list [lindex $key $best] $best
}

proc reduce_decls {text} {
    set out {}
    foreach line [split $text \n] {
        if {![regexp {^\*@\s+reduce\s+(.*)$} $line -> r]} continue
        set all {}
        if {[set i [lsearch -exact $r -all]] >= 0} { set all [lindex $r $i+1]; set r [lreplace $r $i $i+1] }
        lassign $r fig kind
        set globs [lrange $r 2 end]
        if {$kind ni {min max minabs maxabs} || ![llength $globs]} { error "bad '*@ reduce' line: $line" }
        lappend out [list $fig $kind $globs $all]
    }
    return $out
}
proc reduce_apply {decls items} {
    set figs {}; set notes {}
    foreach r $decls {
        lassign $r fig kind globs all
        if {[dict exists $items $fig]} { error "the bench writes $fig itself: it is a declared reduction" }
        if {$all ne ""} {
            set flags [dict filter $items key $all]
            if {![dict size $flags]} { error "no item matches $all (the condition of $fig)" }
            set off [lmap {k v} $flags {expr {$v == 1 ? [continue] : "$k=$v"}}]
            if {[llength $off]} { lappend notes "$fig not written ([join $off {, }])"; continue }
        }
        set vals {}
        dict for {k v} $items {
            foreach g $globs { if {[string match $g $k]} { lappend vals $v; break } }
        }
        if {![llength $vals]} { lappend notes "$fig not written (no item matches [join $globs { }])"; continue }
        set v [lindex [reduce $kind $vals] 0]
        lappend figs $fig $v
        dict set items $fig $v
    }
    list $figs $notes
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
