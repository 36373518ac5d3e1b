#!/usr/bin/env tclsh
# LVS of one analog cell (layout/analog.tcl) against its subcircuit, for cells whose reference
# signoff/lvs.tcl cannot build yet:
#   - the reference is the whole kit netlist (build/<kit>/netlist/cells.spice) plus the
#     subcircuits proposed in layout/analog.tcl that the topology does not have yet (mim_unit,
#     res_r1, res_r2), written to build/<kit>/netlist/analog_ref.spice; so cells with X
#     instances (bias -> inv) find their subcircuits and both tools flatten them;
#   - the KLayout reference (CDL) turns the kit's X device lines of MOS, resistors and MIM
#     capacitors into M, R and C lines (KLayout reads an X line as a subcircuit call).
# Same layout side as signoff/lvs.tcl: flat Magic extraction (ext2spice hierarchy off).
#   netgen : PASS = "Circuits match uniquely" and no property errors (exit code is 0 anyway).
#   klayout: PASS = "Comparison mode: PASS" (SG13G2); netgen beside it as a second opinion.
# Usage: tclsh signoff/lvs_analog.tcl <kit> <cell> [-ref <subckt>]
# Output: build/<kit>/lvs/<cell>/, and the line  LVS <kit> <cell> PASS|FAIL <detail>
source [file join [file dirname [file normalize [info script]]] lib.tcl]
if {[llength $argv] < 2} { puts stderr "usage: lvs_analog.tcl <kit> <cell> \[-ref subckt\]"; exit 2 }
lassign $argv kitname cell
so_init $kitname $cell
array set opt [so_opts [list -ref $cell]]
set ref $opt(-ref)
source [file join $::so_top layout analog.tcl]
analysis_sizes $kitname

# Reference netlist: the kit netlist and the proposed subcircuits it lacks.
set cells [file join $::so_build netlist cells.spice]
if {![file exists $cells]} { exec tclsh [file join $::so_top netlist gen.tcl] $kitname $cells }
set fh [open $cells]; set text [read $fh]; close $fh
set text [regsub -all {\n\+} $text { }]
dict for {name gen} $::ana_proposed {
    if {[regexp -nocase -line "^\\.subckt\\s+$name\\s" $text]} continue
    append text "\n* ---- proposed by layout/analog.tcl (not yet in netlist/cells)\n"
    foreach l [split $gen \n] { append text [translate_line $l] \n }
}
set areff [file join $::so_build netlist analog_ref.spice]
set fh [open $areff w]; puts -nonewline $fh $text; close $fh
if {![regexp -nocase -line "^\\.subckt\\s+$ref\\s" $text]} { so_die "no subckt $ref in $areff" }

set run [file join $::so_build lvs $cell]
file delete -force $run
file mkdir $run
# Fault variants compare against the original: rename the reference subckt to the cell.
if {$ref ne $cell} {
    set text [regsub -nocase -line "^(\\.subckt\\s+)${ref}(\\s)" $text "\\1$cell\\2"]
    set text [regsub -nocase -line "^(\\.ends)\\s+${ref}\\s*$" $text "\\1 $cell"]
}
set reff [file join $run $cell.ref.spice]
set fh [open $reff w]; puts $fh "* reference: subckt $ref of $areff\n$text"; close $fh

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
        foreach pat {{Netlists do not match} {Top level cell failed pin matching} {Number of devices: .*} {Number of nets: .*}} {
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
    set cdl [file join $run $cell.cdl]
    set lines {}
    foreach l [split $text \n] {
        if {[regexp {^[Xx](\S+)\s+(.*)$} $l -> n rest]} {
            set f [regexp -inline -all {\S+} $rest]
            # the model is the last token before the parameters
            set model [lindex [lsearch -all -inline -not -glob $f *=*] end]
            if {$model in [list $kit(nmos) $kit(pmos)]} {
                set l "M$n $rest"
            } elseif {$model eq $kit(res)} {
                set l "R$n $rest"
            } elseif {$model eq $kit(cap)} {
                set l "C$n $rest"
            }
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
    } else {
        set ok 0
        set detail "klayout: no comparison result (see $run/klayout.log)"
    }
    lassign [run_netgen $run $lay $reff $cell] nok ndet
    append detail "; netgen (2nd opinion): [expr {$nok ? {match} : "FAIL $ndet"}]"
}
puts "LVS $kitname $cell [expr {$ok ? {PASS} : {FAIL}}] $detail"
exit [expr {!$ok}]
