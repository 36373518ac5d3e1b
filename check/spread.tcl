#!/usr/bin/env tclsh
# The numerical spread of the extracted tuning bench's figures (issue 35): how far each figure
# of bench/pll_tuning.spice moves when only the order of the lines of the extracted netlist
# changes. ngspice orders its matrix from the netlist, and another order takes another sequence
# of time steps; a figure that moves by more than its margin with the order alone is not
# measured to that precision (../shared/notes/extraction-repeatability.md).
# Reads the result on the canonical netlist (signoff/pex.tcl's form: build/<kit>/pex/pll.spice),
#   <build>/pex/<kit>/<corner>/pll_tuning.meas
# and the results of the same bench on copies of that netlist with their element lines in the
# order of seeds 1, 2, 3 (signoff/pex_shuffle.tcl; make pex-spread, run as the extracted view, in
# folders that make results never reads: as view 'other' the runner would also put the
# schematic's wiring loads on the nets, bench/run.tcl),
#   <build>/pexs<seed>/<kit>/<corner>/pll_tuning.meas
# and writes <build>/pex/<kit>/<corner>/pll_tuning.<short|full>.spread: the canonical result's provenance
# header (so that it is fresh or stale with that result, check/prov.tcl), then per figure of the
# canonical result
#   <figure> <canonical value> <least> <greatest> <spread>
# over the four orders, spread = (greatest - least) / |canonical| (the difference itself where
# the canonical value is 0). A figure that one order gives and another does not (a point whose
# clock was counted in one order only) is written with the spread 'missing' and fails the run
# (exit 1) after the file is written; so do a missing or unreadable result, a result of another
# form than asked, and one not stamped view=extracted. make results keeps the file beside the result
# (results/<kit>/<corner>/extracted/pll_tuning.<form>.spread); tests/pex_tuning_cases.tcl takes the
# CI comparison's tolerance from the committed short form's spread.
# Usage: tclsh check/spread.tcl <kit> <corner> <short|full> [-build DIR]
set here [file dirname [file normalize [info script]]]
set top [file normalize [file join $here ..]]
source [file join $here prov.tcl]
source [file join $here check.tcl]
source [file join $here reduce.tcl]
if {[llength $argv] < 3} { puts stderr "usage: spread.tcl <kit> <corner> <short|full> \[-build DIR\]"; exit 2 }
lassign $argv kit corner mode
array set opt [list -build [file join $top build]]
array set opt [lrange $argv 3 end]
if {$mode ni {short full}} { puts stderr "spread.tcl: form '$mode' is neither short nor full"; exit 2 }
set B [file normalize $opt(-build)]
if {$mode eq "full"} { set B [file join $B full] }
set seeds {1 2 3}
proc die {msg} { puts stderr "SPREAD $::kit $::corner $::mode FAIL: $msg"; exit 1 }

# one result: its header checked, its figures as a dict
proc load {f view} {
    if {![file exists $f]} { die "no result $f (make pex-spread KIT=$::kit CORNERS=$::corner MODE=$::mode)" }
    set h [prov_header $f]
    foreach {k v} [list bench pll_tuning kit $::kit corner $::corner mode $::mode view $view] {
        if {![dict exists $h $k] || [dict get $h $k] ne $v} { die "$f: $k is not $v" }
    }
    lassign [read_meas $f] st d
    if {$st ne "ok"} { die "$f: $d" }
    if {![dict size $d]} { die "$f: no figures" }
    return $d
}
set canon_f [file join $B pex $kit $corner pll_tuning.meas]
set canon [load $canon_f extracted]
set runs [list $canon]
foreach s $seeds { lappend runs [load [file join $B pexs$s $kit $corner pll_tuning.meas] extracted] }

# every figure of any order: the canonical one's first, then those only others give
set names [dict keys $canon]
foreach d [lrange $runs 1 end] { foreach n [dict keys $d] { if {$n ni $names} { lappend names $n } } }
set lines {}; set missing {}
foreach n $names {
    set vals {}; set absent {}
    foreach d $runs s [concat canonical $seeds] {
        if {[dict exists $d $n]} { lappend vals [dict get $d $n] } else { lappend absent $s }
    }
    if {[llength $absent]} {
        lappend lines "$n [expr {[dict exists $canon $n] ? [dict get $canon $n] : {-}}] - - missing"
        lappend missing "$n (not in: $absent)"
        continue
    }
    set lo [lindex [reduce min $vals] 0]; set hi [lindex [reduce max $vals] 0]
    set c [dict get $canon $n]
    set sp [expr {$c == 0 ? double($hi - $lo) : double($hi - $lo) / abs(double($c))}]
    lappend lines [format "%s %s %s %s %.3g" $n $c $lo $hi $sp]
}
# the canonical result's header: the spread is of that result, fresh or stale with it
set fh [open $canon_f]; set head {}
while {[gets $fh l] >= 0 && [string match "# *" $l]} { lappend head $l }
close $fh
set out [file join $B pex $kit $corner pll_tuning.$mode.spread]
set fh [open $out w]
puts $fh [join $head \n]
puts $fh "# spread over the line orders: the canonical netlist and seeds $seeds (signoff/pex_shuffle.tcl)"
puts $fh "# figure canonical least greatest spread"
puts $fh [join $lines \n]
close $fh
if {[llength $missing]} { die "figures not given by every order: [join $missing {; }] (written to $out)" }
puts "SPREAD $kit $corner $mode PASS [llength $lines] figures over [llength $runs] orders -> [prov_rel $out]"
