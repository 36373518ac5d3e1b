#!/usr/bin/env tclsh
# Holds measured figures against spec/spec.tcl.
# Usage: tclsh check/check.tcl [-build DIR] [-kits "sky130 sg13g2"] [-corners "tt ss ff"]
#                              [-rows "row ..."] [-spec FILE]
# Reads build/<kit>/<corner>/<bench>.meas (one 'name value' per line). Prints
#   CHECK <kit> <corner> <row> measured=<v> limit=<v> requested=<v|-> PASS|FAIL
# (requested: the request's own figure for its nine rows, '-' for a design row)
# then 'N passed, N failed'; exits 1 on any FAIL. A row measured at some corners only (spec
# 'corners') is printed n/a at the others and not counted. A missing, empty, garbled or duplicated
# measurement is a FAIL that names the file.
# Sourced by check/datasheet.tcl for check_row and fmt (the main part runs only as a script).
set check_dir [file dirname [file normalize [info script]]]
# defaults for the options a sourcing script has not set (check/unmet.tcl sets -spec first: an
# 'array set' of every default here overwrote it, and unmet.tcl -spec read the tree's spec
# whatever it was given; tests/unmet_cases.tcl, spec_missing)
foreach {k v} [list -build [file join $check_dir .. build] -kits {sky130 sg13g2} \
                   -corners {tt ss ff} -rows {} -spec [file join $check_dir .. spec spec.tcl]] {
    if {![info exists opt($k)]} { set opt($k) $v }
}
set check_main [expr {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]}]
if {$check_main} {
    foreach {k v} $argv {
        if {![info exists opt($k)]} { puts stderr "check.tcl: unknown option $k"; exit 2 }
        set opt($k) $v
    }
}
source $opt(-spec)
if {$opt(-rows) eq ""} { set opt(-rows) $spec(rows) }

# Reads one .meas file into a dict; returns {ok dict} or {err message}.
proc read_meas {file} {
    if {![file exists $file]} { return [list err "missing $file"] }
    set fh [open $file]; set text [read $fh]; close $fh
    set d [dict create]
    set n 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2} { return [list err "garbled line '$line' in $file"] }
        lassign $line k v
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            return [list err "non-numeric value '$v' for $k in $file"]
        }
        if {[dict exists $d $k]} { return [list err "duplicate $k in $file"] }
        dict set d $k $v
        incr n
    }
    if {$n == 0} { return [list err "empty $file"] }
    return [list ok $d]
}

# Engineering notation: 1.2e-12 -> 1.2p.
proc fmt {v} {
    if {$v == 0} { return 0 }
    foreach {e p} {12 T 9 G 6 M 3 k 0 {} -3 m -6 u -9 n -12 p -15 f} {
        if {abs($v) >= 10.0**$e * 0.9999999} { return "[format %.5g [expr {$v / 10.0**$e}]]$p" }
    }
    return [format %.4g $v]
}

# The file a bench's figures are read from (check/unmet.tcl and check/datasheet.tcl replace it
# to read committed results, extracted views and fresh results only).
proc meas_file {kit corner bench} {
    global opt
    file join $opt(-build) $kit $corner $bench.meas
}
set cache [dict create]
proc meas_value {kit corner ref} {
    global opt cache
    if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} $ref -> bench name]} { error "bad meas ref $ref" }
    set f [meas_file $kit $corner $bench]
    if {![dict exists $cache $f]} { dict set cache $f [read_meas $f] }
    lassign [dict get $cache $f] status d
    if {$status ne "ok"} { return [list err $d] }
    if {![dict exists $d $name]} { return [list err "no '$name' in $f"] }
    return [list ok [dict get $d $name]]
}

# Judges one row; returns {PASS|FAIL measured-text message}.
proc judge {kind vals lim} {
    set pass 1
    switch $kind {
        max    { foreach v $vals { if {!($v <= $lim)} { set pass 0 } } }
        min    { foreach v $vals { if {!($v >= $lim)} { set pass 0 } } }
        within { lassign $lim lo hi
                 foreach v $vals { if {!($v >= $lo && $v <= $hi)} { set pass 0 } } }
        spans  { lassign $lim lo hi
                 if {[llength $vals] != 2} { error "spans needs two values" }
                 lassign $vals a b
                 if {!($a <= $lo && $b >= $hi)} { set pass 0 } }
        default { error "unknown kind $kind" }
    }
    return [expr {$pass ? "PASS" : "FAIL"}]
}

