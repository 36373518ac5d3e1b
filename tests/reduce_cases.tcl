#!/usr/bin/env tclsh
# Every least, greatest or worst value, on unequal inputs in both orders:
#   reduce     the one reduction procedure (check/reduce.tcl): min, max, minabs and maxabs pick
#              the right value and index whichever way the values come; an empty list or a
#              non-number is an error (never a zero); margin takes a row's worst value
#   declared   the benches' declared reductions (reduce_apply, as bench/run.tcl runs them):
#              figures from items in both orders, the -all condition, no item, a bench that
#              writes a declared figure itself
#   benches    every '*@ reduce' line of every bench against the table below (the figure and its
#              sense: a least value min, a greatest max, a worst magnitude maxabs); a declaration
#              missing, added or of the other sense fails
#   ngspice    the simulator's own vector routines the benches use over a sweep (minimum,
#              maximum, a masked maximum of magnitudes) on unequal vectors in both orders
# Deliberate test bugs, made here on copies: check/reduce.tcl with min and max swapped, and a
# bench deck whose declaration is flipped (duty_min declared max), must each be caught.
# Usage: tclsh tests/reduce_cases.tcl
set top [file normalize [file join [file dirname [info script]] ..]]
set work [file join $top build tests reduce]
file delete -force $work; file mkdir $work
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS reduce case $name" } else { incr ::nfail; puts "FAIL reduce case $name: $msg" }
}
proc rd {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# The sense of every declared reduction of the benches.
set declared {
    cp_mc       {mm_after_abs_max maxabs trim_corr_up min trim_corr_dn min cover_ratio min}
    duty        {duty_min min duty_max max}
    pfd         {pfd_transfer_err max}
    pll_lock    {t_lock_max max spo_abs_trim maxabs}
    pll_mc      {spo_before_abs_max maxabs spo_after_abs_max maxabs}
    pll_tuning  {fmin min fmax max duty_min min duty_max max cduty_min min cduty_max max follow_min min follow_max max fbc_min min}
    vco_startup {t_startup max}
    vco_tuning  {fmin min fmax max kvco_min min kvco_max max}
    vic_iv      {gm_rel_min min gm_rel_max max}
}

# The cases, run in an interpreter that sourced the given copy of check/reduce.tcl.
proc cases {src} {
    set i [interp create]
    $i eval [list source $src]
    set bad {}
    foreach {kind vals want} {
        min    {1.5 -2 3}   {-2 1}
        min    {3 -2 1.5}   {-2 1}
        max    {1.5 -2 3}   {3 2}
        max    {3 -2 1.5}   {3 0}
        minabs {-4 -0.5 2}  {0.5 1}
        minabs {2 -0.5 -4}  {0.5 1}
        maxabs {-4 0.5 2}   {4.0 0}
        maxabs {2 0.5 -4}   {4.0 2}
    } {
        if {[catch {$i eval [list reduce $kind $vals]} got] || $got ne $want} { lappend bad "reduce $kind {$vals}: $got, want $want" }
    }
    foreach {kind vals} {min {} max {1 x}} {
        if {![catch {$i eval [list reduce $kind $vals]}]} { lappend bad "reduce $kind {$vals}: no error" }
    }
    foreach {kind vals lim want} {
        max    {10e-12 15e-12} 20e-12 0.25
        max    {15e-12 10e-12} 20e-12 0.25
        min    {1.2 1.05}      1      0.05
        min    {1.05 1.2}      1      0.05
        within {49 51.5}       {48 52} 0.25
        within {51.5 49}       {48 52} 0.25
        spans  {90e6 1.2e9}    {100e6 1e9} 0.1
    } {
        if {[catch {$i eval [list margin $kind $vals $lim]} got] || abs($got - $want) > 1e-9} { lappend bad "margin $kind {$vals}: $got, want $want" }
    }
    # declared reductions on items in both orders
    set decls [$i eval [list reduce_decls "*@ reduce d_min min d_*\n*@ reduce d_max max d_*\n*@ reduce s_abs maxabs s_? -all ok_?"]]
    foreach {items want} {
        {d_a 49.1 d_b 51.2 d_c 50 s_1 -3e-12 s_2 2e-12 ok_1 1 ok_2 1} {d_min 49.1 d_max 51.2 s_abs 3e-12}
        {d_c 50 d_b 51.2 d_a 49.1 s_2 2e-12 s_1 -3e-12 ok_2 1 ok_1 1} {d_min 49.1 d_max 51.2 s_abs 3e-12}
    } {
        if {[catch {$i eval [list reduce_apply $decls $items]} got]} { lappend bad "reduce_apply: $got"; continue }
        lassign $got figs notes
        foreach {f w} $want {
            if {![dict exists $figs $f] || abs([dict get $figs $f] - $w) > 1e-9 * abs($w)} { lappend bad "reduce_apply {$items}: $f = [expr {[dict exists $figs $f] ? [dict get $figs $f] : {none}}], want $w" }
        }
    }
    lassign [$i eval [list reduce_apply $decls {d_a 1 d_b 2 s_1 1 ok_1 0}]] figs notes
    if {[dict exists $figs s_abs] || ![string match "*s_abs not written (ok_1=0)*" $notes]} { lappend bad "reduce_apply: a case not ok still gave s_abs ($figs; $notes)" }
    lassign [$i eval [list reduce_apply [$i eval [list reduce_decls "*@ reduce e_max max e_*"]] {d_a 1}]] figs notes
    if {[dict size $figs] || ![string match "*no item*" $notes]} { lappend bad "reduce_apply: no item gave $figs" }
    if {![catch {$i eval [list reduce_apply $decls {d_min 3 d_a 1}]}]} { lappend bad "reduce_apply: a bench writing d_min itself was not refused" }
    interp delete $i
    return $bad
}
set bad [cases [file join $top check reduce.tcl]]
ok reduce [expr {![llength $bad]}] [join $bad "; "]
set src [rd [file join $top check reduce.tcl]]
set m [string map {{$kind in {min minabs} ? $a < $b : $a > $b} {$kind in {min minabs} ? $a > $b : $a < $b}} $src]
set f [file join $work swapped.tcl]
set fh [open $f w]; puts -nonewline $fh "# DELIBERATE TEST BUG: min and max swapped (tests/reduce_cases.tcl)\n$m"; close $fh
ok swapped_caught [expr {$m ne $src && [llength [cases $f]] > 0}] "min and max swapped in a copy of check/reduce.tcl: not caught"

# ---- every bench's declarations against the table
source [file join $top check reduce.tcl]
proc decl_problems {bench text} {
    set p {}
    set want [expr {[dict exists $::declared $bench] ? [dict get $::declared $bench] : {}}]
    set got {}
    foreach d [reduce_decls $text] { dict set got [lindex $d 0] [lindex $d 1] }
    dict for {f k} $want {
        if {![dict exists $got $f]} { lappend p "$bench: $f is not a declared reduction" } elseif {[dict get $got $f] ne $k} { lappend p "$bench: $f declared [dict get $got $f], its sense is $k" }
    }
    dict for {f k} $got { if {![dict exists $want $f]} { lappend p "$bench: $f declared $k, not in the table of tests/reduce_cases.tcl" } }
    return $p
}
set probs {}
foreach deck [lsort [glob [file join $top bench *.spice]]] {
    set b [file rootname [file tail $deck]]
    if {[string match zz* $b]} continue
    lappend probs {*}[decl_problems $b [rd $deck]]
}
dict for {b -} $declared { if {![file exists [file join $top bench $b.spice]]} { lappend probs "no bench $b" } }
ok benches [expr {![llength $probs]}] [join $probs "; "]
set flipped [string map {{*@ reduce duty_min min} {*@ reduce duty_min max}} [rd [file join $top bench duty.spice]]]
ok flipped_caught [expr {[string first "duty_min max" $flipped] >= 0 && [llength [decl_problems duty $flipped]] > 0}] "a bench declaring duty_min as max passed"

# ---- ngspice's vector routines, both orders (one thread, as every run: its own .spiceinit in
# the run folder, which ngspice reads from the folder it starts in)
set fh [open [file join $work .spiceinit] w]; puts $fh "set num_threads=1"; close $fh
set deck [file join $work vec.spice]
set fh [open $deck w]
puts $fh {* minimum() and maximum() on unequal vectors in both orders, and a masked maximum of
* magnitudes (bench/vic_iv.spice): tests/reduce_cases.tcl
V1 a 0 1
R1 a 0 1
.control
op
let u = vector(3)
let w = vector(3)
let m = vector(3)
let u[0] = 1.5
let u[1] = -2
let u[2] = 3
let w[0] = 3
let w[1] = -2
let w[2] = 1.5
let m[0] = 1
let m[1] = 1
let m[2] = 0
let r1 = minimum(u)
let r2 = minimum(w)
let r3 = maximum(u)
let r4 = maximum(w)
let r5 = maximum(abs(u)*m)
let r6 = maximum(abs(w)*m)
echo "min_u $&r1" > vec.out
echo "min_w $&r2" >> vec.out
echo "max_u $&r3" >> vec.out
echo "max_w $&r4" >> vec.out
echo "mmax_u $&r5" >> vec.out
echo "mmax_w $&r6" >> vec.out
.endc
.end}
close $fh
set here [pwd]; cd $work
set rc [catch {exec ngspice -b vec.spice >& vec.log} err]
cd $here
set got {}
if {[file exists [file join $work vec.out]]} { foreach l [split [string trim [rd [file join $work vec.out]]] \n] { dict set got {*}$l } }
set bad {}
foreach {k w} {min_u -2 min_w -2 max_u 3 max_w 3 mmax_u 2 mmax_w 3} {
    if {![dict exists $got $k] || abs([dict get $got $k] - $w) > 1e-12} { lappend bad "$k [expr {[dict exists $got $k] ? [dict get $got $k] : {missing}}], want $w" }
}
ok ngspice [expr {!$rc && ![llength $bad]}] "ngspice rc $rc; [join $bad {; }]"

puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
