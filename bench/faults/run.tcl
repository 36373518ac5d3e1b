#!/usr/bin/env tclsh
# Runs one planted netlist fault and holds its benches against the fault's rows. The variant is
# made from build/<kit>/netlist/cells.spice (bench/faults/netlist_fault.tcl, a copy), its
# benches run at tt into build/faults/<f>/. A fault counts as caught only when
#   - every bench of the variant ran to a result (a crash, an error line in the simulator's log
#     or a result that does not read is no catch: bench/run.tcl keeps no result then),
#   - the checker's lines for the fault's rows say what the fault must trip, each 'expect'
#     pattern below matching its output (a measured figure past its limit, or for a loop that
#     must not lock, no lock figure from a loop that ran: the 'result' patterns must match the
#     variant's own result file), and
#   - the control passes: the same rows on the intact design at tt (the fault's unplanted
#     original, whose result of the same benches is read from build/<kit>/tt/ or, for the
#     closed loop that CI does not run, the committed results/<kit>/tt/schematic/, fresh in
#     either case), so that the fault is caught for what was planted.
# Usage: tclsh bench/faults/run.tcl <kit> <fault>
set top [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv kit fault
# fault -> netlist variant, benches, rows it must fail, the expected checker lines (regexps over
# the checker's output, each must match) and patterns its own result files must hold
array set table {
    dn_half      {variant dn_half benches {cp_mc} rows {mismatch trim_cover}
                  expect {{^CHECK \S+ tt mismatch measured=[-0-9.]\S* .* FAIL$} {^CHECK \S+ tt trim_cover measured=[-0-9.]\S* .* FAIL$}}}
    dly_short    {variant dly_short benches {vco_tuning} rows {vco_range vco_oscillates}
                  expect {{^CHECK \S+ tt vco_oscillates measured=0 .* FAIL$}}}
    r1_open      {variant r1_open reuse vco_tuning benches {pll_op pll_lock} rows {lock reference}
                  expect {{^CHECK \S+ tt lock measured=none .* FAIL$} {^CHECK \S+ tt reference measured=none .* FAIL$}}
                  result {pll_lock {^locked_n20 0$}}}
    dn_half_loop {variant dn_half_unit reuse vco_tuning benches {pll_op pll_lock} rows {spo}
                  expect {{^CHECK \S+ tt spo measured=(?:[-0-9.]\S*|none) .* FAIL$}}}
    dn_half_cb   {variant dn_half_unit reuse vco_tuning benches {spo_cb} rows {spo_cb}
                  expect {{^CHECK \S+ tt spo_cb measured=[-0-9.]\S* .* FAIL$}}}
}
# 'reuse': results of the intact netlist a fault cannot change (the VCO for a loop-filter or CP
# fault), copied from build/<kit>/tt/ rather than simulated again (make them first). The closed
# loop starts from pll_op's operating point (node sets), run on the variant itself.
# dn_half_loop: the halved DN unit must fail the spo row, by an SPO past its limit or, where the
# loop with it does not settle in the short form's window (no SPO figure: measured=none from a
# bench that ran to its result, 'ran' below; the intact loop, the control, locks and passes in
# the same window), by the want of one (after the dividers' 2x clock inputs, commit cf822d7, it
# did not settle on either kit).
if {![info exists table($fault)]} { puts stderr "unknown fault $fault"; exit 2 }
set t $table($fault)
set out [file join $top build faults $fault]
set net [file join $out $kit.spice]
file mkdir $out
file delete [file join $out $kit.fault]
file delete -force [file join $out $kit]
# the inputs' hash before the run (a file edited meanwhile makes the verdict stale)
source [file join $top check prov.tcl]
set benches [dict get $t benches]
if {[dict exists $t reuse]} { lappend benches {*}[dict get $t reuse] }
set rows [dict get $t rows]
set in_hash [prov_fault_hash $kit $fault $benches $rows short]
proc rd {f} { set fh [open $f]; set x [read $fh]; close $fh; return $x }
proc verdict {caught why} {
    global out kit fault benches rows in_hash
    set fh [open [file join $out $kit.fault] w]
    puts $fh [prov_fault_stamp $kit $fault $benches $rows short $in_hash]
    puts $fh "caught $caught"
    foreach w $why { puts $fh "# $w" }
    close $fh
    foreach w $why { puts "  $w" }
    if {$caught} { puts "FAULT $kit $fault caught"; puts "1 passed, 0 failed"; exit 0 }
    puts "FAULT $kit $fault NOT CAUGHT"; puts "0 passed, 1 failed"; exit 1
}

# ---- the variant (first: the control below reads the intact results when it has run)
set why {}
exec tclsh [file join $top bench faults netlist_fault.tcl] [dict get $t variant] [file join $top build $kit netlist cells.spice] $net >@ stdout
if {[dict exists $t reuse]} {
    file mkdir [file join $out $kit tt]
    foreach b [dict get $t reuse] {
        file copy -force [file join $top build $kit tt $b.meas] [file join $out $kit tt $b.meas]
    }
}
set ran 1
foreach b [dict get $t benches] {
    if {[catch {exec tclsh [file join $top bench run.tcl] $kit tt $b -netlist $net -out $out >@ stdout 2>@ stderr}]} {
        set ran 0; lappend why "variant: bench $b gave no result (a crash or an error is no catch)"
    }
}
# ---- the control: the fault's rows on the intact design's fresh results at tt
set cdir [file join $out control]
file delete -force $cdir
file mkdir [file join $cdir $kit tt]
foreach b $benches {
    set src {}
    foreach f [list [file join $top build $kit tt $b.meas] [prov_result_file [file join $top results] $kit tt schematic $b]] {
        if {[prov_state $f schematic] eq "fresh"} { set src $f; break }
    }
    if {$src eq {}} { lappend why "control: no fresh result of $b at $kit tt (run make KIT=$kit build/$kit/tt/$b.meas first)"; continue }
    file copy -force $src [file join $cdir $kit tt $b.meas]
    lappend why "control: $b from [prov_rel $src]"
}
set crc [catch {exec tclsh [file join $top check check.tcl] -build $cdir -kits $kit -corners tt -rows $rows} cres]
set control_ok [expr {!$crc && [llength [lsearch -all -regexp $why {^control: no fresh}]] == 0}]
lappend why "control ([expr {$control_ok ? {passes} : {FAILS}}]): [join [regexp -all -inline -line {^CHECK .*$} $cres] { | }]"

set rc [catch {exec tclsh [file join $top check check.tcl] -build $out -kits $kit -corners tt -rows $rows} res]
puts $res
set hit 1
foreach e [dict get $t expect] {
    if {![regexp -line -- $e $res]} { set hit 0; lappend why "variant: no checker line matches /$e/" }
}
if {[dict exists $t result]} {
    foreach {b pat} [dict get $t result] {
        set f [file join $out $kit tt $b.meas]
        if {![file exists $f] || ![regexp -line -- $pat [rd $f]]} { set hit 0; lappend why "variant: the $b result does not hold /$pat/" }
    }
}
if {$ran && $hit && !$rc} { set hit 0; lappend why "variant: the checker passed it" }
verdict [expr {$ran && $hit && $control_ok}] $why
