#!/usr/bin/env tclsh
# The CI short form of the extracted whole-PLL tuning bench (issue 14), after 'make KIT=<kit>
# CORNERS=tt pex-tuning' in the kit's layout chain (bench/pll_tuning.spice on this build's R+C
# extraction, build/<kit>/pex/pll.spice: the bottom and the top of the tt control range):
#   short_result   build/pex/<kit>/tt/pll_tuning.meas is there, stamped view=extracted, short
#                  form, fresh (its inputs' hash is today's), and clk gave its count at both ends
#   committed      the committed full form results/<kit>/tt/extracted/pll_tuning.meas (the
#                  figures the extracted rows read, 'make MODE=full KIT=<kit> pex-tuning; make
#                  results') is there and fresh: stale means the layout, the extraction or the
#                  bench changed since it was made, and the committed figures are history
#   spread         the committed spread of the short form over the netlist's line order
#                  (results/<kit>/tt/extracted/pll_tuning.short.spread, check/spread.tcl: make
#                  pex-spread KIT=<kit> CORNERS=tt, make results) is there, fresh and of the
#                  short form (a compared figure it does not give fails same_points)
#   same_points    the short form's points are the full form's first three, run first in both
#                  forms by one procedure (bench/pll_tuning.spice: p0, p7, rail): every per-point
#                  figure of them (control voltage, frequency, duty, power, periods counted, VCO
#                  output frequency, the clock's follow ratio, the feedback divider's edges, the
#                  time step) agrees with the
#                  committed full form's within its tolerance: three times the figure's recorded
#                  spread over the line orders, and never under the floor below (the canonical
#                  netlist is the same file in every build but for a capacitor value that
#                  rounds the other way at its fourth digit: signoff/pex.tcl)
# and, fed to the same checks, the committed full form removed and a copy with a figure garbled
# (each must fail committed), a copy of the short result with its top frequency 1 % off
# (must fail same_points), one with the top frequency just past its tolerance above and one
# just below (each must fail), one just inside (must pass), a copy stamped with another hash
# (must fail short_result), a spread file without the top frequency (must fail spread), a copy
# without fbc_p7 and one whose bottom point counted the whole window without fbc_p0 (each must
# fail same_points: fbc_<point> may be absent from both forms only where neither counted the
# bench's whole window, ncmax periods).
# Each failure names the file and the figure. Usage: tclsh tests/pex_tuning_cases.tcl <kit>
set top [file normalize [file join [file dirname [info script]] ..]]
set kit [lindex $argv 0]
if {$kit eq ""} { puts stderr "usage: pex_tuning_cases.tcl <kit>"; exit 2 }
source [file join $top check prov.tcl]
source [file join $top check check.tcl]
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS pex_tuning case $::kit $name" } else { incr ::nfail; puts "FAIL pex_tuning case $::kit $name: $msg" }
}
set short [file join $top build pex $kit tt pll_tuning.meas]
set full [prov_result_file [file join $top results] $kit tt extracted pll_tuning]
set spreadf [file join [file dirname $full] pll_tuning.short.spread]
set items {vctl f duty p n fv follow fbc tmax}
set pts {p0 p7 rail}
# the least tolerance: see the header (floor of the spread-based tolerance)
set tolfloor 1e-4
# the bench's whole count of clock periods (bench/pll_tuning.spice, 'let ncmax = ...'): fbc_<point>
# is written only where it was reached
set ncmax {}
set fh [open [file join $top bench pll_tuning.spice]]
foreach l [split [read $fh] \n] { if {[regexp {^let ncmax = (\d+)\s*$} $l -> v]} { set ncmax $v } }
close $fh
if {$ncmax eq ""} { puts stderr "pex_tuning_cases.tcl: no 'let ncmax = <n>' in bench/pll_tuning.spice"; exit 2 }

