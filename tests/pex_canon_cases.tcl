# DELIBERATE TEST BUGS: this script plants scrambled copies and one damaged copy of the built extraction (in build/<kit>/pex_canon_cases/), never in the product.
# The canonical form of the whole PLL's R+C extraction (signoff/pex.tcl, pex_canon): the same
# network, whatever Magic's element order and R-network node numbers, gives the same file.
# Reads build/<kit>/pex/pll.spice (make KIT=<kit> signoff-pll, earlier in the kit's layout
# chain; missing: FAIL, not skipped) and canonicalizes copies with
#   tclsh signoff/pex.tcl <kit> pll -canon <copy> -out <file>   (the product's own procedure)
# Cases:
#   built_canonical  the built netlist is its own canonical form (pex.tcl wrote it canonical; the
#                    form read back gives itself), and ties left by the refinement, if any, gave
#                    the same netlist broken both ways (the result line says so)
#   scramble_<seed>  seeds 1, 2, 3: the element lines in another order (signoff/pex_shuffle.tcl),
#                    the suffixes of each net's R-network nodes permuted (a seeded permutation of
#                    the net's numbers, the letter t or n drawn at random), the instance names
#                    renumbered per kind, the two ends of some resistors and capacitors
#                    exchanged: must give the canonical original byte for byte (and the copy
#                    must really be scrambled: most of its lines not lines of the original)
#   network_*        the canonical form is the network of its input: the same counts of R, C and
#                    devices, total C within 1e-4, the same device lines, resistor lines
#                    (value, nets of the ends) and capacitor net pairs once instance names and
#                    R-network suffixes are removed; for the built netlist, the scrambled copy
#                    of seed 1 and a noisy copy (seed 4, scrambled, every capacitor value moved
#                    by up to 1e-4 and written at six digits, as Magic's builds differ), whose
#                    canonical form must also name every node as the original does (capacitor
#                    values are no part of the key: only C values may differ, by the rounding)
#   rounding_*       the capacitor values' rounding holds the total C within 1e-4: every value
#                    1.00049f is written at five digits (1.0005f), not four; a total that even
#                    six digits move further (1000.0049f beside -1000f) is refused
#   damaged          one resistor's two end nodes exchanged with another resistor's of another
#                    net (other value): a different network, which must NOT give the canonical
#                    original (and the damage must be real: the resistor lines differ)
# Usage: tclsh tests/pex_canon_cases.tcl <kit>
set top [file normalize [file join [file dirname [info script]] ..]]
set kit [lindex $argv 0]
if {$kit eq ""} { puts stderr "usage: pex_canon_cases.tcl <kit>"; exit 2 }
set t_start [clock milliseconds]
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS pex canon case $::kit $name" } else { incr ::nfail; puts "FAIL pex canon case $::kit $name: $msg" }
}
proc rd {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc wr {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

set src [file join $top build $kit pex pll.spice]
if {![file isfile $src]} {
    puts "FAIL pex canon case $kit built: no $src (make KIT=$kit signoff-pll first)"
    puts "0 passed, 1 failed"
    exit 1
}
set tmp [file join $top build $kit pex_canon_cases]
file delete -force $tmp
file mkdir $tmp

# the product's canonical form of a file: {rc output}
proc canon {in out} {
    set rc [catch {exec tclsh [file join $::top signoff pex.tcl] $::kit pll -canon $in -out $out 2>@1} msg]
    list $rc $msg
}
# the element lines of the (first) subcircuit, each as its tokens
proc elements {text} {
    set in 0; set els {}
    foreach line [split [regsub -all {\n\+} $text { }] \n] {
        if {!$in} { if {[regexp -nocase {^\.subckt\s} $line]} { set in 1 }; continue }
        if {[regexp -nocase {^\.ends\M} $line]} break
        set t [regexp -inline -all {\S+} $line]
        if {[llength $t] && [string index [lindex $t 0] 0] ne "*"} { lappend els $t }
    }
    return $els
}
# node token indices of an element (R, C: 1 2; X: all before the model, the last token that is
# no parameter)
proc nidx {t} {
    if {[string toupper [string index [lindex $t 0] 0]] in {R C}} { return {1 2} }
    set last [expr {[llength $t] - 1}]
    while {$last > 0 && [string match *=* [lindex $t $last]]} { incr last -1 }
    set idx {}
    for {set i 1} {$i < $last} {incr i} { lappend idx $i }
    return $idx
}
proc strip {n} { regsub {\.[tn]\d+$} $n {} }
proc cval {v} {
    if {![regexp -nocase {^([-+0-9.eE]+)([afpnu]?)f?$} $v -> x u]} { error "capacitance '$v'" }
    expr {$x * [dict get {"" 1e15 a 1e-3 f 1.0 p 1e3 n 1e6 u 1e9} [string tolower $u]]}
}
# the network once instance names and R-network suffixes are removed (kept per text: the
# canonical original's is asked for twice)
proc summary {text} {
    if {![dict exists $::summaries $text]} { dict set ::summaries $text [summary1 $text] }
    dict get $::summaries $text
}
set summaries [dict create]
proc summary1 {text} {
    set nR 0; set nC 0; set nX 0; set cs {}; set devs {}; set rs {}; set cps {}
    foreach t [elements $text] {
        set k [string toupper [string index [lindex $t 0] 0]]
        set nodes [lmap i [nidx $t] {strip [lindex $t $i]}]
        switch -- $k {
            R { incr nR; lappend rs "[lsort $nodes] [format %.6g [lindex $t 3]]" }
            C { incr nC; lappend cs [cval [lindex $t 3]]; lappend cps [lsort $nodes] }
            default { incr nX; lappend devs [concat $nodes [lrange $t [expr {[lindex [nidx $t] end] + 1}] end]] }
        }
    }
    set ctot 0.0
    foreach v [lsort -real $cs] { set ctot [expr {$ctot + $v}] }
    dict create nR $nR nC $nC nX $nX ctot $ctot devs [lsort $devs] rs [lsort $rs] cps [lsort $cps]
}
proc same_network {name a b} {
    set sa [summary $a]; set sb [summary $b]
    set why {}
    foreach k {nR nC nX} { if {[dict get $sa $k] != [dict get $sb $k]} { lappend why "$k [dict get $sa $k] -> [dict get $sb $k]" } }
    set ca [dict get $sa ctot]; set cb [dict get $sb ctot]
    set rel [expr {$ca != 0 ? abs($cb - $ca) / abs($ca) : abs($cb)}]
    if {$rel > 1e-4} { lappend why "total C $ca -> $cb fF ([format %.2g $rel] relative)" }
    foreach k {devs rs cps} { if {[dict get $sa $k] ne [dict get $sb $k]} { lappend why "the $k differ" } }
    ok network_$name [expr {![llength $why]}] [join $why {; }]
    return $rel
}

# ---- the suffixed R-network nodes of a netlist as pex_canon reads them: <root>.t<k>/.n<k> that
# is no port and no root of other suffixed nodes (the schematic names pex.tcl also keeps, such
# as XD.n0, are all roots of suffixed nodes on both kits' PLL; were one not, the scrambled copy
# would rename it and scramble_* would fail, which is how this reading would be found wrong)
proc suffixed {text} {
    regexp -line -nocase {^\.subckt\s+\S+\s+(.*)$} $text -> ports
    set isport [dict create]
    foreach p $ports { dict set isport $p 1 }
    set nodes [dict create]
    foreach t [elements $text] { foreach i [nidx $t] { dict set nodes [lindex $t $i] 1 } }
    set child [dict create]
    foreach n [dict keys $nodes] { if {[regexp {^(.+)\.[tn]\d+$} $n -> r]} { dict set child $r 1 } }
    set grp [dict create]
    foreach n [lsort [dict keys $nodes]] {
        if {[regexp {^(.+)\.[tn](\d+)$} $n -> r k] && ![dict exists $child $n] && ![dict exists $isport $n]} {
            dict lappend grp $r [list $n $k]
        }
    }
    list $grp $nodes
}
proc shuffle {l} {
    for {set i [expr {[llength $l] - 1}]} {$i > 0} {incr i -1} {
        set j [expr {int(rand() * ($i + 1))}]
        set u [lindex $l $i]; lset l $i [lindex $l $j]; lset l $j $u
    }
    return $l
}
# A scrambled copy of file 'in' (header of this file); noise > 0: every C value times
# 1 + noise * u (u uniform in -1..1), written at six digits
proc scramble {in out seed {noise 0}} {
    set sh [file join $::tmp shuffled_$seed.spice]
    exec tclsh [file join $::top signoff pex_shuffle.tcl] $in $sh $seed
    set text [rd $sh]
    expr {srand($seed + 1000)}
    lassign [suffixed $text] grp nodes
    set lower [dict create]
    foreach n [dict keys $nodes] { dict set lower [string tolower $n] 1 }
    # per net: its numbers permuted, the letter drawn (never a name some other node has)
    set map [dict create]
    foreach r [lsort [dict keys $grp]] {
        set ms [dict get $grp $r]
        set ks [shuffle [lmap m $ms {lindex $m 1}]]
        set own [dict create]
        foreach m $ms { dict set own [string tolower [lindex $m 0]] 1 }
        foreach m $ms k $ks {
            set nn $r.[expr {rand() < 0.5 ? "t" : "n"}]$k
            if {[dict exists $lower [string tolower $nn]] && ![dict exists $own [string tolower $nn]]} { set nn $r.t$k }
            dict set map [lindex $m 0] $nn
        }
    }
    # instance names: per kind a permutation of the numbers
    set count [dict create]
    foreach t [elements $text] { dict incr count [string toupper [string index [lindex $t 0] 0]] }
    set perm [dict create]
    dict for {k n} $count {
        set l {}
        for {set i 0} {$i < $n} {incr i} { lappend l $i }
        dict set perm $k [shuffle $l]
    }
    set seen [dict create]
    set out_lines {}; set in_sub 0
    foreach line [split $text \n] {
        if {!$in_sub || [regexp -nocase {^\.ends\M} $line] || ![regexp {^[A-Za-z]} $line]} {
            if {[regexp -nocase {^\.subckt\s} $line]} { set in_sub 1 }
            if {[regexp -nocase {^\.ends\M} $line]} { set in_sub 0 }
            lappend out_lines $line
            continue
        }
        set t [regexp -inline -all {\S+} $line]
        set k [string toupper [string index [lindex $t 0] 0]]
        set i [expr {[dict exists $seen $k] ? [dict get $seen $k] : 0}]
        dict set seen $k [expr {$i + 1}]
        lset t 0 $k[lindex [dict get $perm $k] $i]
        foreach j [nidx $t] {
            set n [lindex $t $j]
            if {[dict exists $map $n]} { lset t $j [dict get $map $n] }
        }
        if {$k in {R C} && rand() < 0.5} { set t [lreplace $t 1 2 [lindex $t 2] [lindex $t 1]] }
        if {$k eq "C" && $noise > 0} {
            lset t 3 [format %.6gf [expr {[cval [lindex $t 3]] * (1 + $noise * (2 * rand() - 1))}]]
        }
        lappend out_lines [join $t]
    }
    wr $out [join $out_lines \n]
    return [dict size $map]
}
# the share of the lines of file b that are lines of file a
proc shared {a b} {
    set la [dict create]
    foreach l [split [rd $a] \n] { dict set la $l 1 }
    set lb [split [rd $b] \n]
    set n 0
    foreach l $lb { if {[dict exists $la $l]} { incr n } }
    expr {double($n) / [llength $lb]}
}

# ---- built_canonical
set c0 [file join $tmp canonical.spice]
lassign [canon $src $c0] rc msg
set built [rd $src]
set line [lsearch -inline -regexp [split $msg \n] "^PEX $kit pll CANON PASS "]
set ties [expr {[regexp {ties=(\d+)} $line -> n] ? $n : "?"}]
ok built_canonical [expr {$rc == 0 && $line ne "" && [file isfile $c0] && [rd $c0] eq $built && ![string match "*NOT the same*" $line]}] \
    "rc $rc, canonical form of $src [expr {[file isfile $c0] && [rd $c0] eq $built ? {is the file} : "differs from the file (make KIT=$kit signoff-pll: written before pex_canon?)"}]: $msg"
if {$rc != 0 || ![file isfile $c0]} {
    puts "$npass passed, $nfail failed (no canonical form, nothing further to compare)"
    exit 1
}
set canon0 [rd $c0]
puts "pex canon $kit: $line"
same_network built $built $canon0

# ---- scramble_<seed>
foreach seed {1 2 3} {
    set s [file join $tmp scrambled_$seed.spice]
    set nmap [scramble $c0 $s $seed]
    set frac [shared $c0 $s]
    set cs [file join $tmp scrambled_$seed.canon.spice]
    lassign [canon $s $cs] rc msg
    set same [expr {$rc == 0 && [file isfile $cs] && [rd $cs] eq $canon0}]
    set nd 0
    if {$rc == 0 && !$same} { foreach a [split [rd $cs] \n] b [split $canon0 \n] { if {$a ne $b} { incr nd } } }
    ok scramble_$seed [expr {$same && $frac < 0.5 && $nmap > 0}] \
        "rc $rc, $nmap nodes renamed, [format %.3f $frac] of the copy's lines are the original's; canonical form [expr {$same ? {identical} : "differs in $nd lines"}]: $msg"
    if {$seed == 1} { same_network scrambled_1 [rd $s] [expr {[file isfile $cs] ? [rd $cs] : ""}] }
}

# ---- the noisy copy: the network kept, the names the original's, only C values moved
set s [file join $tmp noisy.spice]
scramble $c0 $s 4 1e-4
set cs [file join $tmp noisy.canon.spice]
lassign [canon $s $cs] rc msg
if {$rc == 0 && [file isfile $cs]} {
    set rel [same_network noisy [rd $s] [rd $cs]]
    set why {}; set nval 0
    foreach a [split [rd $cs] \n] b [split $canon0 \n] {
        if {$a eq $b} continue
        set ta [regexp -inline -all {\S+} $a]; set tb [regexp -inline -all {\S+} $b]
        if {[string index $a 0] ne "C" || [lrange $ta 0 2] ne [lrange $tb 0 2] || [llength $ta] != 4 || [llength $tb] != 4} {
            lappend why "line '$a' against the original's '$b'"; break
        }
        set va [cval [lindex $ta 3]]; set vb [cval [lindex $tb 3]]
        if {abs($va - $vb) > 1e-3 * max(abs($va), abs($vb))} { lappend why "C value [lindex $ta 3] against [lindex $tb 3]"; break }
        incr nval
    }
    ok noisy_names [expr {![llength $why] && $nval > 0}] "[join $why {; }] ($nval C values differ by the rounding)"
    puts "pex canon $kit: noisy copy: total C of its canonical form [format %.2g $rel] off its input's (relative), $nval C values differ from the original's"
} else {
    ok noisy 0 "rc $rc: $msg"
}

# ---- damaged: two resistors of two nets with other values exchange their ends
set els [elements $canon0]
set ra {}; set rb {}
foreach t $els {
    if {[string toupper [string index [lindex $t 0] 0]] ne "R"} continue
    if {$ra eq ""} { set ra $t; continue }
    if {[strip [lindex $t 1]] ne [strip [lindex $ra 1]] && [strip [lindex $t 1]] ne [strip [lindex $ra 2]] &&
        [format %.6g [lindex $t 3]] ne [format %.6g [lindex $ra 3]]} { set rb $t; break }
}
if {$rb eq ""} {
    ok damaged 0 "no two resistors of two nets with other values in $c0"
} else {
    set la [join $ra]; set lb [join $rb]
    set da [join [lreplace $ra 1 2 {*}[lrange $rb 1 2]]]
    set db [join [lreplace $rb 1 2 {*}[lrange $ra 1 2]]]
    set lines [lmap l [split $canon0 \n] {expr {$l eq $la ? $da : ($l eq $lb ? $db : $l)}}]
    set d [file join $tmp damaged.spice]
    wr $d [join $lines \n]
    set real [expr {[dict get [summary [rd $d]] rs] ne [dict get [summary $canon0] rs]}]
    set cd [file join $tmp damaged.canon.spice]
    lassign [canon $d $cd] rc msg
    ok damaged [expr {$real && $rc == 0 && [file isfile $cd] && [rd $cd] ne $canon0}] \
        "rc $rc, damage real: $real ('$la' and '$lb' exchanged their ends), canonical form [expr {[file isfile $cd] && [rd $cd] eq $canon0 ? {the original's: the damage is not seen} : {other}}]: $msg"
}

# ---- the rounding's hold on the total C, on small netlists of the PLL's ports (its subcircuit
# line, its first device, a capacitor from every port to vss): every capacitor 1.00049f (four
# digits would move the total by 4.9e-4) must be written at five digits, 1.0005f; one of
# 1000.0049f beside one of -1000f and the others 0f (a total of 0.0049 fF, which six digits
# round to 0) must be refused
regexp -line -nocase {^\.subckt\s+\S+\s+(.*)$} $canon0 sub ports
set dev [lsearch -inline -regexp [split $canon0 \n] {^X}]
proc mini {f vals} {
    set l [list "* a small netlist of the PLL's ports (tests/pex_canon_cases.tcl)" $::sub $::dev]
    set i 0
    foreach p $::ports v $vals { lappend l "C$i $p vss $v"; incr i }
    wr $f [join [concat $l {.ends}] \n]\n
}
set d [file join $tmp round5.spice]
mini $d [lrepeat [llength $ports] 1.00049f]
set cd [file join $tmp round5.canon.spice]
lassign [canon $d $cd] rc msg
set vals [expr {[file isfile $cd] ? [lsort -unique [lmap t [elements [rd $cd]] {expr {[string index [lindex $t 0] 0] eq "C" ? [lindex $t 3] : [continue]}}]] : {}}]
ok rounding_5_digits [expr {$rc == 0 && [string match "*C at 5 digits*" $msg] && $vals eq "1.0005f"}] "rc $rc, C values $vals: $msg"
set d [file join $tmp round_refused.spice]
mini $d [concat 1000.0049f -1000f [lrepeat [expr {[llength $ports] - 2}] 0f]]
lassign [canon $d [file join $tmp round_refused.canon.spice]] rc msg
ok rounding_refused [expr {$rc != 0 && [regexp -line "^PEX $kit pll FAIL .*total C" $msg]}] "rc $rc: $msg"

set dt [expr {([clock milliseconds] - $t_start) / 1000.0}]
if {!$nfail} { file delete -force $tmp }
puts "$npass passed, $nfail failed (ties=$ties, [format %.1f $dt] s)"
exit [expr {$nfail ? 1 : 0}]
