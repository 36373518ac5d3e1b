#!/usr/bin/env tclsh
# Runs one ngspice bench for one kit and corner.
# Usage: tclsh bench/run.tcl <kit> <corner> <bench> [-mode short|full] [-netlist F] [-out DIR] [-mm 1]
#                            [-view schematic|extracted]
# The result starts with a provenance header (check/prov.tcl): kit, corner, view, bench, mode,
# the hash of every input that made it, the time, commit and simulator. -view names what the
# netlist is: schematic (default without -netlist), extracted (a netlist extracted from the
# layout, -netlist given); any other netlist (a planted fault) is stamped view=other.
# The bench deck bench/<bench>.spice includes corner.inc (models, temperature, supply and the
# kit's bench parameters) and cells.spice (the kit netlist), and writes 'name value' lines
# to out.meas. The result lands in <out>/<kit>/<corner>/<bench>.meas (default out: build/).
set here [file dirname [file normalize [info script]]]
set top [file normalize [file join $here ..]]
source [file join $top kits kit.tcl]

lassign $argv kitname corner bench
array set opt [list -mode short -netlist "" -out [file join $top build] -mm 0 -view ""]
foreach {k v} [lrange $argv 3 end] {
    if {![info exists opt($k)]} { puts stderr "run.tcl: unknown option $k"; exit 2 }
    set opt($k) $v
}
load_kit $kitname
set c [kit_corner $corner]
set deck [file join $here $bench.spice]
if {![file exists $deck]} { puts stderr "run.tcl: no bench $deck"; exit 2 }
# A bench states the options it always needs on a line '*@ -opt value' (e.g. '*@ -mm 1'),
# and the benches whose results it starts from on a line '*@ uses <bench> ...': their
# figures of the same kit and corner come in as parameters u_<bench>_<name> (in .control:
# p_u_<bench>_<name>; the Makefile runs those benches first).
set uses {}
set fh [open $deck]
foreach line [split [read $fh] \n] {
    if {[regexp {^\*@\s+(-\S+)\s+(\S+)} $line -> k v]} { set opt($k) $v }
    if {[regexp {^\*@\s+uses\s+(.*)$} $line -> b]} { lappend uses {*}$b }
}
close $fh
if {$opt(-view) eq ""} { set opt(-view) [expr {$opt(-netlist) eq "" ? "schematic" : "other"}] }
if {$opt(-view) ni {schematic extracted other}} { puts stderr "run.tcl: -view schematic|extracted|other"; exit 2 }
if {$opt(-netlist) eq ""} { set opt(-netlist) [file join $top build $kitname netlist cells.spice] }
if {![file exists $opt(-netlist)]} { puts stderr "run.tcl: no netlist $opt(-netlist)"; exit 2 }

# -out may be relative (the Makefile passes build/): made absolute before the cd below.
set outdir [file join [file normalize $opt(-out)] $kitname $corner]
set rundir [file join $outdir $bench.run]
file delete -force $rundir [file join $outdir $bench.meas]
file mkdir $rundir

file copy [kit_path $kit(spiceinit)] [file join $rundir .spiceinit]
# one thread per simulator (ngspice-45 starts two OpenMP threads unless told): runs go side by
# side instead, one per core
set fh [open [file join $rundir .spiceinit] a]; puts $fh "set num_threads=1"; close $fh
set fh [open [file join $rundir corner.inc] w]
puts $fh "* $kitname $corner[expr {$opt(-mm) ? { with mismatch} : {}}], written by bench/run.tcl"
puts $fh [kit_corner_deck $corner $opt(-mm)]
puts $fh ".temp [dict get $c temp]"
# Gear integration: trapezoidal rings on the ideal sources that hold the CP output.
puts $fh ".option method=gear"
# Control-voltage range the CP headroom allows at this corner (hand analysis) as vc_lo/vc_hi.
source [file join $top analysis pll.tcl]
load_kit $kitname
lassign [control_range [dict get $c vdd]] vc_lo vc_hi
set params [list vdd [dict get $c vdd] vdd_nom $kit(vdd) short [expr {$opt(-mode) eq "short"}] mm $opt(-mm) \
                vc_lo $vc_lo vc_hi $vc_hi vc_mid [expr {($vc_lo + $vc_hi)/2.0}] trim_nom $sz(trim_nom) \
                i0 $dsn(i0)]
foreach k [lsort [array names kit bp,*]] { lappend params [string range $k 3 end] $kit($k) }
foreach b $uses {
    set f [file join $outdir $b.meas]
    if {![file exists $f]} { puts stderr "run.tcl: $bench uses $f: run bench $b first"; exit 2 }
    set uh [open $f]
    foreach line [split [read $uh] \n] {
        if {[regexp {^(\w+)\s+(\S+)$} $line -> n v]} { lappend params u_${b}_$n $v }
    }
    close $uh
}
foreach {k v} $params {
    puts $fh ".param $k=$v"
    puts $fh ".csparam p_$k=$v"
}
puts $fh ".include \"[file normalize $opt(-netlist)]\""
close $fh
# Benches may use generic devices too; they are translated like the topology.
source [file join $top netlist gen.tcl]
set fh [open [file join $rundir $bench.spice] w]
puts $fh [translate_file $deck]
close $fh

# the inputs' hash before the run (check/prov.tcl)
source [file join $top check prov.tcl]
set in_hash [prov_hash $kitname $corner $bench $opt(-view) $opt(-mode)]
foreach {k v} $kit(env) { set env($k) $v }
cd $rundir
set t0 [clock milliseconds]
set rc [catch {exec ngspice -b $bench.spice > ngspice.log 2>@1} err]
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
# A simulator stopped by a signal (killed, out of memory) leaves a partial out.meas: no result.
if {$rc && [lindex $::errorCode 0] eq "CHILDKILLED"} {
    puts stderr "run.tcl: $kitname $corner $bench: ngspice stopped by [lindex $::errorCode 2]; no measurements kept"
    exit 1
}
if {![file exists out.meas] || [file size out.meas] == 0} {
    puts stderr "run.tcl: $kitname $corner $bench wrote no measurements (see [file join $rundir ngspice.log])"
    exit 1
}
set fh [open out.meas]; set body [read $fh]; close $fh
set fh [open [file join $outdir $bench.meas] w]
puts $fh [prov_stamp $kitname $corner $bench $opt(-view) $opt(-mode) [format %.0f $dt] $in_hash]
puts -nonewline $fh $body
close $fh
set fh [open [file join $outdir $bench.time] w]; puts $fh $dt; close $fh
puts "bench $kitname $corner $bench ($opt(-mode)) done in ${dt}s -> [file join $outdir $bench.meas]"
