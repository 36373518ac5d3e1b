#!/usr/bin/env tclsh
# Holds every kit table's corners against the spec's corner table (spec(corner,*), spec/spec.tcl):
#   - the kit has the spec's corners, no more, no fewer (kit(corners));
#   - temperature and supply of each corner record equal the spec's;
#   - the device, R and C sections by what they load: bench/corner_char.spice at each corner
#     (27 C and the nominal supply, so only the model sections differ) gives the nMOS and pMOS
#     drive, a resistor's resistance and a MIM capacitor's capacitance; against tt's:
#       device slow: idn AND idp more than 1 % below tt's; fast: both more than 1 % above
#       R (C) high: r (c) more than 1 % above tt's; low: more than 1 % below
#       typical (tt): strictly between the two extreme corners' figures (held by the above)
# Then planted kit tables (a copy of the sources under build/tests/corners/<case>/, one corner
# record edited) must FAIL on the field planted:
#   sky130_ss_rc_nominal  SKY130 ss with the kit's nominal R/C (how the kit's ss section loads)
#   sg13g2_ff_mos_slow    SG13G2 ff loading the slow MOS section
#   sg13g2_ss_cap_typ     SG13G2 ss with the typical capacitor
#   sky130_ff_temp        SKY130 ff at 27 C
#   sg13g2_ss_supply      SG13G2 ss at the nominal supply
#   nokit                 a kit the machine does not have: every entry point taking a kit
#                         (bench runner, netlist generator, hand analysis, kit paths, DRC,
#                         datasheet, checker) must refuse it
# Usage: tclsh tests/corner_cases.tcl
set top [file normalize [file join [file dirname [info script]] ..]]
cd $top
set work [file join $top build tests corners]
file delete -force $work
file mkdir $work
source [file join $top spec spec.tcl]
set corners [lsort [lmap n [array names spec corner,*] {string range $n 7 end}]]
set tol 0.01

# The corner figures of one kit, run from the sources under <tree>: dict corner -> dict.
proc measure {tree kit out} {
    set res [dict create]
    foreach c $::corners {
        set rc [catch {exec tclsh [file join $tree bench run.tcl] $kit $c corner_char -out $out \
                           -netlist [file join $::top build $kit netlist cells.spice] 2>@1} msg]
        set f [file join $out $kit $c corner_char.meas]
        if {$rc || ![file exists $f]} { dict set res $c [dict create err "corner_char did not run: [lindex [split $msg \n] end]"]; continue }
        set fh [open $f]; set d [dict create]
        foreach line [split [read $fh] \n] { if {[regexp {^(\w+)\s+(\S+)$} $line -> k v]} { dict set d $k $v } }
        close $fh
        dict set res $c $d
    }
    return $res
}

# Every difference between the kit table under <tree> and the spec's corner table.
proc differences {tree kit run} {
    set errs {}
    set kt [file join $tree kits $kit.tcl]
    set got [exec tclsh << "array set kit {}; set env(PDK_ROOT) {}; source [list $kt]
        puts \[list \$kit(corners) \[lmap c \$kit(corners) {set kit(corner,\$c)}\]\]"]
    lassign $got kcorners records
    if {[lsort $kcorners] ne $::corners} { lappend errs "corners {$kcorners}, spec {$::corners}" }
    foreach c $kcorners r $records {
        if {$c ni $::corners} continue
        set s $::spec(corner,$c)
        foreach {field key} {temp temp supply vscale} {
            if {![dict exists $r $key] || [dict get $r $key] != [dict get $s $field]} {
                lappend errs "$c $field [expr {[dict exists $r $key] ? [dict get $r $key] : {none}}], spec [dict get $s $field]"
            }
        }
    }
    set m [measure $tree $kit [file join $::work $run]]
    foreach c $::corners {
        if {[dict exists $m $c err]} { lappend errs "$c: [dict get $m $c err]"; continue }
    }
    if {[llength $errs]} { return $errs }
    set tt [dict get $m tt]
    foreach c $::corners {
        if {$c eq "tt"} continue
        set d [dict get $m $c]
        set s $::spec(corner,$c)
        foreach {field names} {device {idn idp} R r C c} {
            set want [dict get $s $field]
            foreach n $names {
                set rel [expr {[dict get $d $n] / [dict get $tt $n] - 1.0}]
                set ok [switch $want {
                    slow - low   { expr {$rel < -$::tol} }
                    fast - high  { expr {$rel > $::tol} }
                    typical      { expr {abs($rel) <= $::tol} }
                    default      { expr 0 }
                }]
                if {!$ok} { lappend errs [format "%s %s %s: %s %+.2f %% against tt (spec: %s)" $c $field [dict get [kit_record $tree $kit $c] [dict get {device mos R res C cap} $field]] $n [expr {100*$rel}] $want] }
            }
        }
    }
    return $errs
}
proc kit_record {tree kit c} {
    exec tclsh << "array set kit {}; set env(PDK_ROOT) {}; source [list [file join $tree kits $kit.tcl]]; puts \$kit(corner,$c)"
}

set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS corner $name" } else { incr ::nfail; puts "FAIL corner $name: $msg" }
}
# the kit tables as committed
foreach kit {sky130 sg13g2} {
    set e [differences $top $kit committed]
    ok $kit [expr {![llength $e]}] [join $e "; "]
}

