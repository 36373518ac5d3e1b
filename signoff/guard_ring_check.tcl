#!/usr/bin/env tclsh
# Guard-ring check of a drawn cell: every NMOS gate must be enclosed by a closed p-tap ring
# and every PMOS gate by a closed n-tap ring (the CP and bias mirrors, issues 6-8); where the
# kit's GDS read-back shows the resistor body (kit(gr,res)), every poly resistor by a closed
# p-tap ring too (the VIC's RV).
# Reads the cell's GDS (build/<kit>/layout/<cell>.gds) back through Magic's GDS input, flattens
# it and writes it as a .mag; the rectangles of the gate layers and the tap layers
# (kit(gr,*) of the kit table) are then checked here: on a grid compressed to the rectangle
# edges, the free space (anything but the tap of the required kind) is split into connected
# parts; a gate in the part that holds the outside is not enclosed (no ring, or a ring with a
# gap).
# Usage: tclsh signoff/guard_ring_check.tcl <kit> <cell>
# Output: build/<kit>/guard_ring/<cell>/, and the line
#   GUARD <kit> <cell> PASS|FAIL nmos <enclosed>/<all> pmos <enclosed>/<all> [unenclosed at ...]
# Exit 0 on PASS, 1 on FAIL (a cell without MOS devices fails too: nothing was checked).
source [file join [file dirname [file normalize [info script]]] lib.tcl]
if {[llength $argv] != 2} { puts stderr "usage: guard_ring_check.tcl <kit> <cell>"; exit 2 }
lassign $argv kitname cell
so_init $kitname $cell
set t0 [clock milliseconds]

set run [file join $::so_build guard_ring $cell]
file delete -force $run
file mkdir $run
set flat ${cell}_grflat
set gds [file join $::so_laydir $cell.gds]
# KLayout reads the GDS first (signoff/lib.tcl so_gds_probe): a file it refuses (cut short), a
# top cell not in it or an empty one fail here, by name, before Magic reads it
set ::so_verdict "GUARD $kitname $cell"
so_gds_probe $gds $cell $run
# A fresh Magic session in the run folder (no search path into the layout folder: the cells
# come from the GDS only).
set scr [file join $run read.tcl]
set fh [open $scr w]
puts $fh [string map [list %GDS% [list $gds] %CELL% [list $cell] %FLAT% [list $flat] %RUN% [list $run]] {
    cd %RUN%
    if {[catch {
        units internal
        gds read %GDS%
        load %CELL%
        select top cell
        flatten %FLAT%
        load %FLAT%
        save %FLAT%
        puts "GR_READ_OK"
    } err]} { puts "GR_READ_ERROR: $err" }
    quit -noprompt
}]
close $fh
lassign [so_exec $run [file join $run read.log] [list magic -dnull -noconsole -rcfile [so_path $kit(magicrc)] $scr]] rc out
if {![regexp {GR_READ_OK} $out]} { so_die "Magic could not read $gds (see $run/read.log)" }

# Rectangles of the given Magic layers of the flat cell (scaled to a common unit with
# 'magscale'); other layers are skipped unparsed (a whole PLL has some 10^5 rectangles).
proc read_rects {f keep} {
    set fh [open $f]; set text [read $fh]; close $fh
    set s 2
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> a b]} { set s [expr {2*$a/$b}] }
    set on 0
    set res [dict create]
    foreach line [split $text \n] {
        if {[string index $line 0] eq "<"} {
            set on [expr {[regexp {^<< (\S+) >>} $line -> layer] && $layer in $keep}]
            continue
        }
        if {$on && [scan $line {rect %d %d %d %d} x1 y1 x2 y2] == 4} {
            dict lappend res $layer [list [expr {$x1*$s}] [expr {$y1*$s}] [expr {$x2*$s}] [expr {$y2*$s}]]
        }
    }
    return $res
}
set R [read_rects [file join $run $flat.mag] [concat $kit(gr,ndev) $kit(gr,pdev) $kit(gr,res) $kit(gr,ptap) $kit(gr,ntap)]]
proc rects_of {R layers} {
    set out {}
    foreach l $layers { if {[dict exists $R $l]} { lappend out {*}[dict get $R $l] } }
    return $out
}

# Connected gate areas (touching rectangles merged): one entry per gate.
proc merge_boxes {rs} {
    set n [llength $rs]
    for {set i 0} {$i < $n} {incr i} { set p($i) $i }
    proc find {i} { upvar p p; while {$p($i) != $i} { set i $p($i) }; return $i }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rs $i] a1 b1 a2 b2
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $rs $j] c1 d1 c2 d2
            if {$a1 <= $c2 && $c1 <= $a2 && $b1 <= $d2 && $d1 <= $b2} { set p([find $i]) [find $j] }
        }
    }
    set g [dict create]
    for {set i 0} {$i < $n} {incr i} { dict lappend g [find $i] [lindex $rs $i] }
    return [dict values $g]
}

