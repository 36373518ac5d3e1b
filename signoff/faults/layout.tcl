#!/usr/bin/env tclsh
# Runs the planted layout faults of a fault table (default signoff/faults/table.tcl) for one kit:
# makes each faulty cell by script from the good cell, runs its checker and fails unless every
# fault is caught. Writes build/<kit>/faults/layout.res (one line per fault: cell kind args
# checker caught|MISSED|passed|FAILED what why faulty-cell) for the report and check/unmet.tcl
# (layout_<x>.res for a table table_<x>.tcl).
# Usage: tclsh signoff/faults/layout.tcl <kit> [-table file]
set here [file dirname [file normalize [info script]]]
set so [file dirname $here]
set top [file dirname $so]
lassign $argv kit
if {$kit eq ""} { puts stderr "usage: layout.tcl <kit> \[-table file\]"; exit 2 }
array set opt [list -table [file join $here table.tcl]]
array set opt [lrange $argv 1 end]

set faults {}
proc fault {cell kind fargs checker what args} {
    array set o [list -name $kind -make {} -expect {} -pass 0]
    array set o $args
    lappend ::faults [dict create cell $cell kind $kind args $fargs checker $checker what $what \
        name $o(-name) make $o(-make) expect $o(-expect) pass $o(-pass)]
}
source $opt(-table)
# Every line names the verdict it must trip (-expect), controls too (their PASS line): a checker
# that fails for another reason (a crash, a missing file, another error) is no catch. A DRC fault
# (checker drc, or a command running signoff/drc.tcl or the gallery checker
# signoff/faults/gallery.tcl) is caught only with a DRC line that FAILs as well, and its -expect
# names the rule; a DRC control must PASS with its DRC line PASS.
proc is_drc {d} {
    set c [dict get $d checker]
    expr {$c eq "drc" || [regexp {signoff/drc\.tcl|signoff/faults/gallery\.tcl} $c]}
}
foreach d $faults {
    if {[dict get $d expect] eq {}} {
        puts stderr "layout.tcl: fault [dict get $d cell] [dict get $d name] ([file tail $opt(-table)]: [dict get $d what]) has no -expect, the verdict it must trip"
        exit 2
    }
}

proc fill {tpl d kit} {
    string map [list %KIT% $kit %CELL% [dict get $d cell] %FCELL% [dict get $d cell]_[dict get $d name] \
        %ARGS% [dict get $d args]] $tpl
}
set seen {}
set caught 0; set missed 0
set res {}
foreach d $faults {
    set cell [dict get $d cell]; set kind [dict get $d kind]
    set fcell ${cell}_[dict get $d name]
    if {$fcell in $seen} { puts stderr "layout.tcl: two faults make $fcell (give one a -name)"; exit 2 }
    lappend seen $fcell
    set t0 [clock milliseconds]
    # make
    if {[dict get $d make] ne {}} {
        set mcmd [fill [dict get $d make] $d $kit]
    } elseif {$kind in {short open size space polyspace noport}} {
        set mcmd [list tclsh [file join $here make.tcl] $kit $cell $kind -as $fcell {*}[dict get $d args]]
    } else {
        puts stderr "layout.tcl: fault kind $kind of $cell needs -make"; exit 2
    }
    set ok 1
    if {[catch {exec {*}$mcmd 2>@1} mout]} {
        set ok 0
        set why "could not be made: [string trim $mout]"
    }
    # check
    if {$ok} {
        switch -- [dict get $d checker] {
            lvs { set ccmd [list tclsh [file join $so lvs.tcl] $kit $fcell -ref $cell] }
            drc { set ccmd [list tclsh [file join $so drc.tcl] $kit $fcell] }
            default { set ccmd [fill [dict get $d checker] $d $kit] }
        }
        set rc [catch {exec {*}$ccmd 2>@1} cout]
        set cout [regsub {\s*child process exited abnormally\s*$} $cout {}]
        set exp [dict get $d expect]
        set drc [is_drc $d]
        set last [lindex [split [string trim $cout] \n] end]
        set verdict [lsearch -inline -regexp [split $cout \n] "^DRC $kit \\S+ .*(PASS|FAIL) "]
        # the expected verdict is matched line by line (^ and $ at each line): one line of the
        # checker's output must say it
        set hit [regexp -line -indices -- $exp $cout m]
        if {$hit} {
            set a [lindex $m 0]
            set e [string first \n $cout $a]
            set line [string range $cout [expr {[string last \n $cout $a] + 1}] [expr {$e < 0 ? "end" : $e - 1}]]
            if {[string trim $line] ne [string trim $last]} { append last " \[matched: [string trim $line]\]" }
        }
        if {[dict get $d pass]} {
            # a control: the same making with nothing planted must pass its checker, by its
            # verdict line
            set ok [expr {!$rc && $hit}]
            set why [expr {$ok ? $last : (!$rc ? "control passed, but not with /$exp/: $last" : "control failed: $last")}]
            if {$ok && $drc && ![regexp { PASS } $verdict]} { set ok 0; set why "control: no DRC line that PASSes: $last" }
        } elseif {!$rc} {
            set ok 0; set why "checker passed: $last"
        } elseif {$drc && ![regexp { FAIL } $verdict]} {
            set ok 0; set why "checker failed without a DRC line that FAILs (a crash is not a catch): $last"
        } elseif {!$hit} {
            set ok 0; set why "checker failed, but not with /$exp/: $last"
        } else {
            set why $last
        }
    }
    set dt [expr {([clock milliseconds] - $t0)/1000.0}]
    set ck [expr {[dict get $d checker] in {lvs drc} ? [dict get $d checker] : [lindex [dict get $d checker] 1]}]
    if {$ok} { incr caught; set st [expr {[dict get $d pass] ? "passed" : "caught"}] } else { incr missed; set st [expr {[dict get $d pass] ? "FAILED" : "MISSED"}] }
    puts "FAULT $kit $cell $kind: $st by $ck ([format %.0f $dt] s) -- [dict get $d what]\n    $why"
    lappend res [list $cell $kind [dict get $d args] $ck $st [dict get $d what] [regsub -all {\s+} [string trim $why] { }] $fcell]
}
file mkdir [file join $top build $kit faults]
# table.tcl -> layout.res (the cell report reads it), table_<x>.tcl -> layout_<x>.res
set resf [regsub {^table} [file rootname [file tail $opt(-table)]] layout].res
set fh [open [file join $top build $kit faults $resf] w]
foreach r $res { puts $fh $r }
close $fh
puts "$caught passed, $missed failed"
exit [expr {$missed ? 1 : 0}]
