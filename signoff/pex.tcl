#!/usr/bin/env tclsh
# Parasitic extraction (R+C) of one cell with Magic, flat:
#   extract do resistance; extract all; ext2sim labels on; ext2sim; extresist tolerance 10;
#   extresist all; ext2spice extresist on; ext2spice cthresh 0; ext2spice
# Usage: tclsh signoff/pex.tcl <kit> <cell> [-mode rc|c] [-ccorr 1|0]
#   (c: capacitance only, written to build/<kit>/pex/<cell>_c.spice)
# TRAP (Magic issue #550, seen here on both kits): extresist adds every coupling capacitor
# of a net to that net's grounded capacitance (distributed over its R-network nodes), and
# ext2spice still writes the coupling capacitors: coupling is counted twice. With -ccorr 1
# (default) the grounded capacitors of each such net are scaled back so that their sum is
# the net's own substrate capacitance from the .ext ("node" line), keeping the distribution
# and the coupling capacitors. The removed excess is checked against the net's coupling sum.
# Output: build/<kit>/pex/<cell>.spice, defining subckt <cell> with the layout's ports in port
# order, so that  tclsh bench/run.tcl <kit> tt <bench> -netlist build/<kit>/pex/<cell>.spice
# runs on it. Work files in build/<kit>/pex/<cell>.<mode>/.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
if {[llength $argv] < 2} { puts stderr "usage: pex.tcl <kit> <cell> \[-mode rc|c\]"; exit 2 }
lassign $argv kitname cell
so_init $kitname $cell
array set opt [so_opts {-mode rc -ccorr 1}]
if {$opt(-mode) ni {rc c}} { so_die "-mode must be rc or c" }

set run [file join $::so_build pex $cell.$opt(-mode)]
file delete -force $run
file mkdir $run
set flat ${cell}_pexflat
set raw [file join $run $flat.spice]
set rsteps [expr {$opt(-mode) eq "rc" ? {
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
} : {
    extract all
}}]
so_magic $run pex [string map [list %FLAT% $flat %RUN% $run %R% $rsteps] {
    cd %RUN%
    load $::so_cell
    select top cell
    flatten %FLAT%
    load %FLAT%
    select top cell
    %R%
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice subcircuit top on
    ext2spice -o %FLAT%.spice %FLAT%
}]
if {![file exists $raw]} { so_die "Magic wrote no netlist (see $run/pex.log)" }

