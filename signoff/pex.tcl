#!/usr/bin/env tclsh
# Parasitic extraction (R+C) of one cell with Magic, flat:
#   extract do resistance; extract all; ext2sim labels on; ext2sim; extresist tolerance 10;
#   extresist all; ext2spice extresist on; ext2spice cthresh 0; ext2spice
# Usage: tclsh signoff/pex.tcl <kit> <cell> [-mode rc|c] [-ccorr 1|0] [-ref <subckt>]
#        tclsh signoff/pex.tcl <kit> <cell> -check <netlist> [-ref <subckt>]
#   (c: capacitance only, written to build/<kit>/pex/<cell>_c.spice; -ref: the schematic
#   subcircuit the cell is a copy of, e.g. a planted fault pll_r1open of pll; -check: only the
#   check below, on a netlist written elsewhere, e.g. a test's damaged copy)
# TRAP (Magic issue #550, seen here on both kits): extresist adds every coupling capacitor
# of a net to that net's grounded capacitance (distributed over its R-network nodes), and
# ext2spice still writes the coupling capacitors: coupling is counted twice. With -ccorr 1
# (default) the grounded capacitors of each such net are scaled back so that their sum is
# the net's own substrate capacitance from the .ext ("node" line), keeping the distribution
# and the coupling capacitors. The removed excess is checked against the net's coupling sum.
# Output: build/<kit>/pex/<cell>.spice, defining subckt <cell> with the schematic subcircuit's
# ports in its order, so that  tclsh bench/run.tcl <kit> tt <bench> -netlist build/<kit>/pex/<cell>.spice
# runs on it (an instance with the schematic's ports). Work files in build/<kit>/pex/<cell>.<mode>/.
# Net names (issue 14): the flattened extraction names a net after one of the labels on it,
# '<instance path>.<port of a subcell>' (XV.Xd1.inp for the ring node a1 of the VCO). Each such
# name is translated through the schematic hierarchy into the name the schematic netlist gives
# the same net under a simulator (XV.a1, seen from a bench as xpll.xv.a1), with the R network's
# nodes <net>.tN/.nN following their net: every bench that reaches into the PLL by node name
# (the ring kick, node sets, the loop benches' switches) then runs unchanged on both views. A
# name that does not translate (a label of no schematic net, a tiler group, an unlabelled net
# a_<x>_<y>, a MOS source or drain: Magic orders those at will) keeps Magic's name; so do two
# layout nets that would get one schematic name (an open in a planted fault): nets are never
# merged by a name.
# Check (every run, before the netlist is put in place; -check alone on any file): the file is
# there and not empty; it defines the subcircuit <cell> exactly once, ends it (.ends), with
# exactly the schematic subcircuit's ports in its order (continuation lines read: an extra '+
# vdd vss' line is a wrong port list); every line between is an element line (R, C, X, M, D
# with its nodes) or a comment; at least one device; every port is a node of some element. Any
# failure: 'PEX <kit> <cell> FAIL <why, naming the file>' and exit 2, and no netlist is left
# at the output (an older one is removed before the extraction starts).
source [file join [file dirname [file normalize [info script]]] lib.tcl]
if {[llength $argv] < 2} { puts stderr "usage: pex.tcl <kit> <cell> \[-mode rc|c\]"; exit 2 }
lassign $argv kitname cell
set ::so_verdict "PEX $kitname $cell"
array set opt [so_opts {-mode rc -ccorr 1 -ref {} -check {}}]
if {$opt(-ref) eq ""} { set opt(-ref) $cell }
if {$opt(-mode) ni {rc c}} { so_die "-mode must be rc or c" }
# -check needs no layout of the cell (a test feeds it a copy)
so_init $kitname $cell [expr {$opt(-check) eq ""}]

