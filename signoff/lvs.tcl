#!/usr/bin/env tclsh
# LVS of one cell against its subcircuit in build/<kit>/netlist/cells.spice (with the
# subcircuits it calls, so cells with X instances, e.g. bias -> inv, are flattened alike).
# Layout netlist: flat Magic extraction (ext2spice hierarchy off, subcircuit top on): a
# hierarchical netlist can hide a short made in the parent cell (toolchain notes).
#   kit(lvs,tool) netgen : netgen with kit(netgen_setup).
#   kit(lvs,tool) klayout: the kit's KLayout LVS on the GDS (reference as CDL, flattened:
#                          signoff/lib.tcl so_flatten) AND netgen on the Magic extraction: a
#                          PASS needs both (KLayout passed a schematic without the clkout port
#                          that netgen failed on pin matching).
#   netgen's verdict is its final result on the top cell (so_netgen_verdict), never a "Circuits
#   match uniquely" found anywhere in the report (netgen writes it for every cell compared on
#   the way, and exits 0 whatever the result).
#   KLayout's verdict: "Comparison mode: PASS", exit status 0, no error in its log or summary,
#   and its lvsdb written.
#   A KLayout FAIL names its property errors: devices left unpaired on both sides, of one
#   class, whose W or L differ (KLayout does not pair a device whose parameters differ; the
#   lvsdb's cross-reference lists it unmatched on both sides).
# Port order: both tools pair pins by name, but every bench and every netlist that instantiates
# the cell connects by position, so the schematic subcircuit's port list is compared with the
# layout's (the extracted subcircuit line: Magic writes the ports in the order the layout numbers
# them) and any difference fails, naming the ports (so_port_compare).
# Loud failures: a missing or unreadable netlist, report or extraction, a tool that did not run
# or exited non-zero, an error in a tool's log, a cell not found: FAIL with the reason, never PASS.
# Usage: tclsh signoff/lvs.tcl <kit> <cell> [-ref <subckt>] [-netlist <file>]
#   -ref: compare against another subcircuit, e.g. a fault variant inv_short against inv
#   -netlist: read the schematic from <file> instead of build/<kit>/netlist/cells.spice (tests
#             damage a copy, never the build's netlist)
# Output: build/<kit>/lvs/<cell>/, and the line  LVS <kit> <cell> PASS|FAIL <detail>
#   (every failure path prints it: so_die with ::so_verdict set)
source [file join [file dirname [file normalize [info script]]] lib.tcl]
if {[llength $argv] < 2} { puts stderr "usage: lvs.tcl <kit> <cell> \[-ref subckt\] \[-netlist file\]"; exit 2 }
lassign $argv kitname cell
set ::so_verdict "LVS $kitname $cell"
so_init $kitname $cell
array set opt [so_opts [list -ref $cell -netlist {}]]
set ref $opt(-ref)
if {$opt(-netlist) ne ""} { set ::so_netlist [file normalize $opt(-netlist)] }

