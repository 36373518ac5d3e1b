#!/usr/bin/env tclsh
# Turns the one generic PLL topology (netlist/cells/*.sp) into a kit's SPICE.
# Generic device lines:  M<n> d g s b nmos|pmos w=<v> l=<v> [nf=<n>] [m=<n>]
#                        R<n> a b sub res w=<v> l=<v> [m=<n>]
#                        C<n> a b cap w=<v> l=<v> [m=<n>]
# <v> is a number in um, or an expression over @size names from the kit table (sz array).
# X instances, .subckt/.ends and comments pass through. An element no kit builds is refused: a
# behavioural or controlled source (B, E, F, G, H), an independent source (V, I), a switch (S,
# W), an inductor or coupling (L, K), a line (T, O, U), an XSPICE model (A), and an R or C
# without the kit's res/cap model (ideal elements belong in benches, which do not pass here).
# MOS lines carry diffusion areas where the kit's models need them (kit(fmt,mos)).
# A device M1/R1/C1 becomes the kit subcircuit instance XM1/XR1/XC1 (names stay unique).
# Usage: tclsh netlist/gen.tcl <kit> <out.spice> [cell.sp ...]   (default: all cells)
set gen_dir [file dirname [file normalize [info script]]]
source [file join $gen_dir .. kits kit.tcl]

proc size_value {expr_text} {
    global sz
    set e [regsub -all {@([A-Za-z_][A-Za-z0-9_]*)} $expr_text {double($sz(\1))}]
    if {[catch {expr $e} v]} { error "bad size expression '$expr_text': $v" }
    return $v
}

# Rounds to the 5 nm grid both kits share, and prints without trailing zeros.
proc um {v} {
    set v [expr {round($v * 200.0) / 200.0}]
    return [string trimright [string trimright [format %.3f $v] 0] .]
}

proc translate_line {line} {
    global kit
    set t [regexp -inline -all {\S+} $line]
    set name [lindex $t 0]
    set kind [string toupper [string index $name 0]]
    if {[string match {*[*.]*} [string index $line 0]]} { return $line }
    if {$kind eq "X"} {
        # Subcircuit instance: parameters given as size expressions (m=@lf_c1_n) are evaluated.
        set out {}
        foreach tok $t {
            if {[regexp {^([a-z]+)=(.*@.*)$} $tok -> k e]} { set tok "$k=[expr {int(round([size_value $e]))}]" }
            lappend out $tok
        }
        return [join $out]
    }
    if {$kind in {B E F G H V I S W L K T O U A}} {
        error "'$name': an ideal element ($kind) cannot stand in a cell (a bench's, not the design's): $line"
    }
    if {$kind ni {M R C}} { return $line }
    array set p {nf 1 m 1}
    set pins {}
    set model ""
    foreach tok [lrange $t 1 end] {
        if {[regexp {^([a-z]+)=(.+)$} $tok -> k v]} {
            set p($k) $v
        } elseif {$tok in {nmos pmos res cap}} {
            set model $tok
        } else {
            lappend pins $tok
        }
    }
    # No generic model name: an ideal R or C (a MOS line without nmos/pmos), refused.
    if {$model eq ""} { error "'$name': no kit model (nmos, pmos, res, cap): an ideal element cannot stand in a cell: $line" }
    set w [size_value $p(w)]
    set l [size_value $p(l)]
    set nf [expr {int([size_value $p(nf)])}]
    set m [expr {int([size_value $p(m)])}]
    switch $model {
        nmos - pmos {
            if {[llength $pins] != 4} { error "MOS '$name' needs 4 pins: $line" }
            if {$w / $nf > $kit(wfinger_max) + 1e-9} {
                error "MOS '$name': finger width [expr {$w/$nf}] um exceeds $kit(wfinger_max) um; raise nf"
            }
            if {$l < $kit(lmin) - 1e-9 || $w / $nf < $kit(wmin) - 1e-9} {
                error "MOS '$name': w/nf=[expr {$w/$nf}] l=$l below kit minimum"
            }
            # Diffusion areas and perimeters of nf fingers with shared inner strips (drain
            # strips (nf+1)/2, source strips (nf+2)/2, each wf wide and diff_ext long): for
            # kits whose models take them from the netlist only (kit(fmt,mos) %8..%11).
            set wf [expr {$w/$nf}]
            set nd [expr {($nf+1)/2}]; set ns [expr {($nf+2)/2}]
            set e $kit(diff_ext)
            return [format $kit(fmt,mos) $name $pins $kit($model) [um $w] [um $l] $nf $m \
                [format %.4g [expr {$nd*$wf*$e}]] [format %.4g [expr {$ns*$wf*$e}]] \
                [format %.4g [expr {2*$nd*($wf+$e)}]] [format %.4g [expr {2*$ns*($wf+$e)}]]]
        }
        res - cap {
            if {[llength $pins] != ($model eq "res" ? 3 : 2)} { error "'$name' pin count: $line" }
            return [format $kit(fmt,$model) $name $pins $kit($model) [um $w] [um $l] $nf $m]
        }
    }
}

proc translate_file {f} {
    set fh [open $f]; set text [read $fh]; close $fh
    # Join SPICE continuation lines first.
    set text [regsub -all {\n\+} $text { }]
    set out {}
    foreach line [split $text \n] { lappend out [translate_line $line] }
    return [join $out \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} { puts stderr "usage: gen.tcl <kit> <out.spice> \[cells...\]"; exit 2 }
    lassign $argv kitname outf
    # Loads the kit and adds the sizes the hand analysis derives (loop filter, trim step).
    source [file join $gen_dir .. analysis pll.tcl]
    analysis_sizes $kitname
    set cells [lrange $argv 2 end]
    if {![llength $cells]} { set cells [lsort [glob [file join $gen_dir cells *.sp]]] }
    set text "* Laptick PLL cells for $kit(name), generated by netlist/gen.tcl from netlist/cells; do not edit.\n"
    foreach c $cells { append text "\n* ---- [file tail $c]\n" [translate_file $c] "\n" }
    # Written only once every cell translated, so a refused device leaves no netlist behind.
    file mkdir [file dirname $outf]
    set fh [open $outf w]
    puts -nonewline $fh $text
    close $fh
}
