#!/usr/bin/env tclsh
# The rows over the PVT matrix (issue 26): every row of spec_pvt_rows (spec/spec.tcl: the rows
# that read only benches of spec(pvt,benches)) at every point of spec(pvt), and the worst point
# of each row. A point's figures come from its first FRESH result (check/prov.tcl): this run's
# <build>/<kit>/<point>/<bench>.meas, else the committed results/<kit>/<point>/schematic/.
# Prints, per kit:
#   PVT <kit> <point> <row> measured=<v> limit=<v> PASS|FAIL            (a figure)
#   PVT <kit> <point> <row> not-measured|stale <why>                   (no fresh figure)
#   WORST <kit> <row> <figure> at <point> margin=<m> measured=<n>/<N> failing=<k>
# The worst point is the one of least margin (check/reduce.tcl: margin of each point, then
# 'reduce min' over the points, the tested routine). A failing point is no error here: it is an
# unmet item, which check/unmet.tcl lists and holds against spec/unmet.tcl. A point without a
# fresh figure IS an error (the run did not give it): exit 1, as for a result that does not read.
# -benches "<bench> ...": only the rows whose benches are all among these (CI: bias, vco_tuning).
# Sourced by check/datasheet.tcl for pvt_worst (the main part runs only as a script).
# Usage: tclsh check/pvt.tcl [-kits "sky130 sg13g2"] [-benches "..."] [-build DIR] [-results DIR]
set pvt_dir [file dirname [file normalize [info script]]]
set pvt_main [expr {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]}]
source [file join $pvt_dir check.tcl]
source [file join $pvt_dir prov.tcl]
source [file join $pvt_dir reduce.tcl]

# The rows judged over the matrix, those of the given benches only (all: spec(pvt,benches)).
proc pvt_rows {{benches {}}} {
    global spec
    if {![llength $benches]} { set benches $spec(pvt,benches) }
    lmap row [spec_pvt_rows] {
        set ok 1
        foreach m [dict get [spec_row $row] meas] { if {[lindex [split $m .] 0] ni $benches} { set ok 0 } }
        if {$ok} { set row } else { continue }
    }
}

# The first fresh result of a bench at a point among the folders given ({} and its state when
# none is fresh: stale, or none).
proc pvt_pick {dirs kit point bench} {
    set st none
    foreach d $dirs {
        set f [file join {*}[string map [list %K $kit %P $point] $d] $bench.meas]
        set s [prov_state $f schematic]
        if {$s eq "fresh"} { return [list fresh $f] }
        if {$s in {stale unstamped foreign} && $st eq "none"} { set st stale }
    }
    list $st {}
}
# One row at one point: dict state (fresh|stale|none|unreadable: why) and, when fresh, the
# check_row dict.
proc pvt_judge {dirs kit point row} {
    global pvt_pick_file
    set st fresh
    array unset pvt_pick_file
    foreach m [dict get [spec_row $row] meas] {
        set b [lindex [split $m .] 0]
        lassign [pvt_pick $dirs $kit $point $b] s f
        if {$s ne "fresh"} { set st [expr {$st eq "none" || $s eq "none" ? "none" : "stale"}]; continue }
        # a result that does not read is no figure of the point
        lassign [read_meas $f] rs rd
        if {$rs ne "ok"} { return [dict create state unreadable why $rd] }
        set pvt_pick_file($kit,$point,$b) $f
    }
    if {$st ne "fresh"} { return [dict create state $st] }
    dict create state fresh c [check_row $kit $point $row]
}
proc meas_file {kit corner bench} {
    global pvt_pick_file
    if {[info exists pvt_pick_file($kit,$corner,$bench)]} { return $pvt_pick_file($kit,$corner,$bench) }
    return /nonexistent/$bench.meas
}