# problems of a short-form result: {} when it is a fresh short extracted result with both ends counted
proc short_problems {f} {
    if {![file exists $f]} { return [list "no $f (make KIT=$::kit CORNERS=tt pex-tuning)"] }
    set h [prov_header $f]
    set p {}
    foreach {k v} {view extracted mode short bench pll_tuning} {
        if {![dict exists $h $k] || [dict get $h $k] ne $v} { lappend p "$f: $k is not $v" }
    }
    if {[prov_state $f extracted] ne "fresh"} { lappend p "$f: [prov_state $f extracted], not fresh" }
    lassign [read_meas $f] st d
    if {$st ne "ok"} { lappend p $d; return $p }
    foreach i {p0 p7} {
        if {![dict exists $d clk_ok_$i] || [dict get $d clk_ok_$i] != 1} { lappend p "$f: clk gave no count at point $i" }
    }
    return $p
}
# The tolerance of each compared figure from a spread file: {problems tol-dict}
proc spread_tols {f} {
    if {![file exists $f]} { return [list [list "no spread file $f (make pex-spread KIT=$::kit CORNERS=tt, make results)"] {}] }
    set h [prov_header $f]
    set p {}
    foreach {k v} {view extracted mode short bench pll_tuning} {
        if {![dict exists $h $k] || [dict get $h $k] ne $v} { lappend p "$f: $k is not $v" }
    }
    if {[prov_state $f extracted] ne "fresh"} { lappend p "$f: [prov_state $f extracted], not fresh" }
    set sp [dict create]
    set fh [open $f]
    while {[gets $fh l] >= 0} {
        if {[string index $l 0] eq "#" || [string trim $l] eq ""} continue
        if {[llength $l] != 5} { lappend p "$f: unreadable line '$l'"; continue }
        lassign $l n c lo hi s
        if {![string is double -strict $s]} { lappend p "$f: $n has no spread ($s)"; continue }
        dict set sp $n $s
    }
    close $fh
    set tol [dict create]
    dict for {k v} $sp { dict set tol $k [expr {max(3.0 * $v, $::tolfloor)}] }
    list $p $tol
}
# figures of the short form's points that differ between two results by more than their
# tolerance, or are in one only
proc point_problems {fs ff tol} {
    lassign [read_meas $fs] s1 d1; lassign [read_meas $ff] s2 d2
    if {$s1 ne "ok" || $s2 ne "ok"} { return [list "unreadable: $d1 $d2"] }
    set p {}
    foreach i $::pts {
        foreach n $::items {
            set k ${n}_$i
            if {[dict exists $d1 $k] != [dict exists $d2 $k]} { lappend p "$k in one of [file tail $fs] (short) and $ff (full) only"; continue }
            # the bench writes fbc_<point> only where it counted its whole ncmax clock periods
            # (the feedback divider's edges over that window): absent from both forms at a point
            # where both counted fewer (the bottom point), it is not a figure of that point
            if {$n eq "fbc" && ![dict exists $d1 $k] && [dict exists $d1 n_$i] && [dict exists $d2 n_$i]
                && [string is double -strict [dict get $d1 n_$i]] && [string is double -strict [dict get $d2 n_$i]]
                && [dict get $d1 n_$i] < $::ncmax && [dict get $d2 n_$i] < $::ncmax} {
                if {![info exists ::noted($k)]} { set ::noted($k) 1; puts "NOTE $k not compared: neither form counted $::ncmax clock periods at $i (n_$i [dict get $d1 n_$i] and [dict get $d2 n_$i]), so the bench gives no fbc there" }
                continue
            }
            if {![dict exists $d1 $k]} { lappend p "$k in neither [file tail $fs] (short) nor $ff (full): not compared"; continue }
            set a [dict get $d1 $k]; set b [dict get $d2 $k]
            if {![dict exists $tol $k]} { lappend p "$k: no recorded spread (no tolerance)"; continue }
            set t [dict get $tol $k]
            if {!($a == $b || abs($a - $b) <= $t * max(abs($a), abs($b)))} { lappend p "$k: short $a, committed full $b (tolerance $t)" }
        }
    }
    return $p
}

