#!/usr/bin/env tclsh
# The specification held against the brief's inventory (spec/brief.tcl):
#   - every brief row is a spec row of the same kind, its 'brief,<kit>' figure is the brief's,
#     no revision reason, and its limit in force is not eased: max <= the brief's, min >=,
#     within inside the brief's window, spans covering the brief's span, the supply range
#     containing the brief's nominal supply;
#   - every brief cell and fault is mapped to layout cells and planted fault cases that exist;
#   - spec/brief.tcl has not been edited since the commit that made it (git history).
# Planted cases: for every brief row, kit and side, a copy of the row with its limit eased by a
# relative 1e-3 must be caught, and so must a brief figure changed in the spec.
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top spec brief.tcl]
source [file join $top spec spec.tcl]
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS spec case $name" } else { incr ::nfail; puts "FAIL spec case $name: $msg" }
}
proc same {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b { if {!($x == $y)} { return 0 } }
    return 1
}
# Problems of one spec row (a dict) against the brief's row.
proc row_problems {id r} {
    global brief
    set b $brief(row,$id)
    set kind [dict get $b kind]
    set p {}
    set want [expr {$kind eq "nominal" ? "within" : $kind}]
    if {[dict get $r kind] ne $want} { lappend p "$id: kind [dict get $r kind], the brief's is $want" }
    if {[dict get $r reason] ne ""} { lappend p "$id: revised ([dict get $r reason])" }
    foreach kit $brief(kits) {
        set bf [dict get $b $kit]
        set bs [expr {$kind eq "nominal" ? [list $bf $bf] : $bf}]
        if {![same [dict get $r brief,$kit] $bs]} { lappend p "$id $kit: brief figure [dict get $r brief,$kit] in the spec, the brief's is $bs" }
        set lim [dict get $r limit,$kit]
        switch $kind {
            max     { if {!($lim <= $bf)} { lappend p "$id $kit: limit $lim eased past the brief's max $bf" } }
            min     { if {!($lim >= $bf)} { lappend p "$id $kit: limit $lim eased past the brief's min $bf" } }
            within  { lassign $lim lo hi; lassign $bf blo bhi
                      if {!($lo >= $blo && $hi <= $bhi)} { lappend p "$id $kit: window $lim wider than the brief's $bf" } }
            spans   { lassign $lim lo hi; lassign $bf blo bhi
                      if {!($lo <= $blo && $hi >= $bhi)} { lappend p "$id $kit: span $lim narrower than the brief's $bf" } }
            nominal { lassign $lim lo hi
                      if {!($lo <= $bf && $hi >= $bf)} { lappend p "$id $kit: supply range $lim leaves out the nominal $bf" } }
        }
    }
    return $p
}

# ---- the spec as committed
set probs {}
foreach id $brief(rows) {
    if {![info exists spec($id)]} { lappend probs "$id: no spec row"; continue }
    lappend probs {*}[row_problems $id $spec($id)]
}
foreach id $spec(rows) { if {$id ni $brief(rows)} { lappend probs "$id: a spec row of the brief's that the brief does not have" } }
ok rows [expr {![llength $probs]}] [join $probs "; "]

# cells and faults mapped to what exists
set probs {}
foreach id $brief(cells) {
    if {![dict exists $spec(cells) $id]} { lappend probs "cell $id: not mapped"; continue }
    foreach c [dict get $spec(cells) $id] {
        foreach kit $brief(kits) {
            if {$c eq "pll"} { set f [file join $top layout $kit pll_place.tcl] } else { set f [file join $top layout $kit $c.tcl] }
            if {![file exists $f]} { lappend probs "cell $id -> $c: no [file tail $f] for $kit" }
        }
    }
}
set fh [open [file join $top bench faults run.tcl]]; set nf [read $fh]; close $fh
set lf ""
foreach t {table.tcl table_pll.tcl} { set fh [open [file join $top signoff faults $t]]; append lf [read $fh]; close $fh }
foreach id $brief(faults) {
    if {![dict exists $spec(faults) $id]} { lappend probs "fault $id: not mapped"; continue }
    foreach case [dict get $spec(faults) $id] {
        lassign [split $case :] src name
        if {$src eq "netlist"} {
            if {![regexp -line "^\\s+$name\\s+.variant " $nf]} { lappend probs "fault $id -> $case: not in bench/faults/run.tcl" }
        } else {
            # <cell>_<name>: a 'fault <cell> <kind> ...' line with that kind or -name
            set found 0
            foreach line [split $lf \n] {
                if {![regexp {^fault\s+(\S+)\s+(\S+)} $line -> cell kind]} continue
                set nm $kind
                regexp {\s-name\s+(\S+)} $line -> nm
                if {"${cell}_$nm" eq $name} { set found 1 }
            }
            if {!$found} { lappend probs "fault $id -> $case: no such planted layout fault" }
        }
    }
}
ok mapping [expr {![llength $probs]}] [join $probs "; "]

# spec/brief.tcl unchanged since the commit that made it
if {[catch {exec git -C $top log --format=%h -- spec/brief.tcl} log]} {
    ok brief_unedited 0 "no git history: $log"
} else {
    set n [llength [split [string trim $log] \n]]
    set dirty [string trim [exec git -C $top status --porcelain -- spec/brief.tcl]]
    ok brief_unedited [expr {$n <= 1 && $dirty eq ""}] "spec/brief.tcl edited after it was made ($n commits [string map {\n { }} $log]; worktree: '$dirty')"
}

# ---- planted: each row, kit and side eased by 1e-3 must be caught
set planted 0; set missed {}
foreach id $brief(rows) {
    set r $spec($id)
    set kind [dict get $brief(row,$id) kind]
    foreach kit $brief(kits) {
        set lim [dict get $r limit,$kit]
        set bf [dict get $brief(row,$id) $kit]
        set variants {}
        switch $kind {
            max     { lappend variants [expr {$bf * 1.001}] }
            min     { lappend variants [expr {$bf * 0.999}] }
            within  { lassign $bf lo hi
                      lappend variants [list [expr {$lo - 1e-3*abs($lo)}] $hi] [list $lo [expr {$hi + 1e-3*abs($hi)}]] }
            spans   { lassign $bf lo hi
                      lappend variants [list [expr {$lo * 1.001}] $hi] [list $lo [expr {$hi * 0.999}]] }
            nominal { lappend variants [list [expr {$bf * 1.001}] [lindex $lim 1]] [list [lindex $lim 0] [expr {$bf * 0.999}]] }
        }
        foreach v $variants {
            incr planted
            if {![llength [row_problems $id [dict replace $r limit,$kit $v]]]} { lappend missed "$id $kit limit $v" }
        }
        # the brief figure in the spec changed with the limit (both eased together)
        incr planted
        set v [lindex $variants 0]
        set bv [expr {$kind eq "nominal" ? [list [expr {$bf*1.001}] [expr {$bf*1.001}]] : $v}]
        if {![llength [row_problems $id [dict replace $r limit,$kit $v brief,$kit $bv]]]} { lappend missed "$id $kit brief+limit $v" }
    }
}
ok eased_caught [expr {![llength $missed]}] "[llength $missed] of $planted eased copies passed: [join $missed {; }]"
# and a revision reason alone is caught
ok revision_caught [expr {[llength [row_problems spo [dict replace $spec(spo) reason "eased"]]] > 0}] "a revised row passed"

puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
