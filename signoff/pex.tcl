#!/usr/bin/env tclsh
# Parasitic extraction (R+C) of one cell with Magic, flat:
#   extract do resistance; extract all; ext2sim labels on; ext2sim; extresist tolerance 10;
#   extresist all; ext2spice extresist on; ext2spice cthresh 0; ext2spice
# Usage: tclsh signoff/pex.tcl <kit> <cell> [-mode rc|c] [-ccorr 1|0] [-ref <subckt>]
#        tclsh signoff/pex.tcl <kit> <cell> -check <netlist> [-ref <subckt>]
#        tclsh signoff/pex.tcl <kit> <cell> -canon <netlist> -out <file> [-ref <subckt>]
#   (c: capacitance only, written to build/<kit>/pex/<cell>_c.spice; -ref: the schematic
#   subcircuit the cell is a copy of, e.g. a planted fault pll_r1open of pll; -check: only the
#   check below, on a netlist written elsewhere, e.g. a test's damaged copy; -canon: the
#   canonical form below, pex_canon, of a netlist written elsewhere, into -out, then the check
#   on it: tests/pex_canon_cases.tcl feeds it scrambled copies)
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
array set opt [so_opts {-mode rc -ccorr 1 -ref {} -check {} -canon {} -out {}}]
if {$opt(-ref) eq ""} { set opt(-ref) $cell }
if {$opt(-mode) ni {rc c}} { so_die "-mode must be rc or c" }
# -check and -canon need no layout of the cell (a test feeds them a copy)
so_init $kitname $cell [expr {$opt(-check) eq "" && $opt(-canon) eq ""}]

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

