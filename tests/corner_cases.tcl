#!/usr/bin/env tclsh
# Holds every kit table's corners and PVT points against the spec's corner table
# (spec(corner,*) and spec(pvt), spec/spec.tcl):
#   - the kit has the spec's three corners, no more, no fewer (kit(corners)), and the spec's PVT
#     points (kit(pvt), made by kits/kit.tcl kit_pvt_expand from the kit table's lists);
#   - temperature and supply of each record equal the spec's;
#   - the device, R and C sections by what they load: bench/corner_char.spice with each distinct
#     set of model sections (27 C and the nominal supply, so only the sections differ; a point
#     is measured through the first corner or point that loads the same sections) gives the nMOS
#     and pMOS drive, a resistor's resistance and a MIM capacitor's capacitance; against tt's:
#       device slow: idn AND idp more than 1 % below tt's; fast: both more than 1 % above;
#       sf: idn more than 1 % below, idp more than 1 % above; fs: the reverse
#       R (C) high: r (c) more than 1 % above tt's; low: more than 1 % below
#       typical: within 1 % of tt's (tt itself: the reference, held by the extremes above)
# The spec's matrix itself is held against the range of issue 26 (temperatures, supplies, device
# corners, both R/C directions at ss and ff), with three planted spec copies (spec_*).
# Then planted kit tables (a copy of the sources under build/tests/corners/<case>/, one corner
# record or one point edited) must FAIL on the field planted:
#   sky130_ss_rc_nominal  SKY130 ss with the kit's nominal R/C (how the kit's ss section loads)
#   sg13g2_ff_mos_slow    SG13G2 ff loading the slow MOS section
#   sg13g2_ss_cap_typ     SG13G2 ss with the typical capacitor
#   sky130_ff_temp        SKY130 ff at 27 C
#   sg13g2_ss_supply      SG13G2 ss at the nominal supply
#   sky130_pvt_sf_as_fs   one SKY130 point, sf_125_hi, loading the section of the spec's fs
#   sg13g2_pvt_ssrl_rc    one SG13G2 point, ssrl_125_lo, with the high (wcs) resistor
#   sg13g2_pvt_temp       one SG13G2 point, ffrh_m40_nom, at 27 C
#   sky130_pvt_supply     one SKY130 point, fs_m40_hi, at the nominal supply
#   sky130_pvt_extra      SKY130 running ssrl at 27 C too (three points the spec does not name)
#   sky130_pvt_missing    SKY130 running ffrh at no temperature (three points of the spec missing)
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
set corners {tt ss ff}
set tol 0.01

