#!/usr/bin/env tclsh
# Wiring load of named nets in an extracted cell (issue 14: where the ring's speed goes).
# Reads the extracted netlists of signoff/pex.tcl and reports, per net of the topology:
#   C-only extraction (build/<kit>/pex/<cell>_c.spice, pex.tcl -mode c):
#       c_tot   every capacitor touching the net (to the rails and to other nets), fF
#       c_sig   the part of it to other signal nets (coupling; the rest goes to vdd/vss)
#   R+C extraction (build/<kit>/pex/<cell>.spice, the sign-off one):
#       rc_tot  the same sum over the net's R-network nodes, fF
#       r_max   the largest resistance between two device terminals (or a port) of the net,
#               along the R network (shortest path; Magic's networks are trees), ohm
#       n_r     resistors in the net
# The extracted netlist holds the wiring only: the devices' own junction and gate
# capacitances are in their models (ad/as/pd/ps), so c_tot is the wiring load of the net.
# A net is named by its instance path in the topology (netlist/cells/*.sp) from <cell>:
# XV/a1 is net a1 of the vco instance XV of pll; a top-level net is its name alone. The
# flattened extraction names a net after one of the labels on it (any of the ports of the
# cells it connects, e.g. XV.Xd1.inp for XV/a1): every hierarchical alias of the net is
# looked for, and a net found under none, or under two different extracted nodes, fails.
# Usage: tclsh signoff/netload.tcl <kit> <cell> <net> ... [-mode both|c|rc]
# Prints one line per net:  NET <kit> <cell> <net> c_tot=.. c_sig=.. rc_tot=.. r_max=.. n_r=.. node=<extracted name>
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set args $argv
set mode both
if {[set i [lsearch -exact $args -mode]] >= 0} { set mode [lindex $args $i+1]; set args [lreplace $args $i $i+1] }
if {[llength $args] < 3} { puts stderr "usage: netload.tcl <kit> <cell> <net> ... \[-mode both|c|rc\]"; exit 2 }
set nets [lassign $args kitname cell]
so_init $kitname $cell 0

# --- the topology: every hierarchical alias of every net of <cell> (union-find over names)
set subs [dict create]
foreach f [glob [file join $::so_top netlist cells *.sp]] {
    set fh [open $f]; set text [regsub -all {\n\+} [read $fh] { }]; close $fh
    set cur ""
    foreach line [split $text \n] {
        set t [regexp -inline -all {\S+} $line]
        if {![llength $t] || [string index [lindex $t 0] 0] eq "*"} continue
        if {[string equal -nocase [lindex $t 0] .subckt]} { set cur [lindex $t 1]; dict set subs $cur [dict create ports [lrange $t 2 end] insts {}]; continue }
        if {[string match -nocase .ends* [lindex $t 0]]} { set cur ""; continue }
        if {$cur eq "" || [string toupper [string index [lindex $t 0] 0]] ne "X"} continue
        set toks [lmap x [lrange $t 1 end] { expr {[string match *=* $x] ? [continue] : $x} }]
        dict with subs $cur { lappend insts [list [lindex $t 0] [lindex $toks end] [lrange $toks 0 end-1]] }
    }
}
if {![dict exists $subs $cell]} { so_die "no subckt $cell in netlist/cells" }
array set par {}
proc uf_find {a} { global par; if {![info exists par($a)]} { set par($a) $a }; while {$par($a) ne $a} { set a $par($a) }; return $a }
proc uf_join {a b} { global par; set ra [uf_find $a]; set rb [uf_find $b]; if {$ra ne $rb} { set par($ra) $rb } }
proc walk {cell prefix} {
    global subs
    foreach inst [dict get $subs $cell insts] {
        lassign $inst name sub pins
        if {![dict exists $subs $sub]} continue
        set ip [expr {$prefix eq "" ? $name : "$prefix/$name"}]
        foreach p [dict get $subs $sub ports] n $pins {
            if {$p eq "" || $n eq ""} continue
            uf_join [expr {$prefix eq "" ? $n : "$prefix/$n"}] "$ip/$p"
        }
        walk $sub $ip
    }
}
walk $cell ""
proc aliases {net} {
    global par
    set r [uf_find $net]
    return [lmap n [array names par] { expr {[uf_find $n] eq $r ? $n : [continue]} }]
}