# planted kit tables: a copy of the sources the bench runner reads, one record edited
proc planted {name kit c edit want} {
    set tree [file join $::work $name tree]
    file mkdir $tree
    foreach d {bench netlist kits analysis check} { file copy [file join $::top $d] [file join $tree $d] }
    set kt [file join $tree kits $kit.tcl]
    set fh [open $kt]; set text [read $fh]; close $fh
    if {![regexp -line -indices "^set kit\\(corner,$c\\) (.*)$" $text -> span]} { error "planted $name: no kit(corner,$c) in $kt" }
    set new [string replace $text {*}$span [string map $edit [string range $text {*}$span]]]
    set fh [open $kt w]; puts -nonewline $fh $new; close $fh
    # the edit itself must have changed the record (a map that matched nothing plants nothing)
    if {[kit_record $tree $kit $c] eq [kit_record $::top $kit $c]} { error "planted $name: the edit {$edit} changed nothing" }
    set e [differences $tree $kit $name]
    ok "case $name (caught: [join $e {; }])" [expr {[llength $e] && [regexp -- $want [join $e \n]]}] "expected a difference matching {$want}, got: [join $e {; }]"
}
planted sky130_ss_rc_nominal sky130 ss {{res high} {res nom} {cap high} {cap nom} res_high__cap_high res_typical__cap_typical} {ss R nom: r [+-]0\.00 %.*\n?.*ss C nom: c}
planted sg13g2_ff_mos_slow   sg13g2 ff {mos_ff mos_ss} {ff device mos_ss: idn -}
planted sg13g2_ss_cap_typ    sg13g2 ss {cap_wcs cap_typ} {ss C cap_typ: c \+0\.00 %}
planted sky130_ff_temp       sky130 ff {{temp -40} {temp 27}} {ff temp 27, spec -40}
planted sg13g2_ss_supply     sg13g2 ss {{vscale 0.9} {vscale 1.0}} {ss supply 1.0, spec 0.9}
# a kit name the machine does not have: every entry point that takes a kit must refuse it
foreach cmd [list \
        [list tclsh bench/run.tcl nokit tt corner_char -out [file join $work nokit]] \
        [list tclsh netlist/gen.tcl nokit [file join $work nokit.spice]] \
        [list tclsh analysis/pll.tcl nokit] \
        [list tclsh kits/path.tcl nokit magicrc] \
        [list tclsh signoff/drc.tcl nokit inv] \
        [list tclsh check/datasheet.tcl nokit -out [file join $work nokit.md]] \
        [list tclsh check/check.tcl -kits nokit]] {
    set rc [catch {exec {*}$cmd 2>@1} msg]
    ok "case nokit: [lrange $cmd 1 2]" [expr {$rc && [regexp {nokit} $msg]}] "rc $rc: [lindex [split $msg \n] 0]"
}

puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
