#!/usr/bin/env tclsh
# DELIBERATE TEST BUG: makes a copy of a generated kit netlist with one planted fault (never a
# hand-edited copy; the netlist it reads is left as it was). Usage: tclsh bench/faults/netlist_fault.tcl <fault> <in.spice> <out.spice>
#   dn_half : one CP slice (cp instance XU3) gets a copy of cp_unit whose DN-path devices
#             are half as wide: the PMOS base source MSP, the NMOS mirror MN1/MN2, their
#             cascodes MN1C/MN2C and the standby cascode MN2S
#   dn_half_unit: the cp_unit cell itself (all four slices) with half-width DN-path devices
#   r1_open : the loop filter's R1 is left unconnected at its vctl end
#   dly_short: the outp outputs of two adjacent VCO delay stages (Xd1 -> a2, Xd2 -> a3) are
#             shorted: node a3 of subckt vco is renamed a2
lassign $argv fault inf outf
set fh [open $inf]; set text [read $fh]; close $fh

# Returns {start end} line indexes of subckt $name in the list of lines.
proc subckt_span {lines name} {
    set s -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $l]} { set s $i }
        if {$s >= 0 && [regexp -nocase {^\.ends} $l]} { return [list $s $i] }
    }
    error "no subckt $name"
}
proc scale_w {line k} {
    if {![regexp {\sw=([0-9.eE+-]+)(u?)} $line -> w u]} { error "no w= in: $line" }
    regsub {\sw=[0-9.eE+-]+u?} $line " w=[format %.4g [expr {$w*$k}]]$u"
}

set lines [split $text \n]
switch $fault {
    dn_half {
        lassign [subckt_span $lines cp_unit] s e
        set copy {}
        foreach l [lrange $lines $s $e] {
            set n [lindex $l 0]
            if {$n in {XMSP XMN1 XMN1C XMN2 XMN2C XMN2S}} { set l [scale_w $l 0.5] }
            lappend copy [regsub -nocase {(\.subckt\s+|\.ends\s+)cp_unit\M} $l {\1cp_unit_dnhalf}]
        }
        set n 0
        set out {}
        foreach l $lines {
            if {[regexp {^XU3\s} $l] && [regexp {\scp_unit$} $l]} { set l "[string range $l 0 end-7]cp_unit_dnhalf"; incr n }
            lappend out $l
        }
        if {$n != 1} { error "dn_half: expected one XU3 cp_unit instance, found $n" }
        set lines [concat $out [list "* fault dn_half: one CP slice with half-width DN devices"] $copy]
    }
    dn_half_unit {
        # the DN path of the cp_unit cell itself (every slice) half as wide: DN current halved
        lassign [subckt_span $lines cp_unit] s e
        set n 0
        for {set i $s} {$i <= $e} {incr i} {
            set l [lindex $lines $i]
            if {[lindex $l 0] in {XMSP XMN1 XMN1C XMN2 XMN2C XMN2S}} { lset lines $i [scale_w $l 0.5]; incr n }
        }
        if {$n != 6} { error "dn_half_unit: expected 6 DN-path devices in cp_unit, found $n" }
        lappend lines "* fault dn_half_unit: the cp_unit cell's DN-path devices half as wide"
    }
    dly_short {
        lassign [subckt_span $lines vco] s e
        set n 0
        for {set i $s} {$i <= $e} {incr i} {
            set l [lindex $lines $i]
            set m [regsub -all {(\s)a3(?=\s|$)} $l {\1a2} l]
            incr n $m
            lset lines $i $l
        }
        if {$n < 2} { error "dly_short: node a3 found $n times in subckt vco" }
        lappend lines "* fault dly_short: VCO nodes a2 and a3 (adjacent stage outputs) shorted"
    }
    r1_open {
        # R1 (XR1 res_r1 in subckt lf) keeps its vcp end; its vctl end goes to a node of its own
        lassign [subckt_span $lines lf] s e
        set n 0
        for {set i $s} {$i <= $e} {incr i} {
            set l [lindex $lines $i]
            if {[regexp {^XR1\s+(\S+)\s+vctl\s+(.*\sres_r1)$} $l -> a rest]} {
                lset lines $i "XR1 $a r1_open $rest"
                incr n
            }
        }
        if {$n != 1} { error "r1_open: expected one 'XR1 vcp vctl .. res_r1' in subckt lf, found $n" }
        lappend lines "* fault r1_open: loop-filter R1 open at its vctl end"
    }
    default { error "unknown fault $fault" }
}
set fh [open $outf w]; puts $fh [join $lines \n]; close $fh
puts "fault $fault -> $outf"
