#!/usr/bin/env tclsh
# Runs one planted netlist fault and fails unless the checker catches it: makes the variant
# from build/<kit>/netlist/cells.spice, runs the fault's benches at tt into build/faults/<f>/,
# and holds them against the fault's rows; the checker must exit non-zero.
# Usage: tclsh bench/faults/run.tcl <kit> <fault>
set top [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv kit fault
# fault -> netlist variant (bench/faults/netlist_fault.tcl), benches and rows it must fail
array set table {
    dn_half      {variant dn_half benches {cp_mc} rows {mismatch trim_cover}}
    dly_short    {variant dly_short benches {vco_tuning} rows {vco_range vco_oscillates}}
    r1_open      {variant r1_open reuse vco_tuning benches {pll_lock} rows {lock reference}}
    dn_half_loop {variant dn_half_unit reuse vco_tuning benches {pll_lock} rows {spo}}
    dn_half_cb   {variant dn_half_unit reuse vco_tuning benches {spo_cb} rows {spo_cb}}
}
# 'reuse': results of the intact netlist a fault cannot change (the VCO for a loop-filter or CP
# fault), copied from build/<kit>/tt/ rather than simulated again (make them first).
if {![info exists table($fault)]} { puts stderr "unknown fault $fault"; exit 2 }
set out [file join $top build faults $fault]
set net [file join $out $kit.spice]
file mkdir $out
file delete [file join $out $kit.fault]
# the inputs' hash before the run (a file edited meanwhile makes the verdict stale)
source [file join $top check prov.tcl]
set benches [dict get $table($fault) benches]
if {[dict exists $table($fault) reuse]} { lappend benches {*}[dict get $table($fault) reuse] }
set rows [dict get $table($fault) rows]
set in_hash [prov_fault_hash $kit $fault $benches $rows short]
exec tclsh [file join $top bench faults netlist_fault.tcl] [dict get $table($fault) variant] [file join $top build $kit netlist cells.spice] $net >@ stdout
if {[dict exists $table($fault) reuse]} {
    file mkdir [file join $out $kit tt]
    foreach b [dict get $table($fault) reuse] {
        file copy -force [file join $top build $kit tt $b.meas] [file join $out $kit tt $b.meas]
    }
}
# A bench that measures nothing leaves its rows without a result: the checker fails them.
foreach b [dict get $table($fault) benches] {
    catch {exec tclsh [file join $top bench run.tcl] $kit tt $b -netlist $net -out $out >@ stdout 2>@ stderr}
}
set rc [catch {exec tclsh [file join $top check check.tcl] -build $out -kits $kit -corners tt \
                   -rows [dict get $table($fault) rows]} res]
puts $res
# The verdict as a result with its provenance (check/prov.tcl): build/faults/<fault>/<kit>.fault,
# read by check/unmet.tcl and kept by 'make results' (the loop faults cost CPU-hours).
set fh [open [file join $out $kit.fault] w]
puts $fh [prov_fault_stamp $kit $fault $benches $rows short $in_hash]
puts $fh "caught [expr {$rc ? 1 : 0}]"
close $fh
if {$rc} { puts "FAULT $kit $fault caught"; puts "1 passed, 0 failed"; exit 0 }
puts "FAULT $kit $fault MISSED"; puts "0 passed, 1 failed"; exit 1
