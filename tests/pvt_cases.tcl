#!/usr/bin/env tclsh
# The PVT matrix's gates (issue 26).
#
# tclsh tests/pvt_cases.tcl -ends <kit> [point ...]   (CI, after make pvt-ci): the VCO tuning's
#   ends form of this run (build/ends/<kit>/<point>/vco_tuning.meas: the bottom and the top of
#   the control range) at every point given (every point of spec(pvt) when none is; a point
#   not in spec(pvt) fails), held against
#     - the committed ends form (results/<kit>/<point>/ends/vco_tuning.meas): both points within
#       $tol (relative; the bench's stated repeatability): CI re-measures the form bit for bit;
#     - the committed short form (results/<kit>/<point>/schematic/vco_tuning.meas, what the rows
#       over the matrix read): the bottom point within $tol, the same 250 ns first step after
#       power-on in both forms, i.e. the vco_range row's fmin re-measured at every point.
#   The top point is NOT held against the short form's: the ends form jumps from the bottom to
#   the top in one 1 ns ramp and measures 15 ns later, where at slow, cold points the VCO has
#   not settled (SG13G2 ss_m40_lo: 496 MHz at 10..15 ns after the jump, 662 MHz at 25 ns,
#   670 MHz from 50 ns; the short form's staircase gives 664 MHz: docs/porting.md, 'The PVT
#   matrix'). Each result must be fresh (check/prov.tcl) and of its form; a missing, stale,
#   unreadable or other-form result fails. Every point of spec(pvt) not given is printed as not
#   run here ('NOT RUN'), with the count: its committed results stand for it in the unmet list.
#
# tclsh tests/pvt_cases.tcl   (the gates' own cases, on synthetic results in build/tests/pvt/):
#   - the ends comparison: every point agrees (pass); one point's top or bottom frequency just
#     past the tolerance above and below its committed ends form, and the committed short form's
#     bottom just past it above and below, each while the other points agree (fail, naming that
#     point); one at 0.9 x the tolerance (pass); the ends result removed, garbled, of the short form instead, and each
#     committed result removed (fail);
#   - check/pvt.tcl's worst point: two points of unequal margin of the vco_range row (fmax) in
#     both orders, the worst being the point of least margin whichever order they come in (a
#     routine that took the greatest margin fails both); check/pvt.tcl exits 1 when one point's
#     result is removed or garbled, 0 when all are there (a failing point is an unmet item, not
#     an error).
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
source [file join $top check check.tcl]
source [file join $top check prov.tcl]
# bench/vco_tuning.spice's '*@ repeatability'
set tol 1e-3

# One point: {ok msg}. ends: this run's result; cends, cshort: the committed ends and short forms.
proc compare_point {ends cends cshort} {
    global tol
    foreach {f form} [list $ends ends $cends ends $cshort short] {
        set s [prov_state $f schematic]
        if {$s ne "fresh"} { return [list 0 "[prov_rel $f]: $s"] }
        set m [dict get [prov_header $f] mode]
        if {$m ne $form} { return [list 0 "[prov_rel $f]: the $m form, not the $form form"] }
    }
    set d {}
    foreach f [list $ends $cends $cshort] {
        lassign [read_meas $f] st v
        if {$st ne "ok"} { return [list 0 $v] }
        lappend d $v
    }
    lassign $d e ce cs
    foreach {dict1 k1 dict2 k2 what} [list $e f_p0 $ce f_p0 "committed ends" $e f_p1 $ce f_p1 "committed ends" $e f_p0 $cs f_p0 "committed short"] {
        foreach {dd k} [list $dict1 $k1 $dict2 $k2] { if {![dict exists $dd $k]} { return [list 0 "no $k in a result ($what)"] } }
        set a [dict get $dict1 $k1]; set b [dict get $dict2 $k2]
        if {$a == $b} continue
        set rel [expr {$b == 0 ? 1.0 : ($a - $b) / abs($b)}]
        if {abs($rel) > $tol} { return [list 0 [format "%s %s against the %s form's %s %s: %+.2e, tolerance %.1e" $k1 [fmt $a] $what $k2 [fmt $b] $rel $tol]] }
    }
    list 1 [format "f %s..%s" [fmt [dict get $e f_p0]] [fmt [dict get $e f_p1]]]
}
# The given points of a kit (every point of spec(pvt) when none): {npass nfail lines}.
# endsdir, resdir: the roots (build/ends, results).
proc compare_kit {kit endsdir resdir {points {}}} {
    if {![llength $points]} { set points $::spec(pvt) }
    set np 0; set nf 0; set lines {}
    foreach p $points {
        if {$p ni $::spec(pvt)} { incr nf; lappend lines "FAIL ends $kit $p: not a point of spec(pvt)"; continue }
        lassign [compare_point [file join $endsdir $kit $p vco_tuning.meas] [file join $resdir $kit $p ends vco_tuning.meas] \
                     [file join $resdir $kit $p schematic vco_tuning.meas]] ok msg
        if {$ok} { incr np; lappend lines "PASS ends $kit $p: $msg" } else { incr nf; lappend lines "FAIL ends $kit $p: $msg" }
    }
    list $np $nf $lines
}

