#!/usr/bin/env tclsh
# DELIBERATE TEST BUG: writes a damaged COPY of a kit's schematic netlist, to prove that LVS
# fails on it (signoff/lvs.tcl -netlist <copy>); build/<kit>/netlist/cells.spice, which every
# other step reads, is left as it was.
# Usage: tclsh signoff/faults/netlist.tcl <kit> <name> <kind> [args]
#   swap <subckt> <portA> <portB>  the two ports exchanged in the subcircuit's .subckt line (its
#                                  body unchanged: the names still pair, the positions do not)
#   drop <subckt> <port>           the port removed from the .subckt line (its net stays inside)
#   none                           nothing changed: a control of the copying itself
# Writes build/<kit>/faults/<name>.spice and prints  FAULT <name>: <what was done>
set top [file normalize [file join [file dirname [info script]] .. ..]]
if {[llength $argv] < 3} { puts stderr "usage: netlist.tcl <kit> <name> swap|drop|none args..."; exit 2 }
set args [lassign $argv kit name kind]
set inf [file join $top build $kit netlist cells.spice]
set outf [file join $top build $kit faults $name.spice]
proc die {msg} { puts stderr "netlist.tcl: $msg"; exit 2 }
if {[catch {open $inf} fh]} { die "cannot read $inf: $fh" }
set text [read $fh]; close $fh
# continuation lines joined, so that a .subckt line is one line
set lines [split [regsub -all {\n\+} $text { }] \n]

# Index of the .subckt line of 'sub' and its tokens.
proc subckt_line {sub} {
    set i 0
    foreach l $::lines {
        set t [regexp -inline -all {\S+} $l]
        if {[string equal -nocase [lindex $t 0] .subckt] && [lindex $t 1] eq $sub} { return [list $i $t] }
        incr i
    }
    die "no .subckt $sub in $::inf"
}

switch -- $kind {
    swap {
        lassign $args sub pa pb
        lassign [subckt_line $sub] i t
        set ia [lsearch -exact [lrange $t 2 end] $pa]; set ib [lsearch -exact [lrange $t 2 end] $pb]
        if {$ia < 0 || $ib < 0 || $ia == $ib} { die "swap: $pa and $pb must be two ports of $sub ([lrange $t 2 end])" }
        lset t [expr {$ia + 2}] $pb; lset t [expr {$ib + 2}] $pa
        lset lines $i [join $t]
        set what "ports $pa and $pb of $sub swapped in its .subckt line (positions [expr {$ia+1}] and [expr {$ib+1}])"
    }
    drop {
        lassign $args sub p
        lassign [subckt_line $sub] i t
        set ip [lsearch -exact [lrange $t 2 end] $p]
        if {$ip < 0} { die "drop: $p is no port of $sub ([lrange $t 2 end])" }
        lset lines $i [join [lreplace $t [expr {$ip + 2}] [expr {$ip + 2}]]]
        set what "port $p removed from the .subckt line of $sub"
    }
    none {
        set what "nothing changed (a control: the copy alone must pass)"
    }
    default { die "unknown kind '$kind'" }
}
file mkdir [file dirname $outf]
set fh [open $outf w]
puts $fh "* DELIBERATE TEST BUG (signoff/faults/netlist.tcl $kit $name $kind $args): $what"
puts -nonewline $fh [join $lines \n]
close $fh
puts "FAULT $name: $what -> $outf"
