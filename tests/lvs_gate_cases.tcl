#!/usr/bin/env tclsh
# LVS gate cases (issue 25): the LVS step (signoff/lvs.tcl) fails loudly, naming why, on missing
# or garbled input and on a tool that did not run, and the layout fault runner
# (signoff/faults/layout.tcl) never counts a crash as a catch. The planted layout and netlist
# damage itself (W and L just past the tolerance, ports swapped or missing) is in the fault
# tables, signoff/faults/table.tcl and table_pll.tcl.
#   1. the verdict readers of signoff/lib.tcl on planted texts (no tool runs): netgen's final
#      result on the top cell (so_netgen_verdict; the old reader took "Circuits match uniquely"
#      anywhere in the report), the port compare (so_port_compare), the size steps of the
#      planted faults (so_size_step) on both sides of a tolerance;
#   2. signoff/lvs.tcl <kit> inv on damaged inputs, each a FAIL whose verdict line names why,
#      beside the same run on good inputs that must PASS: a missing, an empty and a cell-less
#      copy of the netlist (-netlist), a cell not drawn, and stand-ins first on PATH for netgen
#      (exits non-zero; runs but writes no report; logs an error; a report cut short) and, where
#      the kit's LVS tool is KLayout (kit(lvs,tool)), for $PYTHON_EXE (exits non-zero after a
#      PASS; prints no result; prints PASS but writes no lvsdb);
#   3. signoff/faults/layout.tcl on a scratch table: a fault whose checker crashes is MISSED, a
#      control that passes but not by its named verdict FAILED, an LVS line without -expect
#      refuses the table before anything runs.
# Parts 2 and 3 read build/<kit>/layout/inv: they run in the kit's layout chain of
# tests/tests.tcl. Scratch files: build/tests/lvs_gate/<kit>/.
# Usage: tclsh tests/lvs_gate_cases.tcl <kit>
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
lassign $argv kitname
if {$kitname eq ""} { puts stderr "usage: lvs_gate_cases.tcl <kit>"; exit 2 }
source [file join $top signoff lib.tcl]
load_kit $kitname
set npass 0; set nfail 0
proc check {name ok msg} {
    if {$ok} { incr ::npass; puts "ok   $name" } else { incr ::nfail; puts "FAIL $name: $msg" }
}

# ---- 1. verdict readers on planted texts
# netgen's report around its final result, as netgen 1.5 writes it (signoff/lvs.tcl reads it)
proc ng_report {final {top inv} {before {}}} {
    set pad [string repeat " " [expr {max(1, 43 - [string length "Circuit 1: $top"])}]]
    return "$before\nSubcircuit pins:\nCircuit 1: $top$pad|Circuit 2: $top$pad\n-------------------------------------------|-------------------------------------------\na                                          |a\n---------------------------------------------------------------------------------------\nCell pin lists are equivalent.\nDevice classes $top and $top are equivalent.\n\nFinal result: $final\n.\n"
}
set sub "Subcircuit pins:\nCircuit 1: lg_inv                          |Circuit 2: lg_inv                          \nDevice classes lg_inv and lg_inv are equivalent.\nCircuits match uniquely.\n"
foreach {name text cell want pat} [list \
    good           [ng_report "Circuits match uniquely."] inv 1 {circuits match uniquely} \
    pin-mismatch   [ng_report "Top level cell failed pin matching." inv $sub] inv 0 {Top level cell failed pin matching} \
    subcell-failed [ng_report "Subcell(s) failed matching." inv $sub] inv 0 {Subcell\(s\) failed matching} \
    no-match       [ng_report "Netlists do not match."] inv 0 {Netlists do not match} \
    port-errors    [ng_report "Circuits match uniquely with port errors."] inv 0 {port errors} \
    property       [ng_report "Circuits match uniquely.\nProperty errors were found.\n\nThe following cells had property errors:\n inv"] inv 0 {Property errors were found} \
    no-final       [string map {"Final result: " ""} [ng_report "Circuits match uniquely."]] inv 0 {no final result} \
    two-finals     "[ng_report {Circuits match uniquely.}][ng_report {Circuits match uniquely.}]" inv 0 {2 final results} \
    other-top      [ng_report "Circuits match uniquely." lg_inv] inv 0 {never compares cell inv} \
    empty          "" inv 0 {no final result} ] {
    lassign [so_netgen_verdict $text $cell] ok det
    check "netgen-verdict $name" [expr {$ok == $want && [regexp -- $pat $det]}] "got {$ok $det}, want $want and /$pat/"
}
foreach {name sch lay pat} {
    same      {a b en enb vdd vss} {a b en enb vdd vss} {^$}
    case      {a b vdd vss}        {A B VDD VSS}        {^$}
    swapped   {ref clkout clk vdd} {ref clk clkout vdd} {port order differs from the schematic at position 2: schematic clkout, layout clk; position 3: schematic clk, layout clkout}
    sch-short {a y vdd}            {a y vdd vss}        {port of the layout missing in the schematic: vss}
    lay-short {a y vdd vss}        {a vdd vss}          {port of the schematic missing in the layout: y}
    twice     {a y vdd vss}        {a y y vdd vss}      {port listed twice in the layout: y}
    no-layout {a y}                {}                   {no port in the layout}
} {
    set got [join [so_port_compare $sch $lay] "; "]
    check "port-compare $name" [regexp -- $pat $got] "got {$got}, want /$pat/"
}
# the planted size steps: past the tolerance on each side, inside it on each side (none where
# the tolerance is narrower than one generator step), relative to the drawn value
foreach {v0 tol} {1.6 0.01 2 0.01 8 0.01 4 0.0 0.5 0.01} {
    set gg 0.01
    foreach mode {over under inside inside_under} {
        set v [so_size_step $v0 $mode $tol $gg]
        set rel [expr {abs($v - $v0) / $v0}]
        switch $mode {
            over - under { set ok [expr {$rel > $tol + 1e-9 && $rel <= $tol + $gg / $v0 + 1e-9 && ($mode eq "over" ? $v > $v0 : $v < $v0)}] }
            default      { set ok [expr {$rel < $tol - 1e-9 || $v == $v0}] }
        }
        check "size-step $v0 $mode tol $tol" $ok "got $v ([format %.3f [expr {100.0 * $rel}]] %)"
    }
}