# ---- the schematic side: subcircuits of the kit netlist (so_subckts) as records
#   ports {..} nets {..} inst {name {model conns}} dev {name {model pins}}
# (X lines calling one of these subcircuits are instances; every other X line is a kit device)
proc pex_schematic {} {
    if {[info exists ::pex_sch]} { return $::pex_sch }
    set subs [so_subckts]
    set sch [dict create]
    dict for {name text} $subs {
        set r [dict create ports {} nets {} inst {} dev {}]
        foreach line [split $text \n] {
            set t [lsearch -all -inline -not -glob [regexp -inline -all {\S+} $line] *=*]
            if {![llength $t] || [string index [lindex $t 0] 0] in {* +}} continue
            if {[string equal -nocase [lindex $t 0] .subckt]} { dict set r ports [lrange $t 2 end]; dict lappend r nets {*}[lrange $t 2 end]; continue }
            if {[string index [lindex $t 0] 0] eq "."} continue
            set kind [string toupper [string index [lindex $t 0] 0]]
            if {$kind eq "X"} {
                set model [lindex $t end]; set conns [lrange $t 1 end-1]
                dict set r [expr {[dict exists $subs $model] ? "inst" : "dev"}] [string tolower [lindex $t 0]] [list $model $conns [lindex $t 0]]
            } else {
                set conns [lrange $t 1 [expr {$kind in {M} ? 4 : 2}]]
                dict set r dev [string tolower [lindex $t 0]] [list {} $conns]
            }
            dict lappend r nets {*}$conns
        }
        dict set r nets [lsort -unique [dict get $r nets]]
        dict set sch $name $r
    }
    set ::pex_sch $sch
}
# An instance (or device) of a record by the name the layout gives it: the schematic name
# (case-insensitive), else the same with a multiplier's or finger's '_<k>' removed (the layout
# draws XC1 m=124 as XC1_0..XC1_123, a device of nf fingers as <dev>_0..); a device M1 is XM1
# in the kit netlist. Returns its key or {}.
proc pex_find {r kind nm} {
    set nm [string tolower $nm]
    foreach c [list $nm x$nm [regsub {_\d+$} $nm {}] x[regsub {_\d+$} $nm {}]] {
        if {[dict exists $r $kind $c]} { return $c }
    }
    return {}
}
# The schematic name of a layout net name <i1>.<i2>...<net> seen from subcircuit top, or {}: the
# instances are walked down, the net must be a net of the last subcircuit (or the gate 'G' of
# one of its MOS devices), then it climbs while it is a port of its subcircuit.
proc pex_resolve {top name} {
    if {[info exists ::pex_res($name)]} { return $::pex_res($name) }
    set ::pex_res($name) [pex_resolve1 $top $name]
}
proc pex_resolve1 {top name} {
    set sch [pex_schematic]
    set comps [split $name .]
    if {[llength $comps] < 2 || "" in $comps} { return {} }
    set cell $top; set stack {}
    for {set k 0} {$k < [llength $comps] - 1} {incr k} {
        set c [lindex $comps $k]
        set r [dict get $sch $cell]
        set i [pex_find $r inst $c]
        if {$i ne ""} {
            lappend stack [list $cell $i]
            set cell [lindex [dict get $r inst $i] 0]
            continue
        }
        # a group the tiler made (XC.core.XU0.pg: the CP's abutted slices in 'core'), passed
        # over when the next component is an instance of this subcircuit
        if {$k < [llength $comps] - 2 && [pex_find $r inst [lindex $comps $k+1]] ne ""} continue
        # <device>.G as the last two components: the gate net of that MOS device
        set d [pex_find $r dev $c]
        if {$d ne "" && $k == [llength $comps] - 2 && [lindex $comps end] eq "G" && [llength [lindex [dict get $r dev $d] 1]] == 4} {
            set comps [concat [lrange $comps 0 end-2] [list [lindex [lindex [dict get $r dev $d] 1] 1]]]
            break
        }
        return {}
    }
    set net [lindex $comps end]
    set r [dict get $sch $cell]
    set k [lsearch -exact -nocase [dict get $r nets] $net]
    if {$k < 0} { return {} }
    set net [lindex [dict get $r nets] $k]
    while {[llength $stack]} {
        set p [lsearch -exact -nocase [dict get $r ports] $net]
        if {$p < 0} break
        lassign [lindex $stack end] parent inst
        set stack [lrange $stack 0 end-1]
        set r [dict get $sch $parent]
        set net [lindex [dict get $r inst $inst] 1 $p]
    }
    join [concat [lmap s $stack {lindex [dict get $sch [lindex $s 0] inst [lindex $s 1]] 2}] [list $net]] .
}
# Renames the nets of an extracted netlist text after the schematic (header of this file).
# Returns {text nets-renamed nets-kept} (kept: left under Magic's name for a clash).
proc pex_rename {text top} {
    set lines [split $text \n]
    # every node: its net (root) and R-network suffix, the root's schematic name
    set node [dict create]; set target [dict create]
    foreach line $lines {
        foreach n [pex_nodes $line] {
            if {[dict exists $node $n]} continue
            set root $n; set suf ""
            if {[pex_resolve $top $n] eq "" && [regexp {^(.*)(\.[tn]\d+)$} $n -> r s] && [pex_resolve $top $r] ne ""} {
                set root $r; set suf $s
            }
            dict set node $n [list $root $suf]
            if {![dict exists $target $root]} {
                set to [pex_resolve $top $root]
                dict set target $root [expr {$to eq "" ? $root : $to}]
            }
        }
    }
    # No two nets under one name. R+C extraction leaves one net as several named nodes joined by
    # its resistors (the loop filter's n1: XF.XR2.b on the wires, XF.XC1.top at the MIM array's
    # terminal): of the nodes that would share a name, the one with the most element terminals
    # (the net's wiring) takes it, the others keep Magic's names; a name Magic already gives an
    # unrenamed node is never given to another. Repeated until no name is shared.
    set cnt [dict create]
    dict for {n rs} $node { dict incr cnt [lindex $rs 0] }
    foreach line $lines { foreach n [pex_nodes $line] { dict incr cnt [lindex [dict get $node $n] 0] } }
    set kept {}
    while 1 {
        set groups [dict create]
        dict for {root to} $target { dict lappend groups [string tolower $to] $root }
        set changed 0
        dict for {to roots} $groups {
            if {[llength $roots] < 2} continue
            set fixed [lmap r $roots {expr {[dict get $target $r] eq $r ? $r : [continue]}}]
            set mapped [lmap r $roots {expr {[dict get $target $r] ne $r ? $r : [continue]}}]
            if {![llength $fixed]} {
                set best [lindex [lsort -index 1 -integer -decreasing [lmap r [lsort $mapped] {list $r [dict get $cnt $r]}]] 0 0]
                set mapped [lmap r $mapped {expr {$r eq $best ? [continue] : $r}}]
            }
            foreach r $mapped { dict set target $r $r; lappend kept $r; set changed 1 }
        }
        if {!$changed} break
    }
    # A net the R network names only by its nodes (<net>.t3, ..; no node <net> itself): its node
    # with the most element terminals takes the net's own name, so that a bench finds it
    set tcnt [dict create]
    foreach line $lines { foreach n [pex_nodes $line] { dict incr tcnt $n } }
    set bare [dict create]
    dict for {n rs} $node { if {[lindex $rs 1] eq ""} { dict set bare [lindex $rs 0] 1 } }
    set pick [dict create]
    dict for {n rs} $node {
        lassign $rs root suf
        if {$suf eq "" || [dict exists $bare $root] || [dict get $target $root] eq $root} continue
        if {![dict exists $pick $root] || [dict get $tcnt $n] > [dict get $tcnt [dict get $pick $root]] ||
            ([dict get $tcnt $n] == [dict get $tcnt [dict get $pick $root]] && $n < [dict get $pick $root])} { dict set pick $root $n }
    }
    dict for {root n} $pick { dict set node $n [list $root ""] }
    set nren 0
    dict for {root to} $target { if {$to ne $root} { incr nren } }
    # the renaming merges no two nodes (a last guard: as many distinct names after as before)
    set before [dict create]; set after [dict create]
    dict for {n rs} $node {
        dict set before [string tolower $n] 1
        dict set after [string tolower [dict get $target [lindex $rs 0]][lindex $rs 1]] 1
    }
    if {[dict size $before] != [dict size $after]} { so_die "net renaming would merge nodes ([dict size $before] names, [dict size $after] after)" }
    set out {}
    foreach line $lines {
        set t [regexp -inline -all {\S+} $line]
        set idx [expr {[llength [pex_nodes $line]] ? [pex_node_idx $t] : {}}]
        if {[llength $idx]} {
            foreach i $idx {
                lassign [dict get $node [lindex $t $i]] root suf
                lset t $i [dict get $target $root]$suf
            }
            set line [join $t]
        }
        lappend out $line
    }
    list [join $out \n] $nren [lsort $kept]
}
# Indices of the node tokens of an element line's tokens (R/C: two; X, M: all before the model).
proc pex_node_idx {t} {
    switch -- [string toupper [string index [lindex $t 0] 0]] {
        R - C - L - V - I { return {1 2} }
        X - M - D {
            set last [expr {[llength $t] - 1}]
            while {$last > 0 && [string match *=* [lindex $t $last]]} { incr last -1 }
            set idx {}
            for {set i 1} {$i < $last} {incr i} { lappend idx $i }
            return $idx
        }
    }
    return {}
}
proc pex_nodes {line} {
    if {![regexp {^[RCXMDLVIrcxmdlvi]} $line]} { return {} }
    set t [regexp -inline -all {\S+} $line]
    lmap i [pex_node_idx $t] {lindex $t $i}
}