# The worst point of a row over the matrix: dict row, n (points), measured, failing, and (when
# any point has a figure) vals, point, margin, verdict, unit; per point the judged dicts in
# 'points' (point -> dict state ?c?).
proc pvt_worst {dirs kit row} {
    global spec
    set pts [dict create]; set margins {}; set mpts {}; set nfail 0
    foreach p $spec(pvt) {
        set j [pvt_judge $dirs $kit $p $row]
        dict set pts $p $j
        if {[dict get $j state] ne "fresh"} continue
        set c [dict get $j c]
        if {[dict get $c verdict] ne "PASS"} { incr nfail }
        if {![llength [dict get $c vals]] || [llength [dict get $c errs]]} {
            # no figure (a missing item, a Monte Carlo of too few runs): worst of all
            lappend margins -1e9; lappend mpts $p; continue
        }
        lappend margins [margin [dict get $c kind] [dict get $c vals] [dict get $c lim]]
        lappend mpts $p
    }
    set out [dict create row $row n [llength $spec(pvt)] measured [llength $mpts] failing $nfail points $pts]
    if {[llength $margins]} {
        lassign [reduce min $margins] m i
        set p [lindex $mpts $i]
        set c [dict get $pts $p c]
        dict set out point $p
        dict set out margin $m
        dict set out vals [dict get $c vals]
        dict set out unit [dict get $c unit]
        dict set out verdict [dict get $c verdict]
        dict set out errs [dict get $c errs]
    }
    return $out
}

if {!$pvt_main} return
set top [file normalize [file join $pvt_dir ..]]
array set popt [list -kits {sky130 sg13g2} -benches {} -build [file join $top build] -results [file join $top results]]
foreach {k v} $argv {
    if {![info exists popt($k)]} { puts stderr "pvt.tcl: unknown option $k"; exit 2 }
    set popt($k) $v
}
foreach b $popt(-benches) { if {$b ni $spec(pvt,benches)} { puts stderr "pvt.tcl: $b is no bench of the matrix (spec(pvt,benches))"; exit 2 } }
set dirs [list [list [file normalize $popt(-build)] %K %P] [list [file normalize $popt(-results)] %K %P schematic]]
prov_prefetch [glob -nocomplain [file join [file normalize $popt(-build)] * * *.meas] [file join [file normalize $popt(-results)] * * schematic *.meas]]
set rows [pvt_rows $popt(-benches)]
if {![llength $rows]} { puts stderr "pvt.tcl: no row reads only the benches {$popt(-benches)}"; exit 2 }
set missing 0; set nfig 0; set nfailing 0
foreach kit $popt(-kits) {
    foreach row $rows {
        set w [pvt_worst $dirs $kit $row]
        dict for {p j} [dict get $w points] {
            if {[dict get $j state] eq "unreadable"} {
                incr missing
                puts "PVT $kit $p $row unreadable ([dict get $j why])"
                continue
            }
            if {[dict get $j state] ne "fresh"} {
                incr missing
                puts "PVT $kit $p $row [dict get {none not-measured stale stale} [dict get $j state]] (no fresh result of [join [lsort -unique [lmap m [dict get [spec_row $row] meas] {lindex [split $m .] 0}]] {, }])"
                continue
            }
            set c [dict get $j c]
            set u [dict get $c unit]
            set mt [expr {[llength [dict get $c vals]] ? [join [lmap v [dict get $c vals] {string cat [fmt $v] $u}] ,] : "none"}]
            puts "PVT $kit $p $row measured=$mt limit=[limit_text [dict get $c kind] [dict get $c lim]]$u [dict get $c verdict]"
            foreach e [dict get $c errs] { puts "  -> $e" }
            incr nfig
            if {[dict get $c verdict] ne "PASS"} { incr nfailing }
        }
        if {[dict exists $w point]} {
            set u [dict get $w unit]
            puts [format "WORST %s %s %s at %s margin=%+.1f%% measured=%d/%d failing=%d" $kit $row \
                [join [lmap v [dict get $w vals] {string cat [fmt $v] $u}] ,] [dict get $w point] \
                [expr {100.0*[dict get $w margin]}] [dict get $w measured] [dict get $w n] [dict get $w failing]]
        } else {
            puts "WORST $kit $row none measured=0/[dict get $w n]"
        }
    }
}
puts "pvt: $nfig figure(s), $nfailing failing (unmet items: make unmet), $missing point(s) without a fresh, readable result"
exit [expr {$missing ? 1 : 0}]
