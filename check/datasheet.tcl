#!/usr/bin/env tclsh
# Writes docs/datasheet-<kit>.md from the COMMITTED results (results/<kit>/<corner>/<view>/,
# kept there by `make results` with their provenance; check/prov.tcl), no typed figures: every
# spec row per corner and view (schematic, extracted) with limit, requested figure, measured value,
# margin and verdict, a result marked 'stale' where its inputs changed since it was made; the
# provenance of every result (when, from which commit, short or full form, fresh or stale);
# every figure of every schematic result per corner; then the plots found under docs/img/<kit>/
# (drawn by check/plots.tcl from a run's folders). Over the PVT matrix (issue 26): per row the
# worst point next to tt/ss/ff, and the matrix's provenance per bench.
# Usage: tclsh check/datasheet.tcl <kit> [-results DIR] [-out FILE]
set ds_dir [file dirname [file normalize [info script]]]
set top [file normalize [file join $ds_dir ..]]
set kitname [lindex $argv 0]
array set dopt [list -results [file join $top results] -out [file join $top docs datasheet-$kitname.md]]
foreach {k v} [lrange $argv 1 end] {
    if {![info exists dopt($k)]} { puts stderr "datasheet.tcl: unknown option $k"; exit 2 }
    set dopt($k) $v
}
source [file join $ds_dir check.tcl]
source [file join $ds_dir prov.tcl]
source [file join $ds_dir reduce.tcl]
set R [file normalize $dopt(-results)]
prov_prefetch [glob -nocomplain [file join $R $kitname * * *.meas]]
set corners {tt ss ff}
set views {schematic extracted}
set ::view schematic
proc meas_file {kit corner bench} { prov_result_file $::R $kit $corner $::view $bench }

proc cell {kit corner row} {
    global spec
    # rows measured at some corners only (Monte Carlo at tt): the others are not applicable
    if {[dict exists $spec($row) corners] && $corner ni [dict get $spec($row) corners]} { return "n/a" }
    # the row as judged in this view (spec_row: the extracted vco_range and duty read pll_tuning)
    set r [spec_row $row $::view]
    set refs [dict get $r meas]
    set stale 0; set missing 0
    foreach ref $refs {
        set f [meas_file $kit $corner [lindex [split $ref .] 0]]
        set s [prov_state $f]
        if {$s eq "missing"} { set missing 1 } elseif {$s ne "fresh"} { set stale 1 }
    }
    if {$missing} { return "not measured" }
    if {[dict exists $r modes]} {
        foreach ref $refs {
            set m [dict get [prov_header [meas_file $kit $corner [lindex [split $ref .] 0]]] mode]
            if {$m ni [dict get $r modes]} { return "not measured ($m form)" }
        }
    }
    set c [check_row $kit $corner $row $::view]
    if {[dict get $c short]} { return "not measured ([join [dict get $c errs] {; }])" }
    set u [dict get $c unit]
    set t [join [lmap v [dict get $c vals] {string cat [fmt $v] $u}] ", "]
    if {![llength [dict get $c vals]]} { set t "no figure" }
    set v [dict get $c verdict]
    set txt [expr {[llength [dict get $c vals]] && ![llength [dict get $c errs]] ? "$t ([format {%+.0f %%} [expr {100.0*[margin [dict get $c kind] [dict get $c vals] [dict get $c lim]]}]], $v)" : "$t ($v)"}]
    if {$stale} { append txt " **stale**" }
    if {$::view eq "extracted"} { append txt [spread_text $kit $corner $refs] }
    return $txt
}
# The extracted figures' numerical spread (issue 35, check/spread.tcl): the largest relative
# spread over the netlist's line orders among a row's figures, from the spread file beside the
# result (<bench>.<form>.spread), of the result's form and inputs; 'spread not measured'
# where there is none (or it is stale, or of another form, or lacks a figure).
proc spread_text {kit corner refs} {
    set worst {}
    foreach ref $refs {
        lassign [split $ref .] b n
        set f [meas_file $kit $corner $b]
        if {![file exists $f]} { return "; spread not measured" }
        set sf [file rootname $f].[dict get [prov_header $f] mode].spread
        if {![file exists $sf] || [prov_state $sf] ne "fresh"} { return "; spread not measured" }
        set fh [open $sf]; set found {}
        while {[gets $fh l] >= 0} { if {[lindex $l 0] eq $n && [llength $l] == 5} { set found [lindex $l 4] } }
        close $fh
        if {![string is double -strict $found]} { return "; spread not measured" }
        lappend worst $found
    }
    if {![llength $worst]} { return "" }
    return "; spread [fmt [lindex [reduce max $worst] 0]] over 4 line orders"
}