# The check of an extracted netlist (header of this file); so_die on the first failure.
proc pex_check {file cell ref} {
    if {![file isfile $file]} { so_die "extracted netlist $file missing" }
    if {[catch {open $file} fh]} { so_die "extracted netlist $file unreadable: $fh" }
    set text [read $fh]; close $fh
    if {[string trim $text] eq ""} { so_die "extracted netlist $file empty" }
    set text [regsub -all {\n\+} $text { }]
    set n [llength [regexp -all -inline -nocase -line "^\\.subckt\\s+$cell\\s" $text]]
    if {$n != 1} { so_die "extracted netlist $file defines subckt $cell [expr {$n ? "$n times" : "nowhere"}]" }
    if {[catch {so_subckt_ports [so_ref_netlist $ref] $ref} sch]} { so_die "schematic subckt $ref: $sch" }
    set lay [so_subckt_ports $text $cell]
    set pp [so_port_compare $sch $lay]
    if {[llength $pp]} { so_die "extracted netlist $file: subckt $cell has [llength $lay] ports, the schematic's $ref [llength $sch]: [join $pp {; }]" }
    set in 0; set ended 0; set ndev 0; set nodes [dict create]; set ln 0
    foreach line [split $text \n] {
        incr ln
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {!$in} {
            if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $l]} { set in 1 }
            continue
        }
        if {[regexp -nocase {^\.ends\M} $l]} { set ended 1; break }
        set t [regexp -inline -all {\S+} $l]
        set idx [pex_node_idx $t]
        if {![regexp {^[RCXMD][^\s=]*$} [string toupper [lindex $t 0]]] || [llength $idx] < 2} {
            so_die "extracted netlist $file: line $ln is no element line: [string range $l 0 79]"
        }
        if {[string toupper [string index $l 0]] in {X M D}} { incr ndev }
        foreach i $idx { dict set nodes [string tolower [lindex $t $i]] 1 }
    }
    if {!$ended} { so_die "extracted netlist $file: subckt $cell not ended (.ends missing: cut short?)" }
    if {!$ndev} { so_die "extracted netlist $file: subckt $cell holds no device" }
    foreach p $lay {
        if {![dict exists $nodes [string tolower $p]]} { so_die "extracted netlist $file: port $p is no node of any element" }
    }
    return [llength $lay]
}

