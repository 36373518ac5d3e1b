#!/usr/bin/env tclsh
# The extracted netlist's check (signoff/pex.tcl -check, issue 14) fed damaged copies of the whole
# PLL's extraction of this build (build/<kit>/pex/pll.spice and the C-only pll_c.spice, made by
# 'make signoff-pll' and 'signoff/pex.tcl <kit> pll -mode c' earlier in the kit's layout chain).
# Every damaged copy must fail with the verdict line 'PEX <kit> pll FAIL ...' naming the copy and
# what is wrong; the intact copies (controls) must pass. Copies go to a folder of mktemp -d.
#   header_plus     the subcircuit line continued by '+ vdd vss' (Magic's whole-PLL header
#                   before the fix: 23 pins where the schematic has 21)
#   missing, empty  no file; a file of zero bytes
#   cut_short       the first half of the file (no .ends)
#   swapped         ports clk and fb exchanged on the subcircuit line
#   port_missing    clkout left out of the subcircuit line
#   garbled         a line that is no element line inside the subcircuit
#   no_subckt       the subcircuit renamed (pll2)
#   twice           the subcircuit defined twice
#   no_device       every device line removed (R and C left)
#   port_open       the port clkout on no element (its node renamed on every element line)
# and the names the benches reach into the extracted PLL by (signoff/pex.tcl renames the nets
# after the schematic): the ring kick's xv.a1 and xv.b1 and the VCO output outp must be nodes
# of both extractions.
# Usage: tclsh tests/pex_cases.tcl <kit>
set top [file normalize [file join [file dirname [info script]] ..]]
set kit [lindex $argv 0]
if {$kit eq ""} { puts stderr "usage: pex_cases.tcl <kit>"; exit 2 }
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS pex case $::kit $name" } else { incr ::nfail; puts "FAIL pex case $::kit $name: $msg" }
}
proc rd {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc wr {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
set tmp [exec mktemp -d]
# the check on a file: {rc output}
proc chk {f} {
    set rc [catch {exec tclsh [file join $::top signoff pex.tcl] $::kit pll -check $f 2>@1} out]
    list $rc $out
}
# a damaged copy must fail by its verdict line, naming the copy and the words of its fault
proc bad {name f words} {
    lassign [chk $f] rc out
    set line [lsearch -inline -regexp [split $out \n] "^PEX $::kit pll FAIL "]
    set hit [expr {$rc != 0 && $line ne "" && [string first $f $line] >= 0}]
    foreach w $words { if {![regexp -- $w $line]} { set hit 0 } }
    ok $name $hit "rc $rc, verdict line '$line' (wanted FAIL naming $f and: $words)\n$out"
}

foreach src [list pll.spice pll_c.spice] {
    set f [file join $top build $kit pex $src]
    if {![file isfile $f]} { ok $src 0 "no $f: make KIT=$kit signoff-pll and signoff/pex.tcl $kit pll -mode c first"; continue }
    set text [rd $f]
    set tag [file rootname $src]
    # control: the intact copy
    set c [file join $tmp ${tag}_control.spice]
    wr $c $text
    lassign [chk $c] rc out
    ok ${tag}_control [expr {$rc == 0 && [regexp "^PEX $kit pll CHECK PASS " $out]}] "rc $rc: $out"
    # the names the benches use
    set body [regsub -all -line {^\*.*$} $text {}]
    foreach n {XV.a1 XV.b1 outp vctl} {
        ok ${tag}_name_$n [regexp -nocase "\[ \n\]$n\[ \n\]" $body] "no node $n in $f"
    }
    if {$tag ne "pll"} continue
    set hdr {^(\.subckt pll [^\n]*)$}
    # header_plus
    set d [file join $tmp header_plus.spice]
    wr $d [regsub -line $hdr $text "\\1\n+ vdd vss"]
    bad header_plus $d {{23 ports} {21}}
    bad missing [file join $tmp nonexistent.spice] missing
    set d [file join $tmp empty.spice]; wr $d ""
    bad empty $d empty
    set d [file join $tmp cut_short.spice]; wr $d [string range $text 0 [expr {[string length $text] / 2}]]
    bad cut_short $d {not ended}
    regexp -line $hdr $text -> line
    set d [file join $tmp swapped.spice]
    wr $d [string map [list $line [string map {" clk fb " " fb clk "} $line]] $text]
    bad swapped $d {port order differs}
    set d [file join $tmp port_missing.spice]
    wr $d [string map [list $line [string map {" clkout " " "} $line]] $text]
    bad port_missing $d {missing in the layout: clkout}
    set d [file join $tmp garbled.spice]
    wr $d [regsub -line $hdr $text "\\1\nthis line is garbled"]
    bad garbled $d {no element line}
    set d [file join $tmp no_subckt.spice]
    wr $d [regsub -line {^\.subckt pll } $text {.subckt pll2 }]
    bad no_subckt $d {nowhere}
    set d [file join $tmp twice.spice]; wr $d "$text\n$text"
    bad twice $d {2 times}
    set d [file join $tmp no_device.spice]
    wr $d [regsub -all -line {^[XxMm]\S*\s.*$} $text {}]
    bad no_device $d {no device}
    set d [file join $tmp port_open.spice]
    set lines {}
    foreach l [split $text \n] {
        if {![string match .subckt* $l]} { set l [regsub -all {(\s)clkout(\.[tn]\d+)?(?=\s|$)} $l {\1clkoutx\2}] }
        lappend lines $l
    }
    wr $d [join $lines \n]
    bad port_open $d {port clkout is no node}
}
file delete -force $tmp
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
