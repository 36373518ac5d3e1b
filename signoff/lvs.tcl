#!/usr/bin/env tclsh
# LVS of one cell against its subcircuit in build/<kit>/netlist/cells.spice (with the
# subcircuits it calls, so cells with X instances, e.g. bias -> inv, are flattened alike).
# Layout netlist: flat Magic extraction (ext2spice hierarchy off, subcircuit top on): a
# hierarchical netlist can hide a short made in the parent cell (toolchain notes).
#   kit(lvs,tool) netgen : netgen with kit(netgen_setup). PASS = "Circuits match uniquely"
#                          and no property errors (netgen exits 0 either way).
#   kit(lvs,tool) klayout: the kit's KLayout LVS on the GDS (reference as CDL, flattened:
#                          signoff/lib.tcl so_flatten), PASS =
#                          "Comparison mode: PASS"; netgen runs beside it as second opinion.
#   A KLayout FAIL names its property errors: devices left unpaired on both sides, of one
#   class, whose W or L differ (KLayout does not pair a device whose parameters differ; the
#   lvsdb's cross-reference lists it unmatched on both sides).
# Usage: tclsh signoff/lvs.tcl <kit> <cell> [-ref <subckt>]   (-ref: compare against another
#        subcircuit, e.g. a fault variant inv_short against inv)
# Output: build/<kit>/lvs/<cell>/, and the line  LVS <kit> <cell> PASS|FAIL <detail>
source [file join [file dirname [file normalize [info script]]] lib.tcl]
if {[llength $argv] < 2} { puts stderr "usage: lvs.tcl <kit> <cell> \[-ref subckt\]"; exit 2 }
lassign $argv kitname cell
so_init $kitname $cell
array set opt [so_opts [list -ref $cell]]
set ref $opt(-ref)

# KLayout's lvsdb: the devices each side leaves unpaired, per circuit, paired up by class (the
# layout's D$<model> against the reference's <model>) where W or L differ:
# "<model> <ref name>: W <layout> layout, <ref> reference".
proc kl_property_errors {lvsdb} {
    if {![file exists $lvsdb]} { return {} }
    set fh [open $lvsdb]; set text [read $fh]; close $fh
    set sec ""; set circ ""; set dev ""
    array set devs {}
    set unpaired {}
    foreach line [split $text \n] {
        if {[regexp {^([JHZ])\($} $line -> sec]} continue
        if {$sec in {J H}} {
            if {[regexp {^ X\((\S+)} $line -> circ]} continue
            if {[regexp {^  D\((\d+) (\S+)$} $line -> id cls]} {
                set dev [list $sec $circ $id]
                set devs($dev) [dict create class [regsub {^D\$} $cls {}] name $id]
                continue
            }
            if {$dev ne "" && [regexp {^   I\((\S+)\)} $line -> n]} { dict set devs($dev) name $n }
            if {$dev ne "" && [regexp {^   E\((W|L) (\S+)\)} $line -> k v]} { dict set devs($dev) $k $v }
            if {[regexp {^  \)} $line]} { set dev "" }
        } elseif {$sec eq "Z"} {
            if {[regexp {^ X\((\S+) (\S+)} $line -> lc rc]} continue
            if {[regexp {^   D\((\S+) (\S+) } $line -> a b]} {
                if {$a eq "()" && $b ne "()"} { lappend unpaired [list H $rc $b] }
                if {$b eq "()" && $a ne "()"} { lappend unpaired [list J $lc $a] }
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
    dict for {cls lst} $side {
        set ref {}; set lay {}
        foreach {s d} $lst { if {$s eq "H"} { lappend ref $d } else { lappend lay $d } }
        if {[llength $ref] != [llength $lay]} continue
        foreach rd $ref ld $lay {
            set diff {}
            foreach k {W L} {
                if {[dict exists $rd $k] && [dict exists $ld $k] && [dict get $rd $k] != [dict get $ld $k]} {
                    lappend diff "$k [dict get $ld $k] layout, [dict get $rd $k] reference"
                }
            }
            if {[llength $diff]} { lappend out "$cls [dict get $rd name]: [join $diff {; }]" }
        }
    }
    return $out
}

set run [file join $::so_build lvs $cell]
file delete -force $run
file mkdir $run

# Reference: the subcircuit, renamed to the layout cell name so that a fault variant
# compares against the original topology.
set sub [so_ref_netlist $ref]
if {$ref ne $cell} {
    set sub [regsub -nocase -line "^(\\.subckt\\s+)${ref}(\\s)" $sub "\\1$cell\\2"]
    set sub [regsub -nocase -line "^(\\.ends)\\s+${ref}\\s*$" $sub "\\1 $cell"]
}
set reff [file join $run $cell.ref.spice]
set fh [open $reff w]; puts $fh "* reference: subckt $ref of build/$kitname/netlist/cells.spice\n$sub"; close $fh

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
if {![file exists $lay]} { so_die "Magic wrote no netlist (see $run/extract.log)" }

# netgen (primary on netgen kits, second opinion elsewhere).
proc run_netgen {run lay reff cell} {
    global kit
    set rep [file join $run netgen.out]
    lassign [so_exec $run [file join $run netgen.log] [list netgen -batch lvs \
        "$lay $cell" "$reff $cell" [so_path $kit(netgen_setup)] $rep -json]] rc out
    set fh [open $rep]; set txt [read $fh]; close $fh
    set match [expr {[string first "Circuits match uniquely" $txt] >= 0}]
    set prop [expr {[regexp {Property errors were found} $txt] || [regexp -line {^.*property.*mismatch} $txt]}]
    set det {}
    if {!$match} {
        foreach pat {{Netlists do not match} {Top level cell failed pin matching} {Cell pin lists .* altered} {Number of devices: .*} {Number of nets: .*}} {
            foreach m [regexp -all -inline -line "\[^\n\]*$pat" $txt] { lappend det [regsub -all {\s+} [string trim $m] { }] }
        }
    }
    if {$prop} {
        set pl [regexp -all -inline -line {^\s*\S+ circuit1: .*circuit2: .*$} $txt]
        lappend det "property errors: [join [lmap x $pl {regsub -all {\s+} [string trim $x] { }}] {, }]"
    }
    return [list [expr {$match && !$prop}] [join [lsort -unique $det] "; "]]
}

if {$kit(lvs,tool) eq "netgen"} {
    lassign [run_netgen $run $lay $reff $cell] ok det
    set detail "netgen: [expr {$ok ? {circuits match uniquely, no property errors} : $det}]"
} else {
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
    if {[regexp {Comparison mode: (PASS|FAIL)([^|\n]*)} $out -> res why]} {
        set ok [expr {$res eq "PASS"}]
        set detail "klayout: $res[string trimright $why]"
        set pm [kl_property_errors [file join $run $cell.lvsdb]]
        if {!$ok && [llength $pm]} { append detail "; property errors: [join $pm {, }]" }
    } else {
        set ok 0
        set detail "klayout: no comparison result (see $run/klayout.log)"
    }
    lassign [run_netgen $run $lay $reff $cell] nok ndet
    append detail "; netgen (2nd opinion): [expr {$nok ? {match} : "FAIL $ndet"}]"
}
puts "LVS $kitname $cell [expr {$ok ? {PASS} : {FAIL}}] $detail"
exit [expr {!$ok}]
