#!/usr/bin/env tclsh
# The runners fail loudly on a garbled or failed run:
#   bench    bench/run.tcl on the decks of tests/cases/runner/ (each copied to a scratch bench
#            bench/zz_runner_<case>.spice, git-ignored, removed after): a clean run is kept, with
#            its declared reduction; an error line in the log, a measurement that finds nothing
#            (unless the deck names it may-fail: then kept), a line with no value, a name written
#            twice, a declared reduction the bench writes itself, and a simulator stopped by an
#            error each leave no result and exit 1
#   fault    bench/faults/run.tcl in a scratch copy of the sources whose netlist-fault maker is
#            patched (a deliberate test bug) to leave a subcircuit out of the faulty netlist:
#            its bench crashes, and the fault must read NOT CAUGHT (a crash is no catch)
# Usage: tclsh tests/runner_cases.tcl
set top [file normalize [file join [file dirname [info script]] ..]]
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS runner case $name" } else { incr ::nfail; puts "FAIL runner case $name: $msg" }
}
proc rd {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set out [file join $top build tests runner]
file delete -force $out
file mkdir $out
exec make --no-print-directory -C $top KIT=sky130 netlist >@ stdout

# ---- bench runner
foreach {case keep why} {
    good        1 {}
    may_fail    1 {}
    error_line  0 {error line}
    failed_meas 0 {error line}
    garbled     0 {unreadable measurement line}
    duplicate   0 {written twice}
    self_reduce 0 {writes v_max itself}
    sim_error   0 {error}
} {
    set b zz_runner_$case
    set deck [file join $top bench $b.spice]
    file copy -force [file join $top tests cases runner $case.spice] $deck
    set rc [catch {exec tclsh [file join $top bench run.tcl] sky130 tt $b -out $out 2>@1} res]
    file delete $deck
    set f [file join $out sky130 tt $b.meas]
    set kept [file exists $f]
    if {$keep} {
        set good [expr {!$rc && $kept}]
        if {$good && $case eq "good"} { set good [regexp -line {^v_max 0.75$} [rd $f]] }
        ok bench_$case $good "rc $rc, result kept $kept: $res"
    } else {
        ok bench_$case [expr {$rc && !$kept && [regexp -- $why $res]}] "rc $rc, result kept $kept, want /$why/: $res"
    }
}

# ---- fault runner: a crash is no catch
set tree [file join $out tree]
file mkdir $tree
foreach d {bench netlist kits analysis check spec results Makefile} { file copy [file join $top $d] [file join $tree $d] }
set nf [file join $tree bench faults netlist_fault.tcl]
set t [rd $nf]
set bug "# DELIBERATE TEST BUG (tests/runner_cases.tcl): the faulty netlist loses subcircuit cp_trim\nset lines \[lmap l \$lines {expr {\[regexp -nocase {^\\.subckt cp_trim\\s} \$l\] ? {* (removed)} : \$l}}\]\n"
set m [regsub {(\nset fh \[open \$outf w\])} $t "\n$bug\\1"]
set fh [open $nf w]; puts -nonewline $fh $m; close $fh
exec make --no-print-directory -C $tree KIT=sky130 netlist >@ stdout 2>@ stderr
set rc [catch {exec tclsh [file join $tree bench faults run.tcl] sky130 dn_half 2>@1} res]
set v [expr {[file exists [file join $tree build faults dn_half sky130.fault]] ? [rd [file join $tree build faults dn_half sky130.fault]] : ""}]
ok fault_crash [expr {$m ne $t && $rc && [regexp {NOT CAUGHT} $res] && [regexp -line {^caught 0$} $v] && [regexp {gave no result} $v]}] "patched: [expr {$m ne $t}], rc $rc\n$res\n$v"

puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
