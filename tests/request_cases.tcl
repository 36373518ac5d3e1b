#!/usr/bin/env tclsh
# The specification held against the request (spec/request.tcl):
#   - the request's specification table: the fixture tests/fixtures/request-table.md has the
#     sha256 spec/request.tcl records (its content, not its history) and equals the table of the
#     request file ../shared/notes/request.md (a missing request file fails: CI runs with
#     ../shared beside the clone); every row of spec/request.tcl has its label and limit text
#     as a row of that table, every table row is one of them, and the figures parsed from the
#     limit text are the row's figures;
#   - every requested row is a spec row of the same kind, its 'requested,<kit>' figure is the
#     request's, no revision reason, and its limit is not eased: max <= the requested figure,
#     min >=, within inside the requested window, spans covering the requested span, the supply
#     range containing the requested nominal supply;
#   - the hand analysis sizes the design for the specification's limits (analysis/pll.tcl sys);
#   - every requested cell, bench, fault and later release is mapped to what builds it.
# Planted cases: for every requested row, kit and side, a copy of the row with its limit eased
# by a relative 1e-3 must be caught, and so must a requested figure changed in the spec; a
# fixture line edited, a table row dropped and a row's figure changed must each be caught.
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top spec request.tcl]
source [file join $top spec spec.tcl]
package require sha256
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS request case $name" } else { incr ::nfail; puts "FAIL request case $name: $msg" }
}
proc same {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b { if {!($x == $y)} { return 0 } }
    return 1
}
proc rd {f} { set fh [open $f rb]; set t [read $fh]; close $fh; return $t }