# KLayout's lvsdb: the devices whose W or L differ between layout and reference, per circuit:
# those KLayout paired with a warning (cross-reference status W: a small difference), and those
# each side leaves unpaired, paired up by class (the layout's D$<model>[$n] against the
# reference's <model>): "<ref name>: w <layout> layout, <ref> reference (<model>)", worded as
# netgen's property errors are below.
proc kl_property_errors {lvsdb} {
    if {![file exists $lvsdb]} { return {} }
    set fh [open $lvsdb]; set text [read $fh]; close $fh
    set sec ""; set circ ""; set dev ""
    array set devs {}
    set unpaired {}
    set paired {}
    foreach line [split $text \n] {
        if {[regexp {^([JHZ])\($} $line -> sec]} continue
        if {$sec in {J H}} {
            if {[regexp {^ X\((\S+)} $line -> circ]} continue
            if {[regexp {^  D\((\d+) (\S+)$} $line -> id cls]} {
                set dev [list $sec $circ $id]
                set devs($dev) [dict create class [regsub {\$\d+$} [regsub {^D\$} $cls {}] {}] name $id]
                continue
            }
            if {$dev ne "" && [regexp {^   I\((\S+)\)} $line -> n]} { dict set devs($dev) name $n }
            if {$dev ne "" && [regexp {^   E\((W|L) (\S+)\)} $line -> k v]} { dict set devs($dev) $k $v }
            if {[regexp {^  \)} $line]} { set dev "" }
        } elseif {$sec eq "Z"} {
            if {[regexp {^ X\((\S+) (\S+)} $line -> lc rc]} continue
            if {[regexp {^   D\((\S+) (\S+) (\S+)\)} $line -> a b st]} {
                if {$a eq "()" && $b ne "()"} { lappend unpaired [list H $rc $b] }
                if {$b eq "()" && $a ne "()"} { lappend unpaired [list J $lc $a] }
                # paired, but not a plain match (W: matched with a warning, its parameters differ)
                if {$a ne "()" && $b ne "()" && $st ne "1"} { lappend paired [list [list J $lc $a] [list H $rc $b]] }
            }
        }
    }
    # per class, only where both sides leave the same number unpaired (a short or an open
    # merges or splits devices: their counts differ, and that is no property error)
    set side [dict create]
    foreach u $unpaired {
        if {![info exists devs($u)]} continue
        dict lappend side [dict get $devs($u) class] [lindex $u 0] $devs($u)
    }
    set out {}
    set pairs {}
    foreach pr $paired {
        lassign $pr l r
        if {[info exists devs($l)] && [info exists devs($r)]} { lappend pairs $devs($r) $devs($l) }
    }
    dict for {cls lst} $side {
        set ref {}; set lay {}
        foreach {s d} $lst { if {$s eq "H"} { lappend ref $d } else { lappend lay $d } }
        if {[llength $ref] != [llength $lay]} continue
        foreach rd $ref ld $lay { lappend pairs $rd $ld }
    }
    foreach {rd ld} $pairs {
        set diff {}
        foreach k {W L} {
            if {[dict exists $rd $k] && [dict exists $ld $k] && [dict get $rd $k] != [dict get $ld $k]} {
                lappend diff "[string tolower $k] [dict get $ld $k] layout, [dict get $rd $k] reference"
            }
        }
        if {[llength $diff]} { lappend out "[dict get $rd name]: [join $diff {; }] ([dict get $rd class])" }
    }
    return $out
}

# Run folder build/<kit>/lvs/<cell>, or <cell>.<netlist name> against a -netlist copy (a test's
# damaged schematic must not overwrite the sign-off's own run of the cell).
set run [file join $::so_build lvs [expr {$opt(-netlist) eq "" ? $cell : "$cell.[file rootname [file tail $opt(-netlist)]]"}]]
file delete -force $run
file mkdir $run

# Text of a file, or the step fails (a report or netlist that is missing or unreadable).
proc readf {f what} {
    if {![file isfile $f]} { so_die "$what not written: $f" }
    if {[catch {open $f} fh]} { so_die "$what unreadable: $fh" }
    set t [read $fh]; close $fh
    if {[string trim $t] eq ""} { so_die "$what empty: $f" }
    return $t
}
# Lines of a tool log that report an error (a word "error", not "errors": netgen's "Property
# errors were found" is a verdict, read elsewhere), or that show a Tcl error trace.
proc log_errors {text} {
    regexp -all -inline -line -nocase {^.*(?:\merror\M|while executing|cannot find cell|traceback).*$} $text
}

# Reference: the subcircuit, renamed to the layout cell name so that a fault variant
# compares against the original topology.
set sub [so_ref_netlist $ref]
if {$ref ne $cell} {
    set sub [regsub -nocase -line "^(\\.subckt\\s+)${ref}(\\s)" $sub "\\1$cell\\2"]
    set sub [regsub -nocase -line "^(\\.ends)\\s+${ref}\\s*$" $sub "\\1 $cell"]
}
if {[catch {so_subckt_ports $sub $cell} sch_ports]} { so_die "schematic: $sch_ports" }
set reff [file join $run $cell.ref.spice]
set fh [open $reff w]; puts $fh "* reference: subckt $ref of [so_netlist_file]\n$sub"; close $fh

# Flat extraction of the layout.
set lay [file join $run $cell.spice]
so_magic $run extract [string map [list %RUN% $run %OUT% $lay] {
    load $::so_cell
    select top cell
    extract path %RUN%
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -p %RUN% -o %OUT% $::so_cell
}]
set laytext [readf $lay "Magic's extracted netlist (see $run/extract.log)"]
set e [log_errors [readf [file join $run extract.log] "Magic's extraction log"]]
if {[llength $e]} { so_die "Magic's extraction log reports an error: [lindex $e 0]" }
if {[catch {so_subckt_ports $laytext $cell} lay_ports]} { so_die "Magic's extracted netlist $lay: $lay_ports" }

# Port order and names, schematic against layout.
set port_problems [so_port_compare $sch_ports $lay_ports]

# netgen (primary on netgen kits, beside KLayout elsewhere): {ok detail}.
proc run_netgen {run lay reff cell} {
    global kit
    set rep [file join $run netgen.out]
    set log [file join $run netgen.log]
    lassign [so_exec $run $log [list netgen -batch lvs \
        "$lay $cell" "$reff $cell" [so_path $kit(netgen_setup)] $rep -json]] rc out
    if {$rc} { return [list 0 "netgen exited with an error (see $log)"] }
    set e [log_errors $out]
    if {[llength $e]} { return [list 0 "error in netgen's log: [lindex $e 0]"] }
    if {![file isfile $rep]} { return [list 0 "netgen wrote no report (see $log)"] }
    set fh [open $rep]; set txt [read $fh]; close $fh
    lassign [so_netgen_verdict $txt $cell] ok verdict
    if {$ok} { return [list 1 "circuits match uniquely, no property errors"] }
    set det [list $verdict]
    foreach pat {{Number of devices: .*\*\*Mismatch\*\*.*} {Number of nets: .*\*\*Mismatch\*\*.*}} {
        foreach m [regexp -all -inline -line "\[^\n\]*$pat" $txt] { lappend det [regsub -all {\s+} [string trim $m] { }] }
    }
    # the nets netgen could not match (its "NET mismatches" fragments: "Net: <layout> |Net:
    # <schematic>"), the first few, so that the verdict names where the netlists differ
    set nm [regexp -all -inline -line {^Net: (\S+)\s+\|Net: (\S+)\s*$} $txt]
    set nl [lsort -unique [lmap {- a b} $nm {expr {$a eq "vss" || $a eq "vdd" ? [continue] : "$a|$b"}}]]
    if {[llength $nl]} {
        lappend det "net mismatches (layout|schematic): [join [lrange $nl 0 5] {, }][expr {[llength $nl] > 6 ? " and [expr {[llength $nl] - 6}] more" : {}}]"
    }
    # property errors: "<model>:<layout device> vs. <model>:<reference device>:" then one line
    # per property: " w circuit1: 1.62   circuit2: 1.6   (delta=1.24%, cutoff=1%)"
    set pl {}
    set dev ""
    foreach l [split $txt \n] {
        # the reference device's name without its cell and model parts (bias:B/<model>:MNA -> B/MNA)
        if {[regexp {^(\S+) vs\. (\S+):$} $l -> a b]} { set dev [regsub -all {[^/:]+:} $b {}]; continue }
        if {$dev ne "" && [regexp {^\s*(\S+) circuit1: (\S+)\s+circuit2: (\S+)\s*(.*)$} $l -> k v1 v2 rest]} {
            lappend pl "$dev: $k $v1 layout, $v2 reference [string trim $rest]"
            continue
        }
        set dev ""
    }
    if {[llength $pl]} { lappend det "property errors: [join $pl {, }]" }
    return [list 0 [join $det "; "]]
}

set fails {}
set passes {}
if {$kit(lvs,tool) eq "klayout"} {
    # KLayout LVS: the reference as CDL (KLayout reads an X line as a subcircuit call: the
    # kit's MOS, resistor and MIM lines become M, R and C lines; the model is the last token
    # before the parameters).
    set cdl [file join $run $cell.cdl]
    set prefix [dict create $kit(nmos) M $kit(pmos) M $kit(res) R $kit(cap) C]
    set lines {}
    foreach l [split [so_flatten $sub $cell] \n] {
        if {[regexp {^[Xx](\S+)\s+(.*)$} $l -> n rest]} {
            set model [lindex [lsearch -all -inline -not -glob [regexp -inline -all {\S+} $rest] *=*] end]
            if {[dict exists $prefix $model]} { set l "[dict get $prefix $model]$n $rest" }
        }
        lappend lines $l
    }
    set fh [open $cdl w]; puts $fh [join $lines \n]; close $fh
    set cmd [string map [list %GDS% [file join $::so_laydir $cell.gds] %REF% $cdl %CELL% $cell %RUN% $run] \
        [so_path $kit(lvs,cmd)]]
    lassign [so_exec [so_path $kit(lvs,dir)] [file join $run klayout.log] $cmd] rc out
    # run_lvs.py logs "| ERROR |" lines and counts them in its summary ("| Errors | n |").
    set kerr [regexp -all -inline -line {^.*\|\s*ERROR\s*\|.*$} $out]
    set nerr ""
    regexp -line {\|\s*Errors\s*\|\s*(\d+)\s*\|} $out -> nerr
    if {![regexp {Comparison mode: (PASS|FAIL)([^|\n]*)} $out -> res why]} {
        lappend fails "klayout: no comparison result (see $run/klayout.log)"
    } elseif {$res eq "PASS" && !$rc && $nerr eq "0" && ![llength $kerr] && [file isfile [file join $run $cell.lvsdb]]} {
        lappend passes "klayout: PASS[string trimright $why]"
    } else {
        set d "klayout: $res[string trimright $why]"
        if {$rc} { append d "; exit status $rc" }
        if {$nerr eq ""} { append d "; no error count in its summary" }
        if {$res eq "PASS" && [llength $kerr]} { append d "; error in its log: [string trim [lindex $kerr 0]]" }
        if {![file isfile [file join $run $cell.lvsdb]]} { append d "; no lvsdb written" }
        set pm [kl_property_errors [file join $run $cell.lvsdb]]
        if {[llength $pm]} { append d "; property errors: [join $pm {, }]" }
        lappend fails $d
    }
}
lassign [run_netgen $run $lay $reff $cell] nok ndet
if {$nok} { lappend passes "netgen: $ndet" } else { lappend fails "netgen: FAIL $ndet" }
if {[llength $port_problems]} {
    lappend fails "ports: [join $port_problems {; }]"
} else {
    lappend passes "ports: [llength $sch_ports] in the schematic's order"
}
set ok [expr {![llength $fails]}]
puts "LVS $kitname $cell [expr {$ok ? {PASS} : {FAIL}}] [join [expr {$ok ? $passes : $fails}] {; }]"
exit [expr {!$ok}]