if {[lindex $argv 0] eq "-ends"} {
    set kit [lindex $argv 1]
    if {$kit ni {sky130 sg13g2}} { puts stderr "pvt_cases.tcl -ends sky130|sg13g2"; exit 2 }
    set points [lrange $argv 2 end]
    lassign [compare_kit $kit [file join $top build ends] [file join $top results] $points] np nf lines
    puts [join $lines \n]
    set notrun {}
    if {[llength $points]} { foreach p $spec(pvt) { if {$p ni $points} { lappend notrun $p } } }
    foreach p $notrun { puts "NOT RUN ends $kit $p: not in this run's list (its committed results stand for it)" }
    puts "[llength $notrun] of [llength $spec(pvt)] points not run here"
    puts "$np passed, $nf failed"
    exit [expr {$nf ? 1 : 0}]
}

# ---- the gates' own cases
set work [file join $top build tests pvt]
file delete -force $work
file mkdir $work
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS pvt $name" } else { incr ::nfail; puts "FAIL pvt $name: $msg" }
}
# A result file stamped fresh for today's inputs (check/prov.tcl), with the figures given.
proc write_result {file kit point bench mode figs} {
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts $fh [prov_stamp $kit $point $bench schematic $mode 0]
    foreach {k v} $figs { puts $fh "$k $v" }
    close $fh
}
set kit sky130
set pts $spec(pvt)
# short form: 8 points from 50 MHz to 1.5 GHz; the ends form: its first and last
proc short_figs {f0 f7} {
    set figs {}
    for {set i 0} {$i < 8} {incr i} { lappend figs f_p$i [expr {$f0 + ($f7 - $f0) * $i / 7.0}] }
    lappend figs fmin $f0 fmax $f7 monotonic 1 oscillates 1
}
proc ends_figs {f0 f1} { list f_p0 $f0 f_p1 $f1 fmin $f0 fmax $f1 monotonic 1 oscillates 1 }
proc make_tree {name {edit {}}} {
    # edit: point -> {f_p0|f_p1 factor} on this run's ends result, {short_p0 factor} on the
    # committed short form's bottom
    set e [file join $::work $name ends]; set r [file join $::work $name results]
    set i 0
    foreach p $::pts {
        set f0 [expr {50e6 + 1e5 * $i}]; set f7 [expr {1.5e9 + 1e6 * $i}]
        set s0 $f0
        if {[dict exists $edit $p] && [lindex [dict get $edit $p] 0] eq "short_p0"} { set s0 [expr {$f0 * [lindex [dict get $edit $p] 1]}] }
        write_result [file join $r $::kit $p schematic vco_tuning.meas] $::kit $p vco_tuning short [short_figs $s0 $f7]
        # the committed ends form: the bottom as the short form's, the top unsettled (lower)
        set f1 [expr {0.9 * $f7}]
        write_result [file join $r $::kit $p ends vco_tuning.meas] $::kit $p vco_tuning ends [ends_figs $f0 $f1]
        set g0 $f0; set g1 $f1
        if {[dict exists $edit $p]} {
            lassign [dict get $edit $p] k x
            if {$k eq "f_p0"} { set g0 [expr {$f0 * $x}] } elseif {$k eq "f_p1"} { set g1 [expr {$f1 * $x}] }
        }
        write_result [file join $e $::kit $p vco_tuning.meas] $::kit $p vco_tuning ends [ends_figs $g0 $g1]
        incr i
    }
    list $e $r
}
proc expect_kit {name tree want {point {}}} {
    lassign $tree e r
    lassign [compare_kit $::kit $e $r] np nf lines
    set failed [lmap l $lines {expr {[string match FAIL* $l] ? $l : [continue]}}]
    if {$want eq "pass"} {
        ok "case $name" [expr {$nf == 0 && $np == [llength $::pts]}] "$nf failed: [lindex $failed 0]"
    } else {
        ok "case $name (caught: [lindex $failed 0])" [expr {$nf == 1 && [string match "FAIL ends $::kit $point:*" [lindex $failed 0]]}] "expected one failure at $point, got $nf: [join $failed {; }]"
    }
}
set p1 [lindex $pts 17]; set p2 [lindex $pts 40]
expect_kit all_agree [make_tree all_agree] pass
expect_kit top_high [make_tree top_high [list $p1 [list f_p1 [expr {1 + 1.1 * $tol}]]]] fail $p1
expect_kit top_low [make_tree top_low [list $p2 [list f_p1 [expr {1 - 1.1 * $tol}]]]] fail $p2
expect_kit bottom_high [make_tree bottom_high [list $p2 [list f_p0 [expr {1 + 1.1 * $tol}]]]] fail $p2
expect_kit bottom_low [make_tree bottom_low [list $p1 [list f_p0 [expr {1 - 1.1 * $tol}]]]] fail $p1
expect_kit short_bottom_high [make_tree short_bottom_high [list $p1 [list short_p0 [expr {1 + 1.1 * $tol}]]]] fail $p1
expect_kit short_bottom_low [make_tree short_bottom_low [list $p2 [list short_p0 [expr {1 - 1.1 * $tol}]]]] fail $p2
expect_kit inside [make_tree inside [list $p1 [list f_p1 [expr {1 + 0.9 * $tol}]] $p2 [list f_p0 [expr {1 - 0.9 * $tol}]]]] pass
set t [make_tree removed]; file delete [file join [lindex $t 0] $kit $p1 vco_tuning.meas]
expect_kit ends_removed $t fail $p1
set t [make_tree garbled]; set fh [open [file join [lindex $t 0] $kit $p2 vco_tuning.meas] a]; puts $fh "f_p1 1.2GHz?"; close $fh
expect_kit ends_garbled $t fail $p2
set t [make_tree wrong_form]
write_result [file join [lindex $t 0] $kit $p1 vco_tuning.meas] $kit $p1 vco_tuning short [short_figs 50e6 1.5e9]
expect_kit ends_short_form $t fail $p1
set t [make_tree committed_short_removed]; file delete [file join [lindex $t 1] $kit $p2 schematic vco_tuning.meas]
expect_kit committed_short_removed $t fail $p2
set t [make_tree committed_ends_removed]; file delete [file join [lindex $t 1] $kit $p1 ends vco_tuning.meas]
expect_kit committed_ends_removed $t fail $p1
# CI's subset (make pvt-ci runs the points of PVT_CI_POINTS only): the listed points compared,
# the others not read (their ends results removed here: a pass); a listed point's result
# removed fails; a listed name that is no point of spec(pvt) fails.
# (a tree per case: prov_state keeps a file's state once read)
set sub [list $p1 $p2]
proc subset_tree {name sub} {
    set t [make_tree $name]
    foreach p $::pts { if {$p ni $sub} { file delete [file join [lindex $t 0] $::kit $p vco_tuning.meas] } }
    return $t
}
lassign [compare_kit $kit {*}[subset_tree subset $sub] $sub] np nf lines
ok "case subset_agree" [expr {$np == 2 && $nf == 0}] "$np passed, $nf failed: [join $lines {; }]"
set t [subset_tree subset_removed $sub]
file delete [file join [lindex $t 0] $kit $p2 vco_tuning.meas]
lassign [compare_kit $kit {*}$t $sub] np nf lines
ok "case subset_removed" [expr {$np == 1 && $nf == 1 && [string match "FAIL ends $kit $p2:*" [lindex $lines 1]]}] "$np passed, $nf failed: [join $lines {; }]"
lassign [compare_kit $kit {*}[make_tree subset_unknown] [list $p1 nokit_27_nom]] np nf lines
ok "case subset_unknown_point" [expr {$np == 1 && $nf == 1 && [string match "FAIL ends $kit nokit_27_nom: not a point*" [lindex $lines 1]]}] "$np passed, $nf failed: [join $lines {; }]"