# --- extracted netlists
proc cvalue {v} {
    if {[regexp {^([-+0-9.eE]+)([afpnu]?)[fF]?$} $v -> x u]} {
        return [expr {$x * ($u eq "" ? 1.0 : [dict get {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6} $u])}]
    }
    error "cannot read capacitance '$v'"
}
proc rvalue {v} {
    if {[regexp {^([-+0-9.eE]+)([kmgu]?)$} [string tolower $v] -> x u]} {
        return [expr {$x * ($u eq "" ? 1.0 : [dict get {k 1e3 m 1e-3 g 1e9 u 1e-6} $u])}]
    }
    error "cannot read resistance '$v'"
}
proc readnet {f} {
    if {![file exists $f]} { so_die "no $f (run signoff/pex.tcl first)" }
    set fh [open $f]; set text [regsub -all {\n\+} [read $fh] { }]; close $fh
    set d [dict create C {} R {} X {} ports {}]
    foreach line [split $text \n] {
        set t [regexp -inline -all {\S+} $line]
        switch -glob -- [string toupper [string index [lindex $t 0] 0]] {
            C { dict lappend d C [lrange $t 1 3] }
            R { dict lappend d R [lrange $t 1 3] }
            X { dict lappend d X [lmap x [lrange $t 1 end] { expr {[string match *=* $x] ? [continue] : $x} }] }
            . { if {[string equal -nocase [lindex $t 0] .subckt]} { dict set d ports [lrange $t 2 end] } }
        }
    }
    return $d
}
# extracted node -> topology name: '.' separators as '/', R-network suffix .tN/.nN dropped, and
# the cells the tiler adds between topology levels (groups such as the vco's ring) left out
proc nroot {n} {
    global subs cell nroot_memo
    if {[info exists nroot_memo($n)]} { return $nroot_memo($n) }
    set segs [split [string map {. /} [regsub {\.[tn]\d+$} $n {}]] /]
    set c $cell; set out {}
    foreach s [lrange $segs 0 end-1] {
        set sub {}
        if {[dict exists $subs $c]} { foreach i [dict get $subs $c insts] { if {[lindex $i 0] eq $s} { set sub [lindex $i 1] } } }
        if {$sub eq {}} continue
        lappend out $s
        set c $sub
    }
    lappend out [lindex $segs end]
    return [set nroot_memo($n) [join $out /]]
}

set rails {vdd vss}
foreach r $rails { lappend rails {*}[aliases $r] }

proc netnodes {d als} {
    set roots {}
    foreach c [dict get $d C] { foreach n [lrange $c 0 1] { if {[nroot $n] in $als} { dict set roots [nroot $n] 1 } } }
    foreach r [dict get $d R] { foreach n [lrange $r 0 1] { if {[nroot $n] in $als} { dict set roots [nroot $n] 1 } } }
    foreach x [dict get $d X] { foreach n $x { if {[nroot $n] in $als} { dict set roots [nroot $n] 1 } } }
    return [dict keys $roots]
}
proc csum {d root} {
    set tot 0.0; set sig 0.0
    foreach c [dict get $d C] {
        lassign $c a b v
        set ra [nroot $a]; set rb [nroot $b]
        if {$ra eq $root && $rb eq $root} continue
        if {$ra ne $root && $rb ne $root} continue
        set o [expr {$ra eq $root ? $rb : $ra}]
        set cv [cvalue $v]
        set tot [expr {$tot + $cv}]
        if {$o ni $::rails} { set sig [expr {$sig + $cv}] }
    }
    return [list $tot $sig]
}
# Largest terminal-to-terminal resistance along the net's R network.
proc rmax {d root} {
    set adj [dict create]
    set nr 0
    foreach r [dict get $d R] {
        lassign $r a b v
        if {[nroot $a] ne $root || [nroot $b] ne $root} continue
        incr nr
        set rv [rvalue $v]
        dict lappend adj $a [list $b $rv]
        dict lappend adj $b [list $a $rv]
    }
    set terms {}
    foreach x [dict get $d X] { foreach n $x { if {[nroot $n] eq $root && [dict exists $adj $n]} { dict set terms $n 1 } } }
    foreach p [dict get $d ports] { if {[dict exists $adj $p]} { dict set terms $p 1 } }
    set terms [dict keys $terms]
    set best 0.0
    foreach s $terms {
        # Dijkstra (small networks: a linear scan for the minimum)
        set dist [dict create $s 0.0]; set done [dict create]
        while 1 {
            set u {}; set du 1e300
            dict for {n dn} $dist { if {![dict exists $done $n] && $dn < $du} { set u $n; set du $dn } }
            if {$u eq {}} break
            dict set done $u 1
            foreach e [dict get $adj $u] {
                lassign $e w rv
                set nd [expr {$du + $rv}]
                if {![dict exists $dist $w] || $nd < [dict get $dist $w]} { dict set dist $w $nd }
            }
        }
        foreach t $terms { if {[dict exists $dist $t]} { set best [expr {max($best, [dict get $dist $t])}] } }
    }
    return [list $best $nr]
}

set dc {}; set drc {}
if {$mode in {both c}}  { set dc  [readnet [file join $::so_build pex ${cell}_c.spice]] }
if {$mode in {both rc}} { set drc [readnet [file join $::so_build pex $cell.spice]] }
set st 0
foreach net $nets {
    set als [aliases $net]
    set line "NET $kitname $cell $net"
    set node {}
    foreach {tag d} [list c $dc rc $drc] {
        if {$d eq {}} continue
        set roots [netnodes $d $als]
        if {[llength $roots] != 1} {
            puts "$line FAIL: [llength $roots] extracted nodes carry its names in the $tag extraction ([join $roots { }]; aliases [join [lsort $als] { }])"
            set st 1
            set line {}
            break
        }
        set node [lindex $roots 0]
        lassign [csum $d $node] tot sig
        if {$tag eq "c"} {
            append line [format " c_tot=%.2ffF c_sig=%.2ffF" [expr {$tot*1e15}] [expr {$sig*1e15}]]
        } else {
            lassign [rmax $d $node] rm nr
            append line [format " rc_tot=%.2ffF r_max=%.1fohm n_r=%d" [expr {$tot*1e15}] $rm $nr]
        }
    }
    if {$line ne {}} { puts "$line node=[string map {/ .} $node]" }
}
exit $st