# The records of a kit table under <tree>, as kits/kit.tcl loads them: {corners pvt records}
# (records: dict corner-or-point -> record).
proc kit_records {tree kit} {
    set got [exec tclsh << "set env(PDK_ROOT) {}; source [list [file join $tree kits kit.tcl]]; load_kit $kit
        set r {}; foreach c \[concat \$kit(corners) \$kit(pvt)\] { lappend r \$c \$kit(corner,\$c) }
        puts \[list \$kit(corners) \$kit(pvt) \$r\]"]
    return $got
}

# corner_char of one corner or point, run from the sources under <tree>: a dict of its figures,
# or {err <why>}.
proc measure {tree kit c out} {
    set rc [catch {exec tclsh [file join $tree bench run.tcl] $kit $c corner_char -out $out \
                       -netlist [file join $::top build $kit netlist cells.spice] 2>@1} msg]
    set f [file join $out $kit $c corner_char.meas]
    if {$rc || ![file exists $f]} { return [dict create err "corner_char did not run: [lindex [split $msg \n] end]"] }
    set fh [open $f]; set d [dict create]
    foreach line [split [read $fh] \n] { if {[regexp {^(\w+)\s+(\S+)$} $line -> k v]} { dict set d $k $v } }
    close $fh
    return $d
}
# the model sections of a record (temperature and supply taken out)
proc sections {rec} { dict remove $rec temp vscale }

# Every difference between the kit table under <tree> and the spec's corner table.
proc differences {tree kit run} {
    set errs {}
    lassign [kit_records $tree $kit] kcorners kpvt records
    if {[lsort $kcorners] ne [lsort $::corners]} { lappend errs "corners {$kcorners}, spec {$::corners}" }
    set extra [lmap p $kpvt {expr {$p in $::spec(pvt) ? [continue] : $p}}]
    set miss [lmap p $::spec(pvt) {expr {$p in $kpvt ? [continue] : $p}}]
    if {[llength $extra]} { lappend errs "points the spec does not name: $extra" }
    if {[llength $miss]} { lappend errs "points of the spec missing: $miss" }
    set names [lmap {c r} $records {expr {[info exists ::spec(corner,$c)] ? $c : [continue]}}]
    foreach c $names {
        set r [dict get $records $c]
        set s $::spec(corner,$c)
        foreach {field key} {temp temp supply vscale} {
            if {![dict exists $r $key] || [dict get $r $key] != [dict get $s $field]} {
                lappend errs "$c $field [expr {[dict exists $r $key] ? [dict get $r $key] : {none}}], spec [dict get $s $field]"
            }
        }
    }
    # one corner_char run per distinct set of sections (tt first: the reference)
    set out [file join $::work $run]
    set meas [dict create]
    set names [concat tt [lmap c $names {expr {$c eq "tt" ? [continue] : $c}}]]
    foreach c $names {
        set key [sections [dict get $records $c]]
        if {![dict exists $meas $key]} { dict set meas $key [measure $tree $kit $c $out] }
    }
    dict for {key d} $meas { if {[dict exists $d err]} { lappend errs "$key: [dict get $d err]" } }
    if {[llength $errs]} { return $errs }
    set tt [dict get $meas [sections [dict get $records tt]]]
    foreach c $names {
        if {$c eq "tt"} continue
        set rec [dict get $records $c]
        set d [dict get $meas [sections $rec]]
        set s $::spec(corner,$c)
        set rel {}
        foreach n {idn idp r c} { dict set rel $n [expr {[dict get $d $n] / [dict get $tt $n] - 1.0}] }
        foreach {field checks} {device {idn idp} R r C c} {
            set want [dict get $s $field]
            foreach n $checks {
                set x [dict get $rel $n]
                # the direction each figure must take for the kind the spec names
                set dir [switch $want {
                    slow - low  { expr -1 }
                    fast - high { expr 1 }
                    typical     { expr 0 }
                    sf          { expr {$n eq "idn" ? -1 : 1} }
                    fs          { expr {$n eq "idn" ? 1 : -1} }
                    default     { expr 2 }
                }]
                set ok [expr {$dir == 0 ? abs($x) <= $::tol : ($dir == 2 ? 0 : $dir * $x > $::tol)}]
                if {!$ok} {
                    lappend errs [format "%s %s %s: %s %+.2f %% against tt (spec: %s)" $c $field \
                        [dict get $rec [dict get {device mos R res C cap} $field]] $n [expr {100*$x}] $want]
                }
            }
        }
    }
    return $errs
}

set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS corner $name" } else { incr ::nfail; puts "FAIL corner $name: $msg" }
}

# The spec's matrix against the range the block is specified over (issue 26: -40..125 C, the
# supply +/-10 %, at whatever process): every device corner typical, slow, fast, sf, fs at each
# of -40, 27, 125 C and 0.9, 1.0, 1.1 x nominal (by the points' records, whatever their names),
# and the slow and fast devices each with both R/C directions somewhere. A spec file copy with
# one point moved must fail.
proc matrix_problems {specfile} {
    set i [interp create]
    $i eval [list source $specfile]
    set recs [lmap p [$i eval {set spec(pvt)}] { $i eval [list set spec(corner,$p)] }]
    interp delete $i
    set errs {}
    foreach dev {typical slow fast sf fs} {
        foreach t {-40 27 125} {
            foreach v {0.9 1.0 1.1} {
                set hit 0
                foreach r $recs { if {[dict get $r device] eq $dev && [dict get $r temp] == $t && [dict get $r supply] == $v} { set hit 1 } }
                if {!$hit} { lappend errs "no point with $dev devices at $t C and $v x the supply" }
            }
        }
    }
    foreach {dev rc} {slow high slow low fast low fast high} {
        set hit 0
        foreach r $recs { if {[dict get $r device] eq $dev && [dict get $r R] eq $rc && [dict get $r C] eq $rc} { set hit 1 } }
        if {!$hit} { lappend errs "no point with $dev devices and $rc R/C" }
    }
    return $errs
}
set e [matrix_problems [file join $top spec spec.tcl]]
ok "spec matrix covers -40..125 C, 0.9..1.1 x supply, five device corners, both R/C at ss and ff" [expr {![llength $e]}] [join $e "; "]
foreach {name from to want} {
    spec_temp_120   {set spec(pvt,temps)    {m40 -40 27 27 125 125}} {set spec(pvt,temps)    {m40 -40 27 27 125 120}} {at 125 C}
    spec_supply_105 {set spec(pvt,supplies) {lo 0.9 nom 1.0 hi 1.1}} {set spec(pvt,supplies) {lo 0.9 nom 1.0 hi 1.05}} {1.1 x the supply}
    spec_no_ssrl    {set spec(pvt,only)     {ssrl 125 ffrh m40}} {set spec(pvt,only)     {ssrl {} ffrh m40}} {slow devices and low R/C}
} {
    set f [file join $work $name.spec.tcl]
    set fh [open [file join $top spec spec.tcl]]; set t [read $fh]; close $fh
    if {[string first $from $t] < 0} { error "planted $name: no '$from' in spec/spec.tcl" }
    set fh [open $f w]; puts -nonewline $fh [string map [list $from $to] $t]; close $fh
    set e [matrix_problems $f]
    ok "case $name (caught: [lindex $e 0])" [expr {[llength $e] && [string match "*$want*" [join $e]]}] "expected a problem naming '$want', got: [join $e {; }]"
}
# the kit tables as committed
foreach kit {sky130 sg13g2} {
    set e [differences $top $kit committed]
    ok $kit [expr {![llength $e]}] [join $e "; "]
}

