#!/usr/bin/env tclsh
# The least and greatest values of the hand analysis (analysis/pll.tcl), each held against an
# independent selection over the same unequal inputs, so that min and max changing places (or a
# first or last item taken for the extreme) fails:
#   ratio_<kit>          rmin / rmax, the least and greatest Icp/N over the divider ratios
#                        (cp_code(N)/N: unequal, 0.75 .. 1.0), equal to min and max over them
#   ratio_rev_<kit>      the same with the divider ratios in the reverse order (divider_ratios
#                        redefined here, in this process only): the same rmin and rmax
#   loop_<kit>           pm_worst and fc_max, the least phase margin and greatest crossover over
#                        the loop table, equal to min and max of the table's columns (unequal)
#   trim_cover_<kit>     the trim's cover printed by the report, min(hi, -lo) of the trim range
#                        (unequal: nominal code 3 of 0..7), against the recomputed ratio
# Not covered here: the least phase margin of each candidate inside the loop-filter search
# (analysis/pll.tcl, its 'pmw'): the chosen candidate is not returned by design.
# Usage: tclsh tests/analysis_cases.tcl
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top analysis pll.tcl]
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS analysis case $name" } else { incr ::nfail; puts "FAIL analysis case $name: $msg" }
}
proc close_to {a b} { expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-30)} }
proc lmin {l} { set m [lindex $l 0]; foreach x $l { if {$x < $m} { set m $x } }; return $m }
proc lmax {l} { set m [lindex $l 0]; foreach x $l { if {$x > $m} { set m $x } }; return $m }
rename divider_ratios divider_ratios_product
foreach k {sky130 sg13g2} {
    # the product's order, then the reverse
    foreach {name order} {ratio identity ratio_rev reverse} {
        proc divider_ratios {} [list apply {{o} { set r [divider_ratios_product]; expr {$o eq "reverse" ? [lreverse $r] : $r} }} $order]
        set d [design $k]
        set rs [lmap n [dict get $d ns] {expr {double([cp_code $n]) / $n}}]
        set lo [lmin $rs]; set hi [lmax $rs]
        ok ${name}_$k [expr {$lo < $hi && [close_to [dict get $d rmin] $lo] && [close_to [dict get $d rmax] $hi]}] \
            "rmin [dict get $d rmin] rmax [dict get $d rmax], over the ratios ($order order) min $lo max $hi"
    }
    proc divider_ratios {} { divider_ratios_product }
    set d [design $k]
    set pms [lmap row [dict get $d loop] {lindex $row 4}]
    set fcs [lmap row [dict get $d loop] {lindex $row 3}]
    ok loop_$k [expr {[lmin $pms] < [lmax $pms] && [lmin $fcs] < [lmax $fcs] &&
                      [close_to [dict get $d pm_worst] [lmin $pms]] && [close_to [dict get $d fc_max] [lmax $fcs]]}] \
        "pm_worst [dict get $d pm_worst] (table min [lmin $pms], max [lmax $pms]); fc_max [dict get $d fc_max] (table min [lmin $fcs], max [lmax $fcs])"
    # the report's trim cover line: ratio = min(hi, -lo) / (3 sigma + systematic)
    set t [dict get $d trim]
    set need [expr {[dict get $t sigma3] + $dsn(mm_sys)}]
    set want [format %.2f [expr {min([dict get $t hi], -[dict get $t lo]) / $need}]]
    set other [format %.2f [expr {max([dict get $t hi], -[dict get $t lo]) / $need}]]
    set out [exec tclsh [file join $top analysis pll.tcl] $k]
    set got [expr {[regexp {trim covers .* \(ratio ([0-9.]+)\)} $out -> r] ? $r : "none"}]
    ok trim_cover_$k [expr {$want ne $other && $got eq $want}] "report's ratio $got, min(hi,-lo)/need $want, max/need $other"
}
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