# check/pvt.tcl: the worst point of the vco_range row (spans 100 MHz..1 GHz: the margin of fmax is
# (fmax - 1 GHz)/1 GHz), two points below the others, in both orders
proc pvt_tree {name figs_of} {
    set r [file join $::work $name results]
    foreach p $::pts {
        write_result [file join $r $::kit $p schematic vco_tuning.meas] $::kit $p vco_tuning short [{*}$figs_of $p]
        write_result [file join $r $::kit $p schematic bias.meas] $::kit $p bias short {iref 1e-5 startup_ok 1 t_startup 1e-6}
    }
    return $r
}
proc run_pvt {r} {
    set rc [catch {exec tclsh [file join $::top check pvt.tcl] -kits $::kit -benches {bias vco_tuning} \
        -build [file join [file dirname $r] nobuild] -results $r 2>@1} out]
    list $rc $out
}
foreach {order a b} [list first 1.02e9 1.05e9 second 1.05e9 1.02e9] {
    set r [pvt_tree worst_$order [list apply {{a b p} {
        set f7 [expr {$p eq $::p1 ? $a : ($p eq $::p2 ? $b : 1.5e9)}]
        short_figs 50e6 $f7
    }} $a $b]]
    lassign [run_pvt $r] rc out
    set want [expr {$a < $b ? $p1 : $p2}]
    set got {}
    regexp -line "^WORST $kit vco_range \\S+ at (\\S+) " $out -> got
    ok "worst vco_range, the lower fmax $order (at $want)" [expr {$rc == 0 && $got eq $want}] "rc $rc, worst at '$got': [lindex [split $out \n] end]"
}
# a point's result removed, garbled: exit 1
set r [pvt_tree pvt_removed [list apply {{p} {short_figs 50e6 1.5e9}}]]
file delete [file join $r $kit $p1 schematic vco_tuning.meas]
lassign [run_pvt $r] rc out
ok "check/pvt.tcl, one point's result removed (fails)" [expr {$rc == 1 && [regexp "PVT $kit $p1 vco_range not-measured" $out]}] "rc $rc: [lindex [split $out \n] end]"
set r [pvt_tree pvt_garbled [list apply {{p} {short_figs 50e6 1.5e9}}]]
set fh [open [file join $r $kit $p2 schematic bias.meas] a]; puts $fh "startup_ok yes"; close $fh
lassign [run_pvt $r] rc out
ok "check/pvt.tcl, one point's result garbled (fails)" [expr {$rc == 1 && [regexp "PVT $kit $p2 bias_startup unreadable" $out]}] "rc $rc: [lindex [split $out \n] end]"
# a failing point is no error of the run
set r [pvt_tree pvt_failing [list apply {{p} { short_figs 50e6 [expr {$p eq $::p1 ? 0.99e9 : 1.5e9}] }}]]
lassign [run_pvt $r] rc out
ok "check/pvt.tcl, one point failing its row (exit 0, the point FAIL)" [expr {$rc == 0 && [regexp "PVT $kit $p1 vco_range measured=\\S+ limit=\\S+ FAIL" $out]}] "rc $rc: [lindex [split $out \n] end]"

puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