if {$opt(-check) ne ""} {
    set np [pex_check $opt(-check) $cell $opt(-ref)]
    puts "PEX $kitname $cell CHECK PASS $opt(-check): subckt $cell with the $np ports of $opt(-ref) in order"
    exit 0
}

set run [file join $::so_build pex $cell.$opt(-mode)]
set out [file join $::so_build pex [expr {$opt(-mode) eq "rc" ? "$cell.spice" : "${cell}_c.spice"}]]
# no older netlist left behind to be simulated when this extraction fails
file delete -force $run $out $out.new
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
# The subcircuit line with its continuation lines ('+ ...') as one line: ext2spice continues a
# long port list ('+ vdd vss' on the whole PLL, issue 14: 23 pins where the schematic has 21),
# and the port list is read, and replaced below, whole.
while {[regsub "(^|\n)(\\.subckt $cell \[^\n\]*)\n\\+" $text "\\1\\2 " text]} {}
if {![regexp -line "^\\.subckt $cell (.*)$" $text -> pins]} { so_die "no subckt $flat in Magic's netlist $raw" }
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
    set ccorr "coupling double count removed on nets (Magic's names) [lsort $nets] ($fixed C lines, Magic #550)"
} else {
    set ccorr "no coupling correction"
}

# Net names after the schematic (header of this file).
lassign [pex_rename $text $opt(-ref)] text nren kept
set names "$nren nets named as in the schematic"
if {[llength $kept]} { append names ", [llength $kept] kept under Magic's names for a clash: [join [lrange $kept 0 9] { }][expr {[llength $kept] > 10 ? { ...} : {}}]" }

# Written beside the output, checked, then put in place (the old output was removed first).
set tmp $out.new
set fh [open $tmp w]
puts $fh "* $cell, $kitname: Magic [string toupper $opt(-mode)] extraction by signoff/pex.tcl; $names; $ccorr"
puts -nonewline $fh $text
close $fh
pex_check $tmp $cell $opt(-ref)
file rename -force $tmp $out
set nR [llength [regexp -all -inline -line {^R\S*\s} $text]]
set nC [llength [regexp -all -inline -line {^C\S*\s} $text]]
set nX [llength [regexp -all -inline -line {^X\S*\s} $text]]
set cs 0.0
foreach {- v} [regexp -all -inline -line {^C\S+\s+\S+\s+\S+\s+(\S+)} $text] {
    set cs [expr {$cs + [cvalue $v]}]
}
puts "PEX $kitname $cell subckt($pins) devices=$nX R=$nR C=$nC Ctotal=[format %.3g [expr {$cs*1e15}]]fF ($names; $ccorr) -> $out"