proc limit_text {kind lim} {
    switch $kind {
        max    { return "<=[fmt $lim]" }
        min    { return ">=[fmt $lim]" }
        within { lassign $lim lo hi
                 if {$lo == $hi} { return "=[fmt $lo]" }
                 return "[fmt $lo]..[fmt $hi]" }
        spans  { return "covers:[fmt [lindex $lim 0]]..[fmt [lindex $lim 1]]" }
    }
}

# Holds one row at one kit and corner; returns a dict: verdict vals errs kind unit lim
# requested reason short.
# A row may name a cross-check, 'cross {<bench>.<name> <reltol>}': a figure of another method
# that every measured value must agree with within reltol (relative), or the row fails.
# A Monte Carlo row names its run count, 'runs {<bench>.<name> <n>}': a result of fewer runs
# gives no figure (the row fails here; 'short' is set, and the unmet list reads it as not
# measured).
# view: the figures a row reads in that view (spec_row: the extracted view's vco_range and duty
# read bench/pll_tuning.spice; every other row reads the same benches in both views).
proc check_row {kit corner row {view schematic}} {
    global spec
    if {![info exists spec($row)]} { error "no row '$row' in spec" }
    set r [spec_row $row $view]
    set kind [dict get $r kind]
    set lim [dict get $r limit,$kit]
    set vals {}; set errs {}
    foreach ref [dict get $r meas] {
        lassign [meas_value $kit $corner $ref] st v
        if {$st eq "ok"} { lappend vals $v } else { lappend errs $v }
    }
    set short 0; set n {}
    if {[dict exists $r runs] && ![llength $errs]} {
        lassign [dict get $r runs] nref nmin
        lassign [meas_value $kit $corner $nref] st n
        if {$st ne "ok"} {
            lappend errs "run count: $n"
        } elseif {!($n >= $nmin)} {
            set short 1
            lappend errs "Monte Carlo of [fmt $n] runs: the row needs at least $nmin"
            set vals {}
        }
    }
    if {[dict exists $r cross] && ![llength $errs]} {
        lassign [dict get $r cross] xref xtol
        lassign [meas_value $kit $corner $xref] st x
        if {$st ne "ok"} {
            lappend errs "cross-check: $x"
        } else {
            foreach v $vals {
                if {!(abs($v - $x) <= $xtol * abs($v))} {
                    lappend errs "cross-check: $xref = [fmt $x] differs from [fmt $v] by more than [fmt [expr {100.0*$xtol}]] %"
                }
            }
        }
    }
    set verdict [expr {[llength $errs] ? "FAIL" : [judge $kind $vals $lim]}]
    set req [expr {[dict exists $r requested,$kit] ? [dict get $r requested,$kit] : {}}]
    dict create verdict $verdict vals $vals errs $errs kind $kind unit [dict get $r unit] \
        lim $lim requested $req reason [dict get $r reason] short $short runs $n
}

if {!$check_main} return
set npass 0; set nfail 0
foreach kit $opt(-kits) {
    foreach corner $opt(-corners) {
        foreach row $opt(-rows) {
            # a row measured at some corners only (the Monte Carlo at tt) is not judged elsewhere
            if {[dict exists $spec($row) corners] && $corner ni [dict get $spec($row) corners]} {
                puts "CHECK $kit $corner $row n/a (measured at [join [dict get $spec($row) corners] {, }] only)"
                continue
            }
            if {[catch {check_row $kit $corner $row} c]} { puts stderr "check.tcl: $c"; exit 2 }
            set unit [dict get $c unit]
            set kind [dict get $c kind]
            set mtext [expr {![llength [dict get $c vals]] ? "none" : [join [lmap v [dict get $c vals] {string cat [fmt $v] $unit}] ,]}]
            set req [dict get $c requested]
            set rtext [expr {$req eq {} ? "-" : "[limit_text $kind $req]$unit"}]
            set line "CHECK $kit $corner $row measured=$mtext limit=[limit_text $kind [dict get $c lim]]$unit requested=$rtext [dict get $c verdict]"
            if {[dict get $c reason] ne ""} { append line "  (revised: [dict get $c reason])" }
            puts $line
            foreach e [dict get $c errs] { puts "  -> $e" }
            if {[dict get $c verdict] eq "PASS"} { incr npass } else { incr nfail }
        }
    }
}
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