# ---- The canonical form (pex_canon): the last step before the netlist is written.
# Two builds of one layout give one network in another element order, with other R-network
# node numbers (Magic's <net>.t157, <net>.n3) and a few capacitor values that differ in their
# last digits; ngspice's results move with the line order (its matrix follows the netlist). The
# canonical form depends on the network alone, so that every build simulates the same file:
#  - each net's suffixed nodes (<root>.t<k>, <root>.n<k>) are renamed <root>.t<k> with k in the
#    order of a key of the node's place in the network, not of Magic's numbering: colour
#    refinement (Weisfeiler-Lehman) over the nodes, a node's first colour its root, each round
#    adding the sorted multiset of its elements (kind, R value or device model and parameters,
#    the terminal it is, the colours of the element's other terminals), until no class splits.
#    One letter, t, for every renamed node: Magic's t/n (device terminal or inner node) is
#    another number of Magic's, and every reader of a suffix here (netroot below,
#    signoff/netload.tcl, tests/pex_cases.tcl) reads \.[tn]\d+; no new suffix form for them.
#    Nodes still alike after refinement are told apart by individualising one (the first by
#    its old name, deterministic but Magic's order again) and refining again: each such step is
#    counted as a tie; with no tie the form does not depend on Magic's numbering at all. Where
#    the network is symmetric (an array of equal cells with equal wiring) nodes stay alike and
#    any choice gives the same netlist: each netlist with ties is made twice, the first and the
#    last node by old name set apart, and the result says whether both gave the same (at
#    d359bc1: ties=11 on the SKY130 PLL, nodes of the loop filter's n1, the MIM array's plate,
#    and of vss; 233 on the SG13G2 PLL, nodes of vdd, vss and the charge pump's bias and
#    switch nets; both ways the same netlist on both).
#  - a node keeps its name when it is no suffixed node: a name without the suffix, a port, a
#    name that is itself the root of suffixed nodes (the loop filter's net XF.n1 carries
#    XF.n1.t56), or a name the caller keeps (pex.tcl: every name of the schematic, pex_resolve).
#  - the element lines sorted by kind (devices, R, C), then their renamed nodes (a resistor's or
#    capacitor's two ends in sorted order), then, among lines of the same nodes only, value or
#    model and parameters; instances
#    renumbered per kind (X0.., R0.., C0..: Magic's letter and a number, as before).
#  - values in one format: R '%.6g' ohm, Magic's own six digits (the resistor values are the same
#    multiset in every build); C '%.4g' fF with the suffix f. Why four digits: in two builds of
#    the PLL at d359bc1 (the same network: the sorted node and coupling lines of their .ext
#    files identical), 50 (SKY130) and 56 (SG13G2) of Magic's capacitor values differed, the
#    sorted values paired one to one by up to about 1.5e-4 relative; 67 and 96 after the
#    coupling correction written at six digits (82 of 6246 in another pair of SKY130 builds);
#    written at five digits 10 and 14 still differed, at four 1 and 1, at three none; but three
#    digits moved the SG13G2 PLL's total C by 4.5e-4, four by at most 4e-5 on both PLLs. With
#    this form, three builds of each PLL gave files that differ pairwise in 0 to 5 capacitor
#    values and in nothing else (five capacitors of vdd read 0.27806f from Magic in one build,
#    0.27807f in another: 0.187647 and 0.187654 fF once corrected, either side of 0.18765).
#    The total C after rounding is held within 1e-4 (relative) of the total before; a netlist
#    that four digits move further (a small cell whose few capacitors round one way) is
#    written at five, then six digits, the digits named in the result; beyond six it is
#    refused. Capacitor values are no part of the colours: a value that rounds the other way
#    in another build changes its own line, not the numbering of a net.
# Returns a dict: text, ties, renamed (suffixed nodes), digits (of C), crel (total C change,
# relative), rounds (refinement rounds in all).
proc pex_canon {text {keep {}}} {
    set out {}; set body {}; set in 0; set ports {}
    set res [dict create ties 0 tiesym 1 renamed 0 digits 4 crel 0.0 rounds 0]
    foreach line [split [regsub -all {\n\+} $text { }] \n] {
        if {!$in} {
            lappend out $line
            if {[regexp -nocase {^\.subckt\s+\S+(.*)$} $line -> p]} {
                set in 1; set body {}
                set ports [lsearch -all -inline -not -glob [regexp -inline -all {\S+} $p] *=*]
            }
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            set r [pex_canon_body $body $ports $keep]
            lappend out {*}[dict get $r lines] $line
            foreach k {ties renamed rounds} { dict incr res $k [dict get $r $k] }
            if {![dict get $r tiesym]} { dict set res tiesym 0 }
            # the largest digits and change of any subcircuit
            if {[dict get $r digits] > [dict get $res digits]} { dict set res digits [dict get $r digits] }
            if {abs([dict get $r crel]) > abs([dict get $res crel])} { dict set res crel [dict get $r crel] }
            set in 0
            continue
        }
        lappend body $line
    }
    # a subcircuit not ended: left as it came (pex_check names it)
    if {$in} { lappend out {*}$body }
    dict set res text [join $out \n]
    return $res
}
# A value with an optional SPICE scale suffix (and unit letters after it), as a number, or {}.
proc pex_num {v} {
    set num {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)}
    if {![regexp -nocase "${num}(meg)\[a-z\]*$" $v -> x u] && ![regexp -nocase "${num}(\[afpnumkgt\]?)\[a-z\]*$" $v -> x u]} { return {} }
    set s [dict get {"" 1.0 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $u]]
    expr {$x * $s}
}
# Floating sums in one order whatever the order of the lines: the sorted values.
proc pex_sum {vals} {
    set s 0.0
    foreach v [lsort -real $vals] { set s [expr {$s + $v}] }
    return $s
}
proc pex_canon_body {body ports keep} {
    set pre {}; set post {}
    # the elements {kind nodes rest sym sig}; the capacitors' values in fF by element index
    set E {}; set cval [dict create]
    foreach line $body {
        set l [string trim $line]
        if {$l eq ""} continue
        if {[string index $l 0] eq "*"} { lappend pre $l; continue }
        set t [regexp -inline -all {\S+} $l]
        set idx [pex_node_idx $t]
        # no element line: left as it is, after the elements (pex_check names it)
        if {[llength $idx] < 2} { lappend post $l; continue }
        set kind [string toupper [string index $l 0]]
        set nodes [lmap i $idx {lindex $t $i}]
        set rest [lrange $t [expr {[lindex $idx end] + 1}] end]
        set sym [expr {$kind in {R C} && [llength $nodes] == 2}]
        switch -- $kind {
            R {
                set v [pex_num [lindex $rest 0]]
                if {$v ne ""} { lset rest 0 [format %.6g $v] }
                set sig "R [join $rest]"
            }
            C {
                set v [pex_num [lindex $rest 0]]
                if {$v ne ""} { dict set cval [llength $E] [expr {$v * 1e15}] }
                # no value in the colours (header above); other parameters, if any, are
                set sig "C [join [lrange $rest 1 end]]"
            }
            default { set sig "$kind [join $rest]" }
        }
        lappend E [list $kind $nodes $rest $sym $sig]
    }
    # ---- the suffixed nodes and their roots; every other node is bare and keeps its name
    set isnode [dict create]; set child [dict create]; set isport [dict create]
    foreach p $ports { dict set isport $p 1 }
    foreach e $E { foreach n [lindex $e 1] { dict set isnode $n 1 } }
    foreach n [dict keys $isnode] {
        if {[regexp {^(.+)\.[tn]\d+$} $n -> r]} { dict set child $r 1 }
    }
    set root [dict create]; set bare [dict create]
    foreach n [dict keys $isnode] {
        if {[regexp {^(.+)\.[tn]\d+$} $n -> r] && ![dict exists $child $n] && ![dict exists $isport $n] &&
            !([llength $keep] && [{*}$keep $n])} {
            dict set root $n $r
        } else {
            dict set bare [string tolower $n] 1
        }
    }
    # ---- capacitor values at 4 significant digits, else 5 or 6, while the total C moves by at
    # most 1e-4 (header above); totals summed in sorted order
    set cin [pex_sum [dict values $cval]]
    foreach d {4 5 6 -} {
        if {$d eq "-"} { so_die "capacitor values rounded to 6 digits change the total C by [format %.2g $crel] (relative; at most 1e-4)" }
        set cf [dict map {k v} $cval {format %.${d}g $v}]
        set cout [pex_sum [dict values $cf]]
        set crel [expr {$cin != 0 ? ($cout - $cin) / abs($cin) : ($cout == 0 ? 0.0 : 1.0)}]
        if {abs($crel) <= 1e-4} break
    }
    # ---- colour refinement over the suffixed nodes (ids 0.. in the order of their old names,
    # used only to break a tie); a bare node's colour is its name, '=<name>', fixed. First
    # colours: the roots in sorted order.
    set sn [lsort -dictionary [lsort [dict keys $root]]]
    set id [dict create]
    set i 0
    foreach n $sn { dict set id $n $i; incr i }
    set rid [dict create]
    set next 0
    foreach r [lsort -unique [dict values $root]] { dict set rid $r $next; incr next }
    set col [lmap n $sn {dict get $rid [dict get $root $n]}]
    set members [dict create]
    set v 0
    foreach c $col { dict lappend members $c $v; incr v }
    set multi [dict create]
    dict for {c ms} $members { if {[llength $ms] > 1} { dict set multi $c 1 } }
    # per element its terminals (an id, or a bare node's colour); per suffixed node its
    # incidences {element terminal ...}
    set inc [lrepeat [llength $sn] {}]
    set eterm {}; set esym {}; set esig {}
    set k 0
    foreach e $E {
        lassign $e kind nodes rest sym sig
        set tm {}
        set pos 0
        foreach n $nodes {
            if {[dict exists $id $n]} {
                set v [dict get $id $n]
                lappend tm $v
                set l [lindex $inc $v]; lappend l $k $pos; lset inc $v $l
            } else {
                lappend tm "=$n"
            }
            incr pos
        }
        lappend eterm $tm; lappend esym $sym; lappend esig $sig
        incr k
    }
    set rounds 0
    pex_refine [lsearch -all $col *]
    # Ties: of the class of lowest colour with more than one node, one node is set apart (a
    # colour of its own) and the refinement goes on; until every node has its own colour. Done
    # twice, setting apart the first node by old name and the last: where the network is
    # symmetric (the MIM arrays) both give the same netlist, and the check below says whether
    # they did. The first way is written.
    set state [list $col $members $multi $next]
    set ties 0
    foreach way {first last} {
        lassign $state col members multi next
        set ties 0
        while {[dict size $multi]} {
            set c [lindex [lsort -integer [dict keys $multi]] 0]
            set ms [lsort -integer [dict get $members $c]]
            set v [expr {$way eq "first" ? [lindex $ms 0] : [lindex $ms end]}]
            dict set members $c [lsearch -all -inline -exact -not -integer $ms $v]
            if {[llength [dict get $members $c]] < 2} { dict unset multi $c }
            lset col $v $next
            dict set members $next [list $v]
            incr next
            incr ties
            pex_refine [list $v]
        }
        set out($way) [pex_canon_lines]
        set nties($way) $ties
        if {$ties == 0} break
    }
    set ties $nties(first)
    set tiesym [expr {$ties == 0 || $out(first) eq $out(last)}]
    dict create lines $out(first) ties $ties tiesym $tiesym renamed [llength $sn] digits $d crel $crel rounds $rounds
}
# pex_canon_body's colour refinement after the nodes 'changed' (ids) took new colours, in its
# frame: each round the nodes next to a changed one (on one element) are recomputed, their
# signatures (per element: kind, value or model and parameters, the terminal, the colours of
# its terminals) grouped by colour; a class whose nodes now differ is split: the nodes not
# recomputed (their neighbours did not change), else the group of the first signature, keep
# the colour, every other group takes a new one, in signature order; so the colours are a
# function of the network, not of the order of its lines or the names of its nodes. Until no
# class splits.
proc pex_refine {changed} {
    upvar col col members members multi multi next next inc inc eterm eterm esym esym esig esig rounds rounds
    while 1 {
        set d [dict create]
        foreach v $changed {
            foreach {e pos} [lindex $inc $v] {
                foreach x [lindex $eterm $e] { if {[string index $x 0] ne "="} { dict set d $x 1 } }
            }
        }
        set dirty [dict keys $d]
        if {![llength $dirty]} break
        incr rounds
        set bycls [dict create]
        foreach v $dirty {
            set parts {}
            foreach {e pos} [lindex $inc $v] {
                set cs {}
                foreach x [lindex $eterm $e] { lappend cs [expr {[string index $x 0] eq "=" ? $x : [lindex $col $x]}] }
                if {[lindex $esym $e]} {
                    # a resistor or capacitor: its other end (its two ends are alike)
                    lappend parts "[lindex $esig $e]|[lindex $cs [expr {1 - $pos}]]"
                } else {
                    lappend parts "[lindex $esig $e]|$pos|[join $cs ,]"
                }
            }
            dict lappend bycls [lindex $col $v] [list [join [lsort $parts] {;}] $v]
        }
        set changed {}
        foreach c [lsort -integer [dict keys $bycls]] {
            set groups [dict create]
            foreach r [lsort -index 0 [dict get $bycls $c]] { dict lappend groups [lindex $r 0] [lindex $r 1] }
            set nrest [expr {[llength [dict get $members $c]] - [llength [dict get $bycls $c]]}]
            if {[dict size $groups] + ($nrest > 0) < 2} continue
            set moved [dict create]
            set g 0
            dict for {sig ns} $groups {
                incr g
                if {$g == 1 && $nrest == 0} continue
                foreach v $ns { lset col $v $next; lappend changed $v; dict set moved $v 1 }
                dict set members $next $ns
                if {[llength $ns] > 1} { dict set multi $next 1 }
                incr next
            }
            set ms [lmap v [dict get $members $c] {expr {[dict exists $moved $v] ? [continue] : $v}}]
            dict set members $c $ms
            if {[llength $ms] < 2} { dict unset multi $c }
        }
    }
}
# pex_canon_body's lines from its colours, in its frame: the new names, the renaming guard,
# the capacitors' values, the sorted and renumbered element lines (header of pex_canon).
proc pex_canon_lines {} {
    upvar sn sn col col root root bare bare keep keep isnode isnode E E cf cf pre pre post post
    # ---- the new names: per root its nodes in colour order, <root>.t0, .t1, .. (a name that is
    # a bare node's, or one the caller keeps, is passed over: the form reads back the same)
    set byroot [dict create]
    foreach n $sn c $col { dict lappend byroot [dict get $root $n] [list $c $n] }
    set new [dict create]
    dict for {r ms} $byroot {
        set k 0
        foreach m [lsort -integer -index 0 $ms] {
            while {[dict exists $bare [string tolower $r.t$k]] || ([llength $keep] && [{*}$keep $r.t$k])} { incr k }
            dict set new [lindex $m 1] $r.t$k
            incr k
        }
    }
    # the renaming merges no two nodes (as many distinct names after as before)
    set before [dict create]; set after [dict create]
    foreach n [dict keys $isnode] {
        dict set before [string tolower $n] 1
        dict set after [string tolower [expr {[dict exists $new $n] ? [dict get $new $n] : $n}]] 1
    }
    if {[dict size $before] != [dict size $after]} { so_die "canonical renaming would merge nodes ([dict size $before] names, [dict size $after] after)" }
    # ---- the lines, sorted by kind, nodes, then value or model and parameters; numbered per kind
    set krank {X 0 M 1 D 2 L 3 R 4 C 5}
    set rows {}
    set k 0
    foreach e $E {
        lassign $e kind nodes rest sym
        set nn [lmap n $nodes {expr {[dict exists $new $n] ? [dict get $new $n] : $n}}]
        if {$sym} { set nn [lsort -dictionary [lsort $nn]] }
        if {[dict exists $cf $k]} { lset rest 0 [dict get $cf $k]f }
        set rk [expr {[dict exists $krank $kind] ? [dict get $krank $kind] : 9}]
        lappend rows [list "$rk $kind [join $nn]" $kind [join $nn] [join $rest]]
        incr k
    }
    # Sorted by the nodes alone (kind, then the renamed nodes), in dictionary order (vdd.t2
    # before vdd.t10); the value or model and parameters order only the lines of the same
    # nodes: a sort on the whole line let the values decide between nodes that dictionary order
    # holds equal but for leading zeros (XD.Xs0.MNB.S and XD.Xs00.MNB.S), so a capacitor value
    # that rounds the other way in another build moved lines of other nodes and renumbered the
    # capacitors after them (tests/pex_canon_cases.tcl, noisy copy of the SG13G2 PLL). Tcl's
    # lsort is stable: the value order of the first sort stays within each node key.
    set rows [lsort -dictionary -index 3 [lsort -index 3 $rows]]
    set rows [lsort -dictionary -index 0 $rows]
    set lines [lsort $pre]
    set num [dict create]
    foreach row $rows {
        lassign $row - kind nn rest
        if {![dict exists $num $kind]} { dict set num $kind 0 }
        lappend lines [string trimright "$kind[dict get $num $kind] $nn $rest"]
        dict incr num $kind
    }
    lappend lines {*}$post
    return $lines
}