# Connectivity of the free space on the compressed grid: returns the list of gates (box
# lists) connected to the outside without crossing a tap. Per grid column the free cells form
# runs between the taps; runs of neighbouring columns that share a row are joined (union-find),
# so the work grows with the number of runs, not of grid cells (a whole PLL has millions).
# A gate is unenclosed when its run is joined to the grid's outer column (free of any shape).
proc unenclosed {gates taps} {
    if {![llength $gates]} { return {} }
    set xs {}; set ys {}
    foreach r [concat $taps {*}$gates] { lassign $r a b c d; lappend xs $a $c; lappend ys $b $d }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    # one extra column/row outside on every side
    set xs [concat [expr {[lindex $xs 0]-1}] $xs [expr {[lindex $xs end]+1}]]
    set ys [concat [expr {[lindex $ys 0]-1}] $ys [expr {[lindex $ys end]+1}]]
    set nx [expr {[llength $xs]-1}]; set ny [expr {[llength $ys]-1}]
    foreach v $xs k [lseq_ 0 $nx] { set ix($v) $k }
    foreach v $ys k [lseq_ 0 $ny] { set iy($v) $k }
    # cells j1..j2-1 of column i are blocked by a tap
    foreach r $taps {
        lassign $r a b c d
        for {set i $ix($a)} {$i < $ix($c)} {incr i} { lappend cb($i) [list $iy($b) $iy($d)] }
    }
    # free runs {j1 j2 id} of each column
    set id 0
    for {set i 0} {$i < $nx} {incr i} {
        set runs {}
        set at 0
        if {[info exists cb($i)]} {
            foreach iv [lsort -integer -index 0 $cb($i)] {
                lassign $iv s e
                if {$s > $at} { lappend runs [list $at $s [incr id]] }
                if {$e > $at} { set at $e }
            }
        }
        if {$at < $ny} { lappend runs [list $at $ny [incr id]] }
        set col($i) $runs
    }
    for {set k 1} {$k <= $id} {incr k} { set par($k) $k }
    proc root {k} {
        upvar par par
        set r $k
        while {$par($r) != $r} { set r $par($r) }
        while {$par($k) != $r} { set n $par($k); set par($k) $r; set k $n }
        return $r
    }
    for {set i 0} {$i < $nx - 1} {incr i} {
        set A $col($i); set B $col([expr {$i+1}])
        set p 0; set q 0; set na [llength $A]; set nb [llength $B]
        while {$p < $na && $q < $nb} {
            lassign [lindex $A $p] s1 e1 r1
            lassign [lindex $B $q] s2 e2 r2
            if {$s1 < $e2 && $s2 < $e1} { set par([root $r1]) [root $r2] }
            if {$e1 < $e2} { incr p } else { incr q }
        }
    }
    set outside [root [lindex $col(0) 0 2]]
    set bad {}
    foreach g $gates {
        set hit 0
        foreach r $g {
            lassign $r a b c d
            for {set i $ix($a)} {$i < $ix($c) && !$hit} {incr i} {
                foreach run $col($i) {
                    lassign $run s e k
                    # a free run that holds one of the gate's cells
                    if {$s < $iy($d) && $e > $iy($b) && [root $k] == $outside} { set hit 1; break }
                }
            }
        }
        if {$hit} { lappend bad $g }
    }
    return $bad
}
proc lseq_ {a b} { set l {}; for {set i $a} {$i <= $b} {incr i} { lappend l $i }; return $l }

set ok 1
set detail {}
set total 0
foreach {kind tap} {n ptap p ntap res ptap} {
    set gates [merge_boxes [rects_of $R [expr {$kind eq "res" ? $kit(gr,res) : $kit(gr,${kind}dev)}]]]
    if {$kind eq "res" && ![llength $gates]} continue
    set taps [rects_of $R $kit(gr,$tap)]
    set bad [unenclosed $gates $taps]
    set n [llength $gates]
    if {$kind ne "res"} { incr total $n }
    append detail " [expr {$kind eq {res} ? {res} : "${kind}mos"}] [expr {$n - [llength $bad]}]/$n"
    if {[llength $bad]} {
        set ok 0
        set where [lmap g [lrange $bad 0 2] {
            lassign [lindex $g 0] a b
            format "(%.2f,%.2f)" [expr {$a*0.005}] [expr {$b*0.005}]
        }]
        append detail " (not enclosed by a closed $tap ring: [llength $bad], e.g. at [join $where { }] um)"
    }
}
if {$total == 0} { set ok 0; append detail " (no MOS gates found: layers $kit(gr,ndev) $kit(gr,pdev))" }
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
puts "GUARD $kitname $cell [expr {$ok ? {PASS} : {FAIL}}]$detail  (${dt}s)"
exit [expr {!$ok}]
