#!/usr/bin/env tclsh
# Runs one ngspice bench for one kit and corner.
# Usage: tclsh bench/run.tcl <kit> <corner> <bench> [-mode short|full|ends] [-netlist F] [-out DIR] [-mm 1]
#                            [-view schematic|extracted]
# The result starts with a provenance header (check/prov.tcl): kit, corner, view, bench, mode,
# the hash of every input that made it, the time, commit and simulator. -view names what the
# netlist is: schematic (default without -netlist), extracted (a netlist extracted from the
# layout, -netlist given); any other netlist (a planted fault) is stamped view=other.
# The bench deck bench/<bench>.spice includes corner.inc (models, temperature, supply and the
# kit's bench parameters) and cells.spice (the kit netlist), and writes 'name value' lines
# to out.meas. The result lands in <out>/<kit>/<corner>/<bench>.meas (default out: build/).
# Every least, greatest or worst figure of a bench is declared in its header and computed here
# by the one reduction procedure (check/reduce.tcl) from the items the bench writes:
#   *@ reduce <figure> <min|max|minabs|maxabs> <item glob> ... [-all <flag glob>]
# (minabs/maxabs give the magnitude; -all: the figure is written only when every item matching
# the flag glob is 1, e.g. every case locked; with no item at all the figure is not written, so
# the rows that read it fail as missing; a bench that writes a declared figure itself is
# refused).
# No result is kept, and the runner exits 1 naming why, when ngspice exits with an error or is
# stopped, when its log holds an error line (ngspice exits 0 after 'Error: ...', a failed
# 'meas' or a missing vector), or when out.meas is missing, empty or holds a line that is not
# 'name number' (each name once).
# Every bench states its repeatability, '*@ repeatability <rel>': how closely two runs of the same
# inputs agree (fixed seeds, one thread: bit for bit); check/unmet.tcl compares an item's figure
# with the best its entry records within it.
# A measurement the bench expects may find nothing (an edge
# that a stopped oscillator never gives; the bench presets its default and handles it) is named
# on a line '*@ may-fail <name> ...': only its own 'Error: measure <name>' and 'meas ... <name>
# ... failed!' lines are let through.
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
set mayfail {}
set fh [open $deck]
foreach line [split [read $fh] \n] {
    if {[regexp {^\*@\s+(-\S+)\s+(\S+)} $line -> k v]} { set opt($k) $v }
    if {[regexp {^\*@\s+uses\s+(.*)$} $line -> b]} { lappend uses {*}$b }
    if {[regexp {^\*@\s+may-fail\s+(.*)$} $line -> b]} { lappend mayfail {*}$b }
}
close $fh
# the declared reductions (check/reduce.tcl)
source [file join $top check reduce.tcl]
set fh [open $deck]; set decktext [read $fh]; close $fh
if {[catch {reduce_decls $decktext} reduces]} { puts stderr "run.tcl: $bench: $reduces"; exit 2 }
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
# the form: short (CI), full, or ends (the VCO tuning at the two ends of the control range only:
# the CI's form over the PVT matrix; a bench that knows no ends form runs its full form)
if {$opt(-mode) ni {short full ends}} { puts stderr "run.tcl: -mode short|full|ends"; exit 2 }
set params [list vdd [dict get $c vdd] vdd_nom $kit(vdd) short [expr {$opt(-mode) eq "short"}] ends [expr {$opt(-mode) eq "ends"}] mm $opt(-mm) \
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
# Wiring loads of the laid-out nets (issue 14): the kit table's dsn(cw,<cell>) {net C ...}, the
# extracted wiring capacitance of those nets of <cell> in the tiled PLL, is a design input of
# the schematic benches. Every net of it comes in as a parameter cw_<cell>_<net> (0 on an
# extracted netlist, which carries its wiring itself), for the bench to put on its own nodes
# (a port of the cell is a node of the bench); and on a topology netlist (schematic, or a
# planted-fault copy) the runner puts a capacitor of that value to ground on every internal
# net listed, in every instance of the cell the bench places, at any depth (the ring nets of
# the VCO, xvco.a1 .. xpll.xv.b4). These capacitors belong to the bench, never to a cell: the
# devices are sized to carry them.
set wires {}
foreach key [lsort [array names dsn cw,*]] {
    set wc [string range $key 3 end]
    foreach {n cv} $dsn($key) {
        lappend params cw_${wc}_$n [expr {$opt(-view) eq "extracted" ? 0 : $cv}]
        # the design value in every view, for a bench's own reference circuit drawn beside the
        # cell under test (bench/cell_delay_stage.spice)
        lappend params cwd_${wc}_$n $cv
        dict set wires $wc $n $cv
    }
}
foreach {k v} $params {
    puts $fh ".param $k=$v"
    puts $fh ".csparam p_$k=$v"
}
puts $fh ".include \"[file normalize $opt(-netlist)]\""
if {$opt(-view) ne "extracted" && [dict size $wires]} {
    # the netlist's subcircuits: ports and instances {name cell}
    set nfh [open $opt(-netlist)]; set ntext [regsub -all {\n\+} [read $nfh] { }]; close $nfh
    set subs [dict create]; set cur ""
    foreach line [split $ntext \n] {
        set t [regexp -inline -all {\S+} $line]
        if {![llength $t]} continue
        if {[string equal -nocase [lindex $t 0] .subckt]} { set cur [lindex $t 1]; dict set subs $cur [dict create ports [lrange $t 2 end] insts {}]; continue }
        if {[string match -nocase .ends* [lindex $t 0]]} { set cur ""; continue }
        if {$cur ne "" && [string match -nocase x* [lindex $t 0]]} {
            set toks [lmap x [lrange $t 1 end] {expr {[string match *=* $x] ? [continue] : $x}}]
            dict with subs $cur { lappend insts [list [lindex $t 0] [lindex $toks end]] }
        }
    }
    proc wire_walk {path cell} {
        upvar #0 subs subs wires wires wlines wlines
        if {![dict exists $subs $cell]} return
        if {[dict exists $wires $cell]} {
            dict for {n cv} [dict get $wires $cell] {
                if {$n in [dict get $subs $cell ports]} continue
                lappend wlines "Cw_[string map {. _} $path]_$n $path.$n 0 $cv"
            }
        }
        foreach i [dict get $subs $cell insts] { wire_walk "$path.[string tolower [lindex $i 0]]" [lindex $i 1] }
    }
    set wlines {}
    set dfh [open $deck]; set dtext [regsub -all {\n\+} [read $dfh] { }]; close $dfh
    set insub 0
    foreach line [split $dtext \n] {
        set t [regexp -inline -all {\S+} $line]
        if {![llength $t]} continue
        if {[string equal -nocase [lindex $t 0] .subckt]} { set insub 1; continue }
        if {[string match -nocase .ends* [lindex $t 0]]} { set insub 0; continue }
        if {[string equal -nocase [lindex $t 0] .control]} break
        if {$insub || ![string match -nocase x* [lindex $t 0]]} continue
        set toks [lmap x [lrange $t 1 end] {expr {[string match *=* $x] ? [continue] : $x}}]
        wire_walk [string tolower [lindex $t 0]] [lindex $toks end]
    }
    if {[llength $wlines]} {
        puts $fh "* wiring loads of the laid-out nets (kit table dsn(cw,*)), a bench load"
        puts $fh [join $wlines \n]
    }
}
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
# No result from a failed run: a simulator stopped by a signal (killed, out of memory) or
# exiting with an error, an error line in its log, or measurements that do not read.
proc refuse {why} {
    global kitname corner bench rundir
    puts stderr "run.tcl: $kitname $corner $bench: $why; no measurements kept (see [file join $rundir ngspice.log])"
    exit 1
}
if {$rc && [lindex $::errorCode 0] eq "CHILDKILLED"} { refuse "ngspice stopped by [lindex $::errorCode 2]" }
if {$rc} { refuse "ngspice exited with an error ([lindex [split [string trim $err] \n] end])" }
set fh [open ngspice.log]; set log [read $fh]; close $fh
set bad {}
foreach l [regexp -all -inline -line {^.*(?:\mError\M|^\s*Fatal|failed!$|Warning from checkvalid|no such vector|[Uu]ndefined).*$} $log] {
    set ok 0
    foreach m $mayfail {
        if {[regexp "^error: measure\\s+[string tolower $m]\\s" [string tolower $l]] ||
            [regexp "^\\s*meas\\s+\\S+\\s+[string tolower $m]\\s.*failed!$" [string tolower $l]]} { set ok 1 }
    }
    if {!$ok} { lappend bad $l }
}
if {[llength $bad]} { refuse "[llength $bad] error line(s) in the log, first: [string trim [lindex $bad 0]]" }
if {![file exists out.meas] || [file size out.meas] == 0} { refuse "no measurements written" }
set fh [open out.meas]; set body [read $fh]; close $fh
set items {}
foreach line [split $body \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]] || [regexp -nocase {nan|inf} [lindex $line 1]]} {
        refuse "unreadable measurement line '$line'"
    }
    if {[dict exists $items [lindex $line 0]]} { refuse "[lindex $line 0] written twice" }
    dict set items {*}$line
}
if {![dict size $items]} { refuse "no measurements written" }
# the declared reductions (check/reduce.tcl), from the items in the order written
if {[catch {reduce_apply $reduces $items} res]} { refuse $res }
lassign $res figs notes
foreach n $notes { puts "run.tcl: $bench: $n" }
foreach {f v} $figs { append body "$f $v\n" }
set fh [open [file join $outdir $bench.meas] w]
puts $fh [prov_stamp $kitname $corner $bench $opt(-view) $opt(-mode) [format %.0f $dt] $in_hash]
puts -nonewline $fh $body
close $fh
set fh [open [file join $outdir $bench.time] w]; puts $fh $dt; close $fh
puts "bench $kitname $corner $bench ($opt(-mode)) done in ${dt}s -> [file join $outdir $bench.meas]"