# planted kit tables: a copy of the sources the bench runner reads, one record or one point
# edited. edit: {record <corner> <string map>} edits the table's own line of a corner;
# {point <point> <string map>} sets the point's record, as the table would, to its expanded
# record with the map applied; {line <re> <string map>} edits the table's first line matching re.
proc planted {name kit edit want} {
    set tree [file join $::work $name tree]
    file mkdir $tree
    foreach d {bench netlist kits analysis check} { file copy [file join $::top $d] [file join $tree $d] }
    set kt [file join $tree kits $kit.tcl]
    set fh [open $kt]; set text [read $fh]; close $fh
    lassign $edit how what map
    set before [kit_records $::top $kit]
    switch $how {
        record - line {
            set re [expr {$how eq "record" ? "^set kit\\(corner,$what\\) (.*)$" : $what}]
            if {![regexp -line -indices $re $text span]} { error "planted $name: no line {$re} in $kt" }
            set text [string replace $text {*}$span [string map $map [string range $text {*}$span]]]
        }
        point {
            set rec [dict get [lindex $before 2] $what]
            append text "\n# planted: one point's record\nset kit(corner,$what) {[string map $map $rec]}\n"
        }
    }
    set fh [open $kt w]; puts -nonewline $fh $text; close $fh
    # the edit itself must have changed what the table loads (a map that matched nothing plants nothing)
    if {[kit_records $tree $kit] eq $before} { error "planted $name: the edit {$edit} changed nothing" }
    set e [differences $tree $kit $name]
    ok "case $name (caught: [join $e {; }])" [expr {[llength $e] && [regexp -- $want [join $e \n]]}] "expected a difference matching {$want}, got: [join $e {; }]"
}
planted sky130_ss_rc_nominal sky130 {record ss {{res high} {res nom} {cap high} {cap nom} res_high__cap_high res_typical__cap_typical}} {ss R nom: r [+-]0\.00 %.*\n?.*ss C nom: c}
planted sg13g2_ff_mos_slow   sg13g2 {record ff {mos_ff mos_ss}} {ff device mos_ss: idn -}
planted sg13g2_ss_cap_typ    sg13g2 {record ss {cap_wcs cap_typ}} {ss C cap_typ: c \+0\.00 %}
planted sky130_ff_temp       sky130 {record ff {{temp -40} {temp 27}}} {ff temp 27, spec -40}
planted sg13g2_ss_supply     sg13g2 {record ss {{vscale 0.9} {vscale 1.0}}} {ss supply 1.0, spec 0.9}
planted sky130_pvt_sf_as_fs  sky130 {point sf_125_hi {{mos fs} {mos sf}}} {sf_125_hi device sf: idn \+}
planted sg13g2_pvt_ssrl_rc   sg13g2 {point ssrl_125_lo {res_bcs res_wcs}} {ssrl_125_lo R res_wcs: r \+}
planted sg13g2_pvt_temp      sg13g2 {point ffrh_m40_nom {{temp -40} {temp 27}}} {ffrh_m40_nom temp 27, spec -40}
planted sky130_pvt_supply    sky130 {point fs_m40_hi {{vscale 1.1} {vscale 1.0}}} {fs_m40_hi supply 1.0, spec 1.1}
planted sky130_pvt_extra     sky130 {line {^set kit\(pvt,only\).*$} {{ssrl 125} {ssrl {27 125}}}} {points the spec does not name: ssrl_27_lo ssrl_27_nom ssrl_27_hi}
planted sky130_pvt_missing   sky130 {line {^set kit\(pvt,only\).*$} {{ffrh m40} {ffrh {}}}} {points of the spec missing: ffrh_m40_lo ffrh_m40_nom ffrh_m40_hi}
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