proc row_table {kit rows} {
    global corners views
    set hdr "| row | requested | limit |"
    set sep "|---|---|---|"
    foreach c $corners { foreach v $views { append hdr " $c $v |"; append sep "---|" } }
    set out [list $hdr $sep]
    foreach r $rows {
        set ::view schematic
        set c0 [check_row $kit tt $r]
        set u [dict get $c0 unit]; set k [dict get $c0 kind]
        set lim "[limit_text $k [dict get $c0 lim]]$u"
        if {[dict get $c0 reason] ne ""} { append lim " (revised: [dict get $c0 reason])" }
        set req [dict get $c0 requested]
        set line "| $r | [expr {$req eq {} ? {-} : "[limit_text $k $req]$u"}] | $lim |"
        foreach c $corners {
            foreach v $views { set ::view $v; append line " [cell $kit $c $r] |" }
        }
        lappend out $line
    }
    set ::view schematic
    join $out \n
}

source [file join $top kits kit.tcl]
load_kit $kitname
set corner_text [join [lmap c $corners {
    set d [kit_corner $c]
    string cat "$c [dict get $d temp] C [dict get $d vdd] V (MOS [dict get $d mos], R [dict get $d res], C [dict get $d cap])"
}] "; "]
set fh [open $dopt(-out) w]
puts $fh "# Laptick PLL datasheet: $kitname"
puts $fh ""
puts $fh "Generated by `tclsh check/datasheet.tcl $kitname` (`make datasheet`) from the committed results"
puts $fh "`results/$kitname/<corner>/<view>/<bench>.meas` (kept by `make results` from a run, each with the"
puts $fh "hash of the inputs that made it). Do not edit: every figure below is read from a result file."
puts $fh "Corners: $::corner_text."
puts $fh ""
puts $fh "Margin: distance to the limit as a fraction of it (inside is positive). `not measured`: no"
puts $fh "committed result of the bench; **stale**: the result's inputs (bench, netlist cells, kit table,"
puts $fh "simulator, ...) changed since it was made, so the figure is history, not the design. What is"
puts $fh "not met, with its best figure, is listed by `make unmet`."
puts $fh ""
puts $fh "## Specification: the request's rows (requested figure beside each limit)"
puts $fh ""
puts $fh [row_table $kitname $spec(rows)]
puts $fh ""
puts $fh "## Design rows (no requested figure: the limit's source is given in spec/spec.tcl)"
puts $fh ""
puts $fh [row_table $kitname [spec_extra_rows]]
puts $fh ""
# ---- the PVT matrix (issue 26): per row judged over it, the worst point next to tt/ss/ff
# (check/pvt.tcl pvt_worst: the point of least margin, check/reduce.tcl), from the committed
# results of every point (results/<kit>/<point>/schematic/)
set pvt_rows [spec_pvt_rows]
set ::view schematic
# A row's figures as one short text: the value of least margin (check/reduce.tcl), both values
# of a 'spans' row.
proc worst_text {kind vals lim u} {
    if {![llength $vals]} { return "no figure" }
    if {$kind eq "spans"} { return [join [lmap v $vals {string cat [fmt $v] $u}] ", "] }
    set ms [lmap v $vals {margin $kind [list $v] $lim}]
    set v [lindex $vals [lindex [reduce min $ms] 1]]
    string cat [expr {[llength $vals] > 1 ? "least margin " : ""}] [fmt $v] $u
}
proc corner_text {kit corner row} {
    set t [cell $kit $corner $row]
    if {[string match "not measured*" $t] || $t eq "n/a"} { return $t }
    set c [check_row $kit $corner $row]
    set txt "[worst_text [dict get $c kind] [dict get $c vals] [dict get $c lim] [dict get $c unit]] ([dict get $c verdict])"
    if {[string match "*\*\*stale\*\*" $t]} { append txt " **stale**" }
    return $txt
}
set corner_cells [dict create]
foreach r $pvt_rows { foreach c $corners { dict set corner_cells $r $c [corner_text $kitname $c $r] } }
# (check/pvt.tcl replaces meas_file: the row tables above are written)
source [file join $ds_dir pvt.tcl]
puts $fh "## Over the PVT matrix: the worst point of each row"
puts $fh ""
puts $fh "[llength $spec(pvt)] points (spec/spec.tcl spec(pvt)): processes tt, ss, ff (R/C as the corners), sf, fs"
puts $fh "(typical R/C), ss with low R/C at 125 C and ff with high R/C at -40 C; -40, 27, 125 C; the"
puts $fh "supply 0.9, 1.0, 1.1 x nominal. Benches: [join $spec(pvt,benches) {, }] (short forms, `make pvt`)."
puts $fh "Worst: the point of least margin of the row's committed results (a point without a fresh"
puts $fh "result is counted as not measured, never as met); every failing or unmeasured point is on the"
puts $fh "unmet list (`make unmet`)."
puts $fh ""
puts $fh "| row | limit | tt | ss | ff | worst over the matrix | at | margin | points measured | failing |"
puts $fh "|---|---|---|---|---|---|---|---|---|---|"
set pvt_dirs [list [list $R %K %P schematic]]
foreach r $pvt_rows {
    set c0 [check_row $kitname tt $r]
    set lim "[limit_text [dict get $c0 kind] [dict get $c0 lim]][dict get $c0 unit]"
    set w [pvt_worst $pvt_dirs $kitname $r]
    set line "| $r | $lim |"
    foreach c $corners { append line " [dict get $corner_cells $r $c] |" }
    if {[dict exists $w point]} {
        set u [dict get $w unit]
        set t [worst_text [dict get $c0 kind] [dict get $w vals] [dict get $c0 lim] $u]
        set mt [expr {[llength [dict get $w vals]] ? [format {%+.0f %%} [expr {100.0*[dict get $w margin]}]] : "no figure"}]
        append line " $t ([dict get $w verdict]) | [dict get $w point] | $mt |"
    } else {
        append line " not measured | - | - |"
    }
    append line " [dict get $w measured]/[dict get $w n] | [dict get $w failing] |"
    puts $fh $line
}
puts $fh ""
# provenance of the matrix's results, per bench (the table below lists the three corners')
puts $fh "Provenance of the matrix's committed results, per bench:"
puts $fh ""
puts $fh "| bench | fresh | stale | missing | made (UTC) | commits | run time (s, sum) |"
puts $fh "|---|---|---|---|---|---|---|"
foreach b $spec(pvt,benches) {
    set n [dict create fresh 0 stale 0 missing 0]; set times {}; set commits {}; set secs 0
    foreach p $spec(pvt) {
        set f [prov_result_file $R $kitname $p schematic $b]
        set s [prov_state $f]
        dict incr n [expr {$s eq "fresh" ? "fresh" : ($s eq "missing" ? "missing" : "stale")}]
        if {$s ne "missing"} {
            set h [prov_header $f]
            if {[dict exists $h time]} { lappend times [dict get $h time] }
            if {[dict exists $h commit]} { lappend commits [dict get $h commit] }
            if {[dict exists $h seconds]} { set secs [expr {$secs + [dict get $h seconds]}] }
        }
    }
    set times [lsort $times]
    set made [expr {[llength $times] ? "[lindex $times 0] .. [lindex $times end]" : "-"}]
    puts $fh "| $b | [dict get $n fresh] | [dict get $n stale] | [dict get $n missing] | $made | [join [lsort -unique $commits] {, }] | $secs |"
}
puts $fh ""
puts $fh "## Provenance of the results"
puts $fh ""
puts $fh "| result | form | made (UTC) | commit | simulator | run time | state |"
puts $fh "|---|---|---|---|---|---|---|"
# the three corners' results, folder by folder (a brace pattern inside 'file join' is one literal
# folder name '{tt,ss,ff}': the glob found nothing and the table printed '(no committed result)'
# over 53 results; tests/docgen_cases.tcl counts the rows against find(1))
set files {}
foreach c {tt ss ff} {
    foreach f [glob -nocomplain -directory [file join $R $kitname $c] -- */*.meas] {
        if {![prov_scratch [file rootname [file tail $f]]]} { lappend files $f }
    }
}
set files [lsort $files]
foreach f $files {
    set h [prov_header $f]
    set g [dict create mode ? time ? commit ? sim ? seconds ?]
    set g [dict merge $g $h]
    puts $fh "| `[string range $f [string length $R/] end]` | [dict get $g mode] | [dict get $g time] | [dict get $g commit] | [dict get $g sim] | [dict get $g seconds] s | [prov_state $f] |"
}
foreach f [lsort [glob -nocomplain [file join $R $kitname faults *.fault]]] {
    set h [dict merge [dict create mode ? time ? commit ? sim ?] [prov_header $f]]
    set fc [open $f]; set t [read $fc]; close $fc
    set v [expr {[regexp {(?n)^caught 1$} $t] ? "caught" : "MISSED"}]
    puts $fh "| `[string range $f [string length $R/] end]` ($v) | [dict get $h mode] | [dict get $h time] | [dict get $h commit] | [dict get $h sim] | - | [prov_state $f] |"
}
if {![llength $files]} { puts $fh "| (no committed result) | | | | | | |" }
puts $fh ""
puts $fh "## Every measured figure (schematic view)"
puts $fh ""
set benches {}
foreach c $corners {
    foreach f [glob -nocomplain [file join $R $kitname $c schematic *.meas]] {
        set b [file rootname [file tail $f]]
        if {![prov_scratch $b]} { lappend benches $b }
    }
}
foreach b [lsort -unique $benches] {
    puts $fh "### $b"
    puts $fh ""
    puts $fh "| figure | [join $corners { | }] |"
    puts $fh "|---|[string repeat ---| [llength $corners]]"
    set names {}
    set data [dict create]
    foreach c $corners {
        lassign [read_meas [prov_result_file $R $kitname $c schematic $b]] st d
        if {$st eq "ok"} { dict set data $c $d; lappend names {*}[dict keys $d] }
    }
    foreach n [lsort -unique $names] {
        set line "| $n |"
        foreach c $corners {
            if {[dict exists $data $c $n]} { append line " [fmt [dict get $data $c $n]] |" } else { append line " - |" }
        }
        puts $fh $line
    }
    puts $fh ""
}
set imgs [lsort [glob -nocomplain [file join $top docs img $kitname *.png]]]
if {[llength $imgs]} {
    puts $fh "## Plots"
    puts $fh ""
    puts $fh "Drawn by `check/plots.tcl` from the run folders of the run whose results are committed."
    puts $fh ""
    foreach i $imgs { puts $fh "!\[[file rootname [file tail $i]]\](img/$kitname/[file tail $i])"; puts $fh "" }
}
close $fh
puts "datasheet -> [prov_rel [file normalize $dopt(-out)]]"