# ---- the request's table
# The table lines of a markdown text: the first run of '|' lines after the heading
# '## The specification table'.
proc table_lines {text} {
    set on 0; set lines {}
    foreach l [split $text \n] {
        if {[string match "## The specification table*" $l]} { set on 1; continue }
        if {!$on} continue
        if {[string match |* $l]} { lappend lines $l } elseif {[llength $lines]} break
    }
    return $lines
}
# Figures of a limit text, in the form of the row's kind (a unit word scales the number before it).
proc parse_figure {text kind} {
    set scale {GHz 1e9 MHz 1e6 kHz 1e3 Hz 1 mW 1e-3 W 1 us 1e-6 ns 1e-9 ps 1e-12 s 1 V 1 % 1}
    set nums {}
    foreach {- n u} [regexp -all -inline {([0-9]+(?:\.[0-9]+)?)\s*(GHz|MHz|kHz|Hz|mW|W|us|ns|ps|s|V|%)?} $text] {
        lappend nums [expr {$n * ($u eq "" ? 1 : [dict get $scale $u])}]
    }
    switch $kind {
        max     { if {![regexp {^at most } $text] || [llength $nums] != 1} { return {} }; return [list $nums] }
        spans   { if {![regexp { to } $text] || [llength $nums] != 2} { return {} }; return [list $nums] }
        within  {
            if {[regexp {^([0-9.]+) \+/- ([0-9.]+) %$} $text -> c d]} { return [list [list [expr {$c - $d}] [expr {$c + $d}]]] }
            if {[llength $nums] == 1} { return [list [list {*}$nums {*}$nums]] }
            return {}
        }
        nominal {
            # '<v> V (SKY130), <v> V (SG13G2)': one figure per kit, in the kits' order
            set kv [regexp -all -inline {([0-9.]+) V \((SKY130|SG13G2)\)} $text]
            if {[llength $kv] != 6} { return {} }
            return [list [lindex $kv 1] [lindex $kv 4]]
        }
        min     { if {$text eq "covers the 3-sigma Monte Carlo spread"} { return [list 1] }; return {} }
    }
    return {}
}
# Problems of the requested rows (a copy of the request array's row entries) against table lines.
proc table_problems {rows tlines} {
    set p {}
    set cells {}
    foreach l [lrange $tlines 2 end] {
        set c [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
        dict set cells [lindex $c 0] [lindex $c 1]
    }
    set labels {}
    foreach id $::request(rows) {
        set r [dict get $rows $id]
        set lab [dict get $r label]; lappend labels $lab
        if {![dict exists $cells $lab]} { lappend p "$id: no table row '$lab'"; continue }
        if {[dict get $cells $lab] ne [dict get $r text]} { lappend p "$id: text '[dict get $r text]', the table's '[dict get $cells $lab]'"; continue }
        set kind [dict get $r kind]
        set f [parse_figure [dict get $r text] $kind]
        if {![llength $f]} { lappend p "$id: limit text '[dict get $r text]' not understood as $kind"; continue }
        set want [expr {$kind eq "nominal" ? [list [dict get $r sky130] [dict get $r sg13g2]] : [list [dict get $r sky130]]}]
        if {$kind ne "nominal" && ![same [dict get $r sky130] [dict get $r sg13g2]]} { lappend p "$id: the table gives one figure for both kits" }
        # (the text's figure scaled by its unit: equal within a rounding of the scaling)
        foreach a $f b $want {
            set eq [expr {[llength $a] == [llength $b]}]
            foreach x $a y $b { if {$eq && !(abs($x - $y) <= 1e-9 * abs($y))} { set eq 0 } }
            if {!$eq} { lappend p "$id: figure $b, the table's text gives $a" }
        }
    }
    dict for {lab -} $cells { if {$lab ni $labels} { lappend p "table row '$lab' is no requested row" } }
    return $p
}
set rowsd [dict create]
foreach id $request(rows) { dict set rowsd $id $request(row,$id) }
set fix [file join $top $request(table_fixture)]
set ftext [expr {[file exists $fix] ? [rd $fix] : ""}]
ok table_fixture [expr {$ftext ne "" && [sha2::sha256 -hex $ftext] eq $request(table_sha256)}] \
    "$request(table_fixture): [expr {$ftext eq {} ? {missing} : "sha256 [sha2::sha256 -hex $ftext], spec/request.tcl records $request(table_sha256)"}]"
set flines [split [string trimright $ftext \n] \n]
set rf [file normalize [file join $top .. shared notes request.md]]
if {![file exists $rf]} {
    ok table_request 0 "no request file $rf (CI runs with ../shared beside the clone)"
} else {
    set rlines [table_lines [rd $rf]]
    ok table_request [expr {$rlines eq $flines}] "the table of ../shared/notes/request.md differs from the fixture:\n[join $rlines \n]"
}
set probs [table_problems $rowsd $flines]
ok table_rows [expr {![llength $probs]}] [join $probs "; "]
# planted: an edited fixture line, a dropped table row, a changed figure, each must be caught
set edited [lreplace $flines 5 5 [string map {{at most 4 mW} {at most 5 mW}} [lindex $flines 5]]]
ok planted_fixture_edit [expr {[llength [table_problems $rowsd $edited]] > 0 && [sha2::sha256 -hex "[join $edited \n]\n"] ne $request(table_sha256)}] "an edited table line passed"
ok planted_row_dropped [expr {[llength [table_problems $rowsd [lreplace $flines 6 6]]] > 0}] "a dropped table row passed"
set r2 [dict replace $rowsd power [dict replace [dict get $rowsd power] sky130 5e-3 sg13g2 5e-3]]
ok planted_figure_changed [expr {[llength [table_problems $r2 $flines]] > 0}] "a changed requested figure passed"
set r3 [dict replace $rowsd duty [dict replace [dict get $rowsd duty] sky130 {47 53} sg13g2 {47 53}]]
ok planted_window_changed [expr {[llength [table_problems $r3 $flines]] > 0}] "a widened requested window passed"

# Problems of one spec row (a dict) against the requested row.
proc row_problems {id r} {
    global request
    set b $request(row,$id)
    set kind [dict get $b kind]
    set p {}
    set want [expr {$kind eq "nominal" ? "within" : $kind}]
    if {[dict get $r kind] ne $want} { lappend p "$id: kind [dict get $r kind], the request's is $want" }
    if {[dict get $r reason] ne ""} { lappend p "$id: revised ([dict get $r reason])" }
    foreach kit $request(kits) {
        set bf [dict get $b $kit]
        set bs [expr {$kind eq "nominal" ? [list $bf $bf] : $bf}]
        if {![dict exists $r requested,$kit] || ![same [dict get $r requested,$kit] $bs]} { lappend p "$id $kit: requested figure [expr {[dict exists $r requested,$kit] ? [dict get $r requested,$kit] : {none}}] in the spec, the request's is $bs" }
        set lim [dict get $r limit,$kit]
        switch $kind {
            max     { if {!($lim <= $bf)} { lappend p "$id $kit: limit $lim eased past the requested max $bf" } }
            min     { if {!($lim >= $bf)} { lappend p "$id $kit: limit $lim eased past the requested min $bf" } }
            within  { lassign $lim lo hi; lassign $bf blo bhi
                      if {!($lo >= $blo && $hi <= $bhi)} { lappend p "$id $kit: window $lim wider than the requested $bf" } }
            spans   { lassign $lim lo hi; lassign $bf blo bhi
                      if {!($lo <= $blo && $hi >= $bhi)} { lappend p "$id $kit: span $lim narrower than the requested $bf" } }
            nominal { lassign $lim lo hi
                      if {!($lo <= $bf && $hi >= $bf)} { lappend p "$id $kit: supply range $lim leaves out the nominal $bf" } }
        }
    }
    return $p
}

# ---- the spec as committed
set probs {}
foreach id $request(rows) {
    if {![info exists spec($id)]} { lappend probs "$id: no spec row"; continue }
    lappend probs {*}[row_problems $id $spec($id)]
}
foreach id $spec(rows) { if {$id ni $request(rows)} { lappend probs "$id: a spec row among the request's that the request does not have" } }
ok rows [expr {![llength $probs]}] [join $probs "; "]

# cells and faults mapped to what exists
set probs {}
foreach id $request(cells) {
    if {![dict exists $spec(cells) $id]} { lappend probs "cell $id: not mapped"; continue }
    foreach c [dict get $spec(cells) $id] {
        foreach kit $request(kits) {
            if {$c eq "pll"} { set f [file join $top layout $kit pll_place.tcl] } else { set f [file join $top layout $kit $c.tcl] }
            if {![file exists $f]} { lappend probs "cell $id -> $c: no [file tail $f] for $kit" }
        }
    }
}
set fh [open [file join $top bench faults run.tcl]]; set nf [read $fh]; close $fh
set lf ""
foreach t {table.tcl table_pll.tcl} { set fh [open [file join $top signoff faults $t]]; append lf [read $fh]; close $fh }
foreach id $request(faults) {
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
# benches and later releases: mapped to spec rows (a later release may map to none: not built)
foreach id $request(benches) {
    if {![dict exists $spec(benches) $id] || ![llength [dict get $spec(benches) $id]]} { lappend probs "bench $id: not mapped"; continue }
    foreach r [dict get $spec(benches) $id] { if {![info exists spec($r)]} { lappend probs "bench $id -> $r: no such row" } }
}
foreach id $request(later) { if {![dict exists $spec(later) $id]} { lappend probs "later release $id: not mapped" } }
ok mapping [expr {![llength $probs]}] [join $probs "; "]

# the hand analysis sizes the design for the specification's limits (its sys array repeats them)
set i [interp create]
$i eval [list set argv0 none]
$i eval [list source [file join $top analysis pll.tcl]]
set probs {}
foreach {k row kit} {mm_limit mismatch sky130 spo_limit spo sky130 lock_limit lock sky130 p_limit power sky130} {
    foreach kit $request(kits) {
        set a [$i eval [list set sys($k)]]
        if {!($a == [dict get $spec($row) limit,$kit])} { lappend probs "analysis sys($k) $a, spec $row $kit [dict get $spec($row) limit,$kit]" }
    }
}
foreach {k i0} {fvco_min 0 fvco_max 1} {
    foreach kit $request(kits) {
        set a [$i eval [list set sys($k)]]
        if {!($a == [lindex [dict get $spec(vco_range) limit,$kit] $i0])} { lappend probs "analysis sys($k) $a, spec vco_range $kit [dict get $spec(vco_range) limit,$kit]" }
    }
}
if {!([$i eval {set sys(fref)}] == [lindex [dict get $spec(reference) limit,sky130] 0])} { lappend probs "analysis sys(fref) differs from the reference row" }
interp delete $i
ok analysis_limits [expr {![llength $probs]}] [join $probs "; "]

# ---- planted: each row, kit and side eased by 1e-3 must be caught
set planted 0; set missed {}
foreach id $request(rows) {
    set r $spec($id)
    set kind [dict get $request(row,$id) kind]
    foreach kit $request(kits) {
        set lim [dict get $r limit,$kit]
        set bf [dict get $request(row,$id) $kit]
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
        # the requested figure in the spec changed with the limit (both eased together)
        incr planted
        set v [lindex $variants 0]
        set bv [expr {$kind eq "nominal" ? [list [expr {$bf*1.001}] [expr {$bf*1.001}]] : $v}]
        if {![llength [row_problems $id [dict replace $r limit,$kit $v requested,$kit $bv]]]} { lappend missed "$id $kit requested+limit $v" }
    }
}
ok eased_caught [expr {![llength $missed]}] "[llength $missed] of $planted eased copies passed: [join $missed {; }]"
# and a revision reason alone is caught
ok revision_caught [expr {[llength [row_problems spo [dict replace $spec(spo) reason "eased"]]] > 0}] "a revised row passed"

puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