# Rename the subcircuit to the cell name.
set fh [open $raw]; set text [read $fh]; close $fh
set text [regsub -all -line "^(\\.subckt\\s+)${flat}(\\s)" $text "\\1$cell\\2"]
set text [regsub -all -line "^(\\.ends)\\s+${flat}\\s*$" $text "\\1 $cell"]
# Magic tags caps to nodes it considers floating with a trailing "**FLOATING", which ngspice
# does not read as a comment.
set text [regsub -all -line {\s+\*\*FLOATING\s*$} $text {}]
if {![regexp -line "^\\.subckt $cell (.*)$" $text -> pins]} { so_die "no subckt in $raw" }
# Every port of the layout (its port labels, in port order) on the subcircuit line: on a
# flattened hierarchy ext2spice can leave out a port whose net also carries the port labels of
# subcells (the whole PLL's vdd and vss); the port's node is in the netlist under its name.
set fh [open [file join $::so_laydir $cell.mag]]; set mag [read $fh]; close $fh
set want {}
foreach {- nm n} [regexp -all -inline -line {^rlabel \S+ \S+ \S+ \S+ \S+ \S+ (\S+)\n\s*port (\d+) } $mag] { lappend want [list $n $nm] }
set want [lmap p [lsort -integer -index 0 -unique $want] {lindex $p 1}]
if {[llength $want] && $want ne $pins} {
    foreach p $want {
        if {$p ni $pins && ![regexp -line "^\\S+\\s.*\\s[string map {. \\.} $p](\\s|$)" $text]} { so_die "port $p of $cell is no node of the extracted netlist" }
    }
    set text [regsub -line "^\\.subckt $cell .*$" $text ".subckt $cell [join $want]"]
    set pins [join $want]
}
# Coupling double count correction (RC mode only).
proc cvalue {v} {
    set m [dict create a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6]
    if {[regexp {^([-+0-9.eE]+)([afpnu]?)[fF]?$} $v -> x u]} {
        return [expr {$x * ($u eq "" ? 1.0 : [dict get $m $u])}]
    }
    error "cannot read capacitance '$v'"
}
proc netroot {n} { return [regsub {\.[tn]\d+$} $n {}] }
if {$opt(-mode) eq "rc" && $opt(-ccorr)} {
    set ext [file join $run $flat.ext]
    set rext [file join $run $flat.res.ext]
    set fh [open $ext]; set e [read $fh]; close $fh
    set fh [open $rext]; set re [read $fh]; close $fh
    if {![regexp -line {^substrate "([^"]+)"} $e -> subn]} { so_die "no substrate node in $ext" }
    foreach {- n c} [regexp -all -inline -line {^node "([^"]+)" \S+ (\S+)} $e] { set own($n) $c }
    foreach {- n1 n2 c} [regexp -all -inline -line {^cap "([^"]+)" "([^"]+)" (\S+)} $e] {
        foreach n [list $n1 $n2] {
            if {![info exists coup($n)]} { set coup($n) 0.0 }
            set coup($n) [expr {$coup($n) + $c}]
        }
    }
    # Grounded capacitance now written per net (net and its R-network nodes net.tN / net.nN).
    set parsed {}
    foreach line [split $text \n] {
        set rec [list $line]
        if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> nm n1 n2 v rest]} {
            set other [expr {$n1 eq $subn ? $n2 : ($n2 eq $subn ? $n1 : "")}]
            set r [netroot $other]
            if {$other ne "" && $r ne $subn && [info exists own($r)]} {
                if {![info exists gnd($r)]} { set gnd($r) 0.0 }
                set gnd($r) [expr {$gnd($r) + [cvalue $v] * 1e18}]
                set rec [list $line $r $nm $n1 $n2 $v $rest]
            }
        }
        lappend parsed $rec
    }
    set nets {}
    foreach r [array names gnd] {
        set excess [expr {$gnd($r) - $own($r)}]
        set c [expr {[info exists coup($r)] ? $coup($r) : 0.0}]
        if {$excess > 1e-3 * $own($r)} {
            if {abs($excess - $c) > 0.02 * max($c, 1e-3)} {
                puts stderr "pex.tcl: net $r: grounded excess [format %.4g $excess] aF differs from its coupling [format %.4g $c] aF"
            }
            set f($r) [expr {$own($r) / $gnd($r)}]
            lappend nets $r
        }
    }
    set lines {}
    set fixed 0
    foreach rec $parsed {
        lassign $rec line r nm n1 n2 v rest
        if {[llength $rec] > 1 && [info exists f($r)]} {
            set line [format "%s %s %s %.6gf%s" $nm $n1 $n2 [expr {[cvalue $v] * $f($r) * 1e15}] $rest]
            incr fixed
        }
        lappend lines $line
    }
    set text [join $lines \n]
    set ccorr "coupling double count removed on nets [lsort $nets] ($fixed C lines, Magic #550)"
} else {
    set ccorr "no coupling correction"
}

set out [file join $::so_build pex [expr {$opt(-mode) eq "rc" ? "$cell.spice" : "${cell}_c.spice"}]]
set fh [open $out w]
puts $fh "* $cell, $kitname: Magic [string toupper $opt(-mode)] extraction by signoff/pex.tcl; $ccorr"
puts -nonewline $fh $text
close $fh
set nR [llength [regexp -all -inline -line {^R\S*\s} $text]]
set nC [llength [regexp -all -inline -line {^C\S*\s} $text]]
set nX [llength [regexp -all -inline -line {^X\S*\s} $text]]
set cs 0.0
foreach {- v} [regexp -all -inline -line {^C\S+\s+\S+\s+\S+\s+(\S+)} $text] {
    set cs [expr {$cs + [cvalue $v]}]
}
puts "PEX $kitname $cell subckt($pins) devices=$nX R=$nR C=$nC Ctotal=[format %.3g [expr {$cs*1e15}]]fF ($ccorr) -> $out"
