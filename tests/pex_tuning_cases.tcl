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
#   same_points    the short form's two points are the full form's ends, one procedure each: every
#                  per-point figure of points 0 and 7 (control voltage, frequency, duty, power,
#                  periods counted, VCO output frequency) agrees with the committed full form's
#                  within 5e-3 (the two runs differ in the points run before point 7: ngspice
#                  starts each point's Newton iterations from the last solution, so point 7's
#                  operating point comes by another path; measured on the SKY130 tt extraction of
#                  commit f134711: f 1.6e-3, duty 1.0e-3, power 2.1e-3 apart; point 0, run
#                  first in both forms, agreed exactly there)
# and, fed to the same checks, a copy of the short result with its top frequency 1 % off
# (must fail same_points) and a copy stamped with another hash (must fail short_result).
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
set items {vctl f duty p n fv}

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
    foreach i {0 7} {
        if {![dict exists $d clk_ok_p$i] || [dict get $d clk_ok_p$i] != 1} { lappend p "$f: clk gave no count at point $i" }
    }
    return $p
}
# figures of points 0 and 7 that differ between two results (5e-3), or are in one only
proc point_problems {fs ff} {
    lassign [read_meas $fs] s1 d1; lassign [read_meas $ff] s2 d2
    if {$s1 ne "ok" || $s2 ne "ok"} { return [list "unreadable: $d1 $d2"] }
    set p {}
    foreach i {0 7} {
        foreach n $::items {
            set k ${n}_p$i
            if {[dict exists $d1 $k] != [dict exists $d2 $k]} { lappend p "$k in one of [file tail $fs] (short) and $ff (full) only"; continue }
            if {![dict exists $d1 $k]} continue
            set a [dict get $d1 $k]; set b [dict get $d2 $k]
            if {!($a == $b || abs($a - $b) <= 5e-3 * max(abs($a), abs($b)))} { lappend p "$k: short $a, committed full $b" }
        }
    }
    return $p
}

set sp [short_problems $short]
ok short_result [expr {![llength $sp]}] [join $sp {; }]
set cp {}
if {![file exists $full]} {
    lappend cp "no committed full form $full"
} else {
    set h [prov_header $full]
    if {[dict get $h mode] ne "full"} { lappend cp "$full is the [dict get $h mode] form, not the full form" }
    if {[prov_state $full extracted] ne "fresh"} { lappend cp "$full is [prov_state $full extracted]: make MODE=full KIT=$kit pex-tuning, make results, commit" }
}
ok committed [expr {![llength $cp]}] [join $cp {; }]
if {![llength $sp] && ![llength $cp]} {
    set pp [point_problems $short $full]
    ok same_points [expr {![llength $pp]}] [join $pp {; }]
    # planted: the top frequency 1 % off, and a copy stamped with another hash
    set tmp [exec mktemp -d]
    set fh [open $short]; set t [read $fh]; close $fh
    regexp -line {^f_p7 (\S+)$} $t -> f7
    set d [file join $tmp pll_tuning.meas]
    set fh [open $d w]; puts -nonewline $fh [regsub -line {^f_p7 \S+$} $t "f_p7 [expr {$f7 * 1.01}]"]; close $fh
    ok planted_top_off [expr {[lsearch -glob [point_problems $d $full] f_p7:*] >= 0}] "a top frequency 1 % off passed"
    set fh [open $d w]; puts -nonewline $fh [regsub {sha256=[0-9a-f]+} $t sha256=0000]; close $fh
    ok planted_stale [expr {[lsearch -glob [short_problems $d] "*not fresh"] >= 0}] "a result of other inputs passed as fresh"
    file delete -force $tmp
} else {
    ok same_points 0 "not compared: the results above are missing or stale"
}
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