set sp [short_problems $short]
ok short_result [expr {![llength $sp]}] [join $sp {; }]
# problems of the committed full form: {} when it is there, readable, full and fresh
proc full_problems {f} {
    if {![file exists $f]} { return [list "no committed full form $f"] }
    set cp {}
    set h [prov_header $f]
    if {![dict exists $h mode] || [dict get $h mode] ne "full"} { lappend cp "$f is not stamped as the full form" }
    if {[prov_state $f extracted] ne "fresh"} { lappend cp "$f is [prov_state $f extracted]: make MODE=full KIT=$::kit pex-tuning, make results, commit" }
    lassign [read_meas $f] st d
    if {$st ne "ok"} { lappend cp "$f: $d" }
    return $cp
}
set cp [full_problems $full]
ok committed [expr {![llength $cp]}] [join $cp {; }]
# planted: the committed full form removed, and a copy of it with a figure line garbled
set tmpf [exec mktemp -d]
ok planted_full_removed [expr {[llength [full_problems [file join $tmpf pll_tuning.meas]]] > 0}] "a missing committed full form passed"
if {[file exists $full]} {
    set fh [open $full]; set ft [read $fh]; close $fh
    set gf [file join $tmpf pll_tuning.meas]
    set fh [open $gf w]; puts -nonewline $fh [regsub -line {^(f_p7) \S+$} $ft {\1 1.2.3GHz}]; close $fh
    ok planted_full_garbled [expr {[llength [full_problems $gf]] > 0}] "a committed full form with f_p7 garbled passed"
} else {
    ok planted_full_garbled 0 "not run: no committed full form to garble"
}
file delete -force $tmpf
lassign [spread_tols $spreadf] tp tol
ok spread [expr {![llength $tp]}] [join $tp {; }]
if {![llength $sp] && ![llength $cp] && ![llength $tp]} {
    set pp [point_problems $short $full $tol]
    ok same_points [expr {![llength $pp]}] [join $pp {; }]
    # planted: the top frequency 1 % off; just past its tolerance above and below the committed
    # full form's, and just inside; a copy stamped with another hash; a spread without f_p7
    set tmp [exec mktemp -d]
    set fh [open $short]; set t [read $fh]; close $fh
    lassign [read_meas $full] - dfull
    set f7 [dict get $dfull f_p7]
    set t7 [dict get $tol f_p7]
    set d [file join $tmp pll_tuning.meas]
    foreach {case fac want} [list top_off 1.01 fail above [expr {1 + 1.001*$t7/(1 - 1.001*$t7)}] fail below [expr {1 - 1.001*$t7}] fail inside [expr {1 - 0.999*$t7}] pass] {
        set fh [open $d w]; puts -nonewline $fh [regsub -line {^f_p7 \S+$} $t "f_p7 [expr {$f7 * $fac}]"]; close $fh
        set hit [expr {[lsearch -glob [point_problems $d $full $tol] f_p7:*] >= 0}]
        ok planted_$case [expr {$want eq "fail" ? $hit : !$hit}] "a top frequency $fac times the committed one [expr {$want eq "fail" ? "passed" : "failed"}] (tolerance $t7)"
    }
    # a feedback-edge count missing at the top point, where the whole window was counted: must fail
    set fh [open $d w]; puts -nonewline $fh [regsub -line {^fbc_p7 \S+\n} $t {}]; close $fh
    ok planted_fbc_missing [expr {[lsearch -glob [point_problems $d $full $tol] fbc_p7*] >= 0}] "a short form without fbc_p7 (n_p7 = [dict get $dfull n_p7]) passed"
    # the bottom point's count raised to the whole window while fbc_p0 stays absent: must fail
    set fh [open $d w]; puts -nonewline $fh [regsub -line {^n_p0 \S+$} $t "n_p0 $ncmax"]; close $fh
    ok planted_fbc_counted [expr {[lsearch -glob [point_problems $d $full $tol] fbc_p0*] >= 0}] "a short form counting $ncmax periods at p0 without fbc_p0 passed"
    set fh [open $d w]; puts -nonewline $fh [regsub {sha256=[0-9a-f]+} $t sha256=0000]; close $fh
    ok planted_stale [expr {[lsearch -glob [short_problems $d] "*not fresh"] >= 0}] "a result of other inputs passed as fresh"
    set fh [open $spreadf]; set st [read $fh]; close $fh
    set ds [file join $tmp pll_tuning.short.spread]
    set fh [open $ds w]; puts -nonewline $fh [regsub -line -all {^f_p7 .*\n} $st {}]; close $fh
    lassign [spread_tols $ds] - tgap
    ok planted_spread_gap [expr {[lsearch -glob [point_problems $short $full $tgap] "f_p7: no recorded spread*"] >= 0}] "a spread file without f_p7 passed"
    file delete -force $tmp
} else {
    ok same_points 0 "not compared: the results above are missing or stale"
}
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
