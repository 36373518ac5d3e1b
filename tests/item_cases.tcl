#!/usr/bin/env tclsh
# One item failing while the rest pass, over every kit and corner at once:
#   checker  for every kit and corner (tt, ss, ff), every row measured there, every value and
#            each side of its limit (the 'past' cases of tests/gate_cases.tcl, cross-checks and
#            Monte Carlo run counts included): a full set of measurements for both kits at all
#            three corners with every value inside its limit, and that one value just past it;
#            check/check.tcl over the whole set must print FAIL lines for that kit and corner
#            only, for the rows that figure feeds (one row, or both rows of a Monte Carlo whose
#            run count is short), and exit 1; the full set untouched passes
#   unmet    for every kit and corner, each end of vco_range, each end of duty, the reference
#            row's cross-check, a max row (power) and a min row (trim_cover): committed results
#            stamped with the scratch tree's inputs, every figure inside but the one moved just
#            past; check/unmet.tcl -check 1 must list exactly that item as failing and unlisted
#            (its entry is missing) and nothing else of those rows; over the PVT matrix the same
#            at one point per kit (SKY130 sf_m40_hi, SG13G2 ffrh_m40_lo) for those rows judged
#            there (vco_range, duty, trim_cover), every other point of both kits inside
# Usage: tclsh tests/item_cases.tcl
set top [file normalize [file join [file dirname [info script]] ..]]
set work [file join $top build tests items]
file delete -force $work
file mkdir $work
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS item case $name" } else { incr ::nfail; puts "FAIL item case $name: $msg" }
}
proc wr {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
set ::gate_lib 1
source [file join $top tests gate_cases.tcl]
set kits {sky130 sg13g2}
set corners {tt ss ff}
set rows [concat $spec(rows) [spec_extra_rows]]
proc measured_at {row corner} {
    global spec
    expr {![dict exists $spec($row) corners] || $corner in [dict get $spec($row) corners]}
}
# The base of a row at a kit (every value inside) and its 'past' cases: row_cases of the gates.
proc row_base {kit row} {
    foreach c [row_cases $kit $row] {
        lassign $c name expect vals
        if {$expect eq "PASS" && [string match *_inside $name] && ![string match *_cross_* $name] && ![string match *_runs_* $name]} { return $vals }
    }
    # a point limit (lo = hi) has its 'at' case only
    foreach c [row_cases $kit $row] {
        lassign $c name expect vals
        if {$expect eq "PASS" && ![string match *_cross_* $name] && ![string match *_runs_* $name]} { return $vals }
    }
    error "no passing case of $row at $kit"
}
# bench -> {name value ...} of one kit, every row inside
proc full_set {kit} {
    set files [dict create]
    foreach row $::rows {
        dict for {ref v} [row_base $kit $row] {
            lassign [split $ref .] b n
            dict set files $b $n $v
        }
    }
    return $files
}
proc write_set {dir sets} {
    # sets: kit -> corner -> bench -> {name value}
    dict for {kit cs} $sets {
        dict for {corner bs} $cs {
            dict for {b nv} $bs {
                set t ""
                dict for {n v} $nv { append t "$n [num $v]\n" }
                wr [file join $dir $kit $corner $b.meas] $t
            }
        }
    }
}
# the rows each measured name feeds (a run count feeds every row of its Monte Carlo)
set feeds [dict create]
foreach row $rows {
    set r $spec($row)
    foreach ref [concat [dict get $r meas] [expr {[dict exists $r cross] ? [lindex [dict get $r cross] 0] : {}}] [expr {[dict exists $r runs] ? [lindex [dict get $r runs] 0] : {}}]] {
        dict lappend feeds $ref $row
    }
}
set base [dict create]
foreach kit $kits { foreach corner $corners { dict set base $kit $corner [full_set $kit] } }

# ---- the checker
proc check_set {dir} {
    list [catch {exec tclsh [file join $::top check check.tcl] -build $dir -kits $::kits -corners $::corners -rows $::rows} out] $out
}
set d [file join $work check base]
write_set $d $base
lassign [check_set $d] rc out
ok checker_all_inside [expr {$rc == 0 && ![regexp -line {FAIL$} $out]}] "rc $rc\n[join [regexp -all -inline -line {^CHECK .*FAIL$} $out] \n]"
set ncase 0; set bad {}
foreach kit $kits {
    foreach corner $corners {
        foreach row $rows {
            if {![measured_at $row $corner]} continue
            foreach c [row_cases $kit $row] {
                lassign $c name expect vals
                if {$expect ne "FAIL"} continue
                incr ncase
                set s $base
                set moved {}
                dict for {ref v} $vals {
                    lassign [split $ref .] b n
                    if {[dict get $base $kit $corner $b $n] != $v} { lappend moved $ref }
                    dict set s $kit $corner $b $n $v
                }
                # the rows the moved figure feeds, at that kit and corner, and no other line
                set want [lsort -unique [concat {*}[lmap m $moved {dict get $feeds $m}]]]
                set want [lmap w $want {expr {[measured_at $w $corner] ? $w : [continue]}}]
                set dir [file join $work check c$ncase]
                write_set $dir $s
                lassign [check_set $dir] rc out
                set fails [regexp -all -inline -line {^CHECK \S+ \S+ \S+ .*FAIL$} $out]
                set got [lsort [lmap f $fails {expr {[lindex $f 1] eq $kit && [lindex $f 2] eq $corner ? [lindex $f 3] : "[lindex $f 1]/[lindex $f 2]/[lindex $f 3]"}}]]
                if {$rc != 1 || $got ne [lsort $want] || $row ni $want} {
                    lappend bad "$kit $corner $name: rc $rc, FAIL lines for [join $got {, }], want [join $want {, }]"
                }
                file delete -force $dir
            }
        }
    }
}
ok checker_one_item [expr {$ncase > 0 && ![llength $bad]}] "$ncase cases, [llength $bad] wrong:\n  [join [lrange $bad 0 19] "\n  "]"

# ---- the unmet list, on a scratch copy of the sources (stamps from its inputs)
set tree [file join $work tree]
file mkdir $tree
foreach dd {bench netlist kits analysis check spec} { file copy [file join $top $dd] [file join $tree $dd] }
set urows {vco_range duty reference power trim_cover}
set ubenches [lsort -unique [lmap r $urows {lmap x [concat [dict get $spec($r) meas] [expr {[dict exists $spec($r) cross] ? [lindex [dict get $spec($r) cross] 0] : {}}] [expr {[dict exists $spec($r) runs] ? [lindex [dict get $spec($r) runs] 0] : {}}]] {lindex [split $x .] 0}}]]
set ubenches [lsort -unique [concat {*}$ubenches]]
# Over the PVT matrix (issue 26): every point of both kits carries the all-inside figures of the
# matrix's benches too, and the rows judged there (spec_pvt_rows) are moved at one point per kit
# (a skewed process cold on SKY130, the fast devices with the opposite R/C on SG13G2: each unmet
# run reads every point's results, so the cases are few)
set upoints {sky130 sf_m40_hi sg13g2 ffrh_m40_lo}
set pvt_rows [spec_pvt_rows]
foreach kit $kits { foreach p $spec(pvt) {
    dict set base $kit $p [dict filter [full_set $kit] script {b nv} {expr {$b in $spec(pvt,benches)}}]
} }
# the stamp of each kit, corner (or point) and bench (its inputs do not change between cases)
set script "source [file join $tree check prov.tcl]\nset d {}\n"
foreach kit $kits { foreach corner [concat $corners $spec(pvt)] { foreach b $ubenches {
    if {$corner ni $corners && $b ni $spec(pvt,benches)} continue
    append script "dict set d [list [list $kit $corner $b]] \[prov_stamp $kit $corner $b schematic short 0\]\n"
} } }
append script "puts \$d\n"
set stamps [exec tclsh << $script]
proc unmet_case {name s} {
    set r [file join $::work unmet $name results]
    dict for {kit cs} $s { dict for {corner bs} $cs { dict for {b nv} $bs {
        if {$b ni $::ubenches} continue
        set t "[dict get $::stamps [list $kit $corner $b]]\n"
        dict for {n v} $nv { append t "$n [num $v]\n" }
        wr [file join $r $kit $corner schematic $b.meas] $t
    } } }
    set bdir [file join $::work unmet $name build]
    file mkdir $bdir
    set rc [catch {exec tclsh [file join $::tree check unmet.tcl] -build $bdir -results $r -expect [file join $::work unmet_expect.tcl] -check $::ucheck} out]
    file delete -force [file join $::work unmet $name]
    list $rc $out
}
# the expectation: an entry for each item the all-inside set leaves unmet (not built, not
# measured: the rows of the benches left out, the cells and layout faults, the later releases)
wr [file join $work unmet_expect.tcl] "# no entries\n"
set ucheck 0
lassign [unmet_case list $base] rc out
set ex [lmap l [regexp -all -inline -line {^UNMET \S+ \S+ \S+ \S+ } $out] {string cat "expect " [lrange $l 1 4]}]
wr [file join $work unmet_expect.tcl] "[join $ex \n]\n"
set ucheck 1
lassign [unmet_case inside $base] rc out
ok unmet_all_inside [expr {$rc == 0 && [llength $ex] > 0 && ![llength [lsearch -all -inline -regexp $ex "schematic ([join $urows |])$"]]}] "rc $rc\n[join [lrange [split $out \n] end-5 end] \n]"
set bad {}; set ncase 0
foreach kit $kits {
    foreach corner [concat $corners [dict get $upoints $kit]] {
        foreach row $urows {
            if {$corner ni $corners && $row ni $pvt_rows} continue
            foreach c [row_cases $kit $row] {
                lassign $c name expect vals
                if {$expect ne "FAIL" || [string match *_runs_* $name]} continue
                incr ncase
                set s $base
                dict for {ref v} $vals { lassign [split $ref .] b n; dict set s $kit $corner $b $n $v }
                lassign [unmet_case u$ncase $s] rc out
                set unl [regexp -all -inline -line {^UNLISTED .*$} $out]
                set other [regexp -all -inline -line {^(PASSES|UNKNOWN|DISAGREE|UNCOMMITTED|WORSE).*$} $out]
                if {$rc != 1 || [llength $unl] != 1 || ![regexp "^UNLISTED UNMET $kit $corner schematic $row .* failing$" [lindex $unl 0]] || [llength $other]} {
                    lappend bad "$kit $corner $name: rc $rc, [string range [join [concat $unl $other] { | }] 0 300]"
                }
            }
        }
    }
}
ok unmet_one_item [expr {$ncase > 0 && ![llength $bad]}] "$ncase cases, [llength $bad] wrong:\n  [join [lrange $bad 0 19] "\n  "]"
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