# The names pex_canon keeps: a name of the schematic (pex_resolve), such as XD.n0, the divider's
# net n0, which would read as node .n0 of a net XD.
proc pex_keep {ref n} { expr {[pex_resolve $ref $n] ne ""} }
# pex_canon's result in words, for the result line and the netlist's first line.
proc pex_canon_words {r} {
    set t [dict get $r ties]
    set sym [expr {$t == 0 ? "" : ([dict get $r tiesym] ? " (broken both ways: the same netlist)" : " (broken both ways: NOT the same netlist, the form follows Magic's numbering there)")}]
    return "canonical form: [dict get $r renamed] R-network nodes renamed, ties=$t$sym, C at [dict get $r digits] digits"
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
if {$opt(-canon) ne ""} {
    if {$opt(-out) eq ""} { so_die "-canon needs -out <file>" }
    if {[catch {open $opt(-canon)} fh]} { so_die "cannot read $opt(-canon): $fh" }
    set text [read $fh]; close $fh
    set t0 [clock milliseconds]
    set r [pex_canon $text [list pex_keep $opt(-ref)]]
    set fh [open $opt(-out) w]; puts -nonewline $fh [dict get $r text]; close $fh
    set np [pex_check $opt(-out) $cell $opt(-ref)]
    puts "PEX $kitname $cell CANON PASS $opt(-canon) -> $opt(-out): [pex_canon_words $r], total C changed by [format %.2g [dict get $r crel]] (relative), [dict get $r rounds] refinement rounds, [expr {[clock milliseconds] - $t0}] ms"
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
    # every sum here over the sorted values (pex_sum): the scale factors then do not depend on
    # the order of the lines of Magic's files
    foreach {- n1 n2 c} [regexp -all -inline -line {^cap "([^"]+)" "([^"]+)" (\S+)} $e] {
        foreach n [list $n1 $n2] { lappend coupv($n) $c }
    }
    foreach n [array names coupv] { set coup($n) [pex_sum $coupv($n)] }
    # Grounded capacitance now written per net (net and its R-network nodes net.tN / net.nN).
    set parsed {}
    foreach line [split $text \n] {
        set rec [list $line]
        if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> nm n1 n2 v rest]} {
            set other [expr {$n1 eq $subn ? $n2 : ($n2 eq $subn ? $n1 : "")}]
            set r [netroot $other]
            if {$other ne "" && $r ne $subn && [info exists own($r)]} {
                lappend gndv($r) [expr {[cvalue $v] * 1e18}]
                set rec [list $line $r $nm $n1 $n2 $v $rest]
            }
        }
        lappend parsed $rec
    }
    foreach r [array names gndv] { set gnd($r) [pex_sum $gndv($r)] }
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
            # ten digits: the one rounding of a value is pex_canon's (rounded here to six first, a
            # value of 0.1876495 would read 0.18765, on a boundary of pex_canon's four digits)
            set line [format "%s %s %s %.10gf%s" $nm $n1 $n2 [expr {[cvalue $v] * $f($r) * 1e15}] $rest]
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

# The canonical form (pex_canon, above), the last step: the same file from every build.
set canon [pex_canon $text [list pex_keep $opt(-ref)]]
set text [dict get $canon text]
set cwords "[pex_canon_words $canon] (total C changed by [format %.2g [dict get $canon crel]] relative)"

# Written beside the output, checked, then put in place (the old output was removed first).
set tmp $out.new
set fh [open $tmp w]
puts $fh "* $cell, $kitname: Magic [string toupper $opt(-mode)] extraction by signoff/pex.tcl; $names; $ccorr; [pex_canon_words $canon]"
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
puts "PEX $kitname $cell subckt($pins) devices=$nX R=$nR C=$nC Ctotal=[format %.3g [expr {$cs*1e15}]]fF ($names; $ccorr; $cwords) -> $out"