# ---- 2. signoff/lvs.tcl on damaged inputs (scratch copies; the build's netlist is read only)
set dir [file join $top build tests lvs_gate $kitname]
file delete -force $dir
file mkdir [file join $dir bin]
set good [file join $top build $kitname netlist cells.spice]
proc wr {f text} { set fh [open $f w]; puts -nonewline $fh $text; close $fh; return $f }
proc rd {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# Runs signoff/lvs.tcl; env: NAME VALUE pairs for the child. Returns {rc verdict output}.
proc lvs {cell args} {
    set envs {}
    if {[lindex $args 0] eq "-env"} { set envs [lindex $args 1]; set args [lrange $args 2 end] }
    # through env(1): the child's environment only, this process's is left alone
    set rc [catch {exec env {*}[lmap {k v} $envs {string cat $k = $v}] tclsh [file join $::top signoff lvs.tcl] $::kitname $cell {*}$args 2>@1} out]
    set out [regsub {\s*child process exited abnormally\s*$} $out {}]
    return [list $rc [lsearch -inline -regexp [split $out \n] "^LVS "] $out]
}
proc lvs_case {name want pat cell args} {
    lassign [lvs $cell {*}$args] rc verdict out
    if {$want eq "PASS"} {
        set ok [expr {!$rc && [regexp -- "^LVS $::kitname $cell PASS " $verdict]}]
    } else {
        set ok [expr {$rc && [regexp -- "^LVS $::kitname $cell FAIL .*$pat" $verdict]}]
    }
    check "lvs $name" $ok "exit $rc, want $want /$pat/: [expr {$verdict ne {} ? $verdict : [lindex [split [string trim $out] \n] end]}]"
}
set subs [rd $good]
lvs_case control          PASS {}                                  inv
lvs_case netlist-copy     PASS {}                                  inv -netlist [wr [file join $dir copy.spice] $subs]
lvs_case netlist-missing  FAIL {cannot read the netlist}           inv -netlist [file join $dir missing.spice]
lvs_case netlist-empty    FAIL {no subcircuit in the netlist}      inv -netlist [wr [file join $dir empty.spice] ""]
lvs_case netlist-no-cell  FAIL {no subckt 'inv'}                   inv -netlist [wr [file join $dir nocell.spice] [regsub -all -nocase {(\.subckt|\.ends)\s+inv\M} $subs {\1 inv_gone}]]
lvs_case cell-not-drawn   FAIL {no \S+/no_such_cell\.mag}          no_such_cell
# stand-ins for netgen, first on PATH; the real one for those that run it first
set real [lindex [auto_execok netgen] 0]
if {$real eq ""} { check "netgen on PATH" 0 "no netgen: the cases below cannot run"; set real /nonexistent/netgen }
set bin [file join $dir bin]
set path "$bin:$::env(PATH)"
foreach {name body pat} [list \
    netgen-exit1    "echo 'netgen stand-in'; exit 1" {netgen exited with an error} \
    netgen-noreport "echo 'netgen stand-in: ran, wrote no report'; exit 0" {netgen wrote no report} \
    netgen-errlog   "\"$real\" \"\$@\"; echo 'Error: a planted error line'; exit 0" {error in netgen's log: Error: a planted error line} \
    netgen-cut      "\"$real\" \"\$@\"; head -c 300 \"\$6\" > \"\$6.cut\"; mv \"\$6.cut\" \"\$6\"" {no final result in the report} ] {
    wr [file join $bin netgen] "#!/bin/sh\n# DELIBERATE TEST BUG: a netgen stand-in (tests/lvs_gate_cases.tcl)\n$body\n"
    file attributes [file join $bin netgen] -permissions 0755
    lvs_case $name FAIL "netgen: FAIL $pat" inv -env [list PATH $path]
}
file delete [file join $bin netgen]
# stand-ins for the kit's KLayout LVS ($PYTHON_EXE runs run_lvs.py), where KLayout is the tool
if {$kit(lvs,tool) eq "klayout"} {
    set pass "echo 'Comparison mode: PASS (netlists match).'; echo '| Errors           | 0 |'"
    foreach {name body pat} [list \
        klayout-exit1    "$pass; exit 1" {klayout: PASS \(netlists match\)\.; exit status 1} \
        klayout-silent   "exit 0" {klayout: no comparison result} \
        klayout-nolvsdb  "$pass; exit 0" {klayout: PASS \(netlists match\)\.; no lvsdb written} ] {
        set f [wr [file join $bin python-$name] "#!/bin/sh\n# DELIBERATE TEST BUG: a \$PYTHON_EXE stand-in for run_lvs.py (tests/lvs_gate_cases.tcl)\n$body\n"]
        file attributes $f -permissions 0755
        lvs_case $name FAIL $pat inv -env [list PYTHON_EXE $f]
    }
}

# ---- 3. the layout fault runner on scratch tables
# a crash of the checker (its netlist missing) is no catch; a control must pass by its verdict
set t [wr [file join $dir table_lvsgate.tcl] {
fault inv size {XN w 1.1} {tclsh signoff/lvs.tcl %KIT% %FCELL% -ref %CELL% -netlist build/%KIT%/faults/no_such_netlist.spice} "checker crashes (its netlist missing): no catch" -name gatecrash -expect {^LVS \S+ inv_gatecrash FAIL .*property errors: [^;]*\mMN: w \S+ layout}
fault inv size {XN w inside} lvs "control passing, but not by the verdict it names" -name gatectl -pass 1 -expect {^LVS \S+ inv_gatectl PASS netgen: a wording no LVS run prints}
}]
set rc [catch {exec tclsh [file join $top signoff faults layout.tcl] $kitname -table $t 2>@1} out]
check "runner crash-is-no-catch" [expr {$rc && [regexp -line "^FAULT $kitname inv size: MISSED .*checker crashes" $out]}] "exit $rc: [lsearch -inline -regexp [split $out \n] {gatecrash|checker crashes}]"
check "runner control-by-verdict" [expr {$rc && [regexp -line "^FAULT $kitname inv size: FAILED .*control passing" $out] && [regexp -line {control passed, but not with} $out]}] "exit $rc: [lsearch -inline -regexp [split $out \n] {control passing|control passed}]"
check "runner counts" [regexp -line {^0 passed, 2 failed$} $out] "[lindex [split [string trim $out] \n] end]"
set t [wr [file join $dir table_lvsgate_noexp.tcl] {
fault inv size {XN w 1.1} lvs "an LVS line without -expect" -name gatenoexp
}]
set rc [catch {exec tclsh [file join $top signoff faults layout.tcl] $kitname -table $t 2>@1} out]
check "runner refuses an LVS line without -expect" [expr {$rc && [regexp {has no -expect} $out] && ![regexp -line {^FAULT } $out]}] "exit $rc: [string trim $out]"

puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
