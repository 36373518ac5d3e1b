#!/usr/bin/env tclsh
# The one list of unmet figures (issue 12). Goes through the request's inventory
# (spec/request.tcl): every spec row (the request's nine and the design rows of spec/spec.tcl)
# x kit x corner x view (schematic, extracted), every requested cell x kit x check (drc, lvs,
# pex), every requested bench, planted fault and later release x kit, and prints one line for
# each item that is not built, not measured, stale or measured and failing:
#   UNMET <kit> <corner> <view> <item> best=<figure|none> limit=<limit> attempts=<n> <state>
# (cells: corner '-', view drc|lvs|pex; benches, faults, later releases: corner '-', view
# bench|fault|later), then 'N unmet'. Over the PVT matrix (issue 26): every row that reads only
# benches of the matrix x kit x point of spec(pvt) (the point as its corner), schematic view.
# A Monte Carlo row whose result has fewer runs than the row asks (spec 'runs') is not measured.
#
# Where a figure comes from (a figure is measured in this run, read from a fresh committed
# result, or listed): for a row, each bench it reads is taken from the first FRESH result of
#   schematic: <build>/full/<kit>/<corner>/, <build>/<kit>/<corner>/, <results>/<kit>/<corner>/schematic/
#   extracted: <build>/full/pex/<kit>/<corner>/, <build>/pex/<kit>/<corner>/, <results>/<kit>/<corner>/extracted/
# fresh = its header's input hash equals the hash of today's inputs (check/prov.tcl). A bench
# with no fresh result but a stale one makes the item 'stale'; with none, 'not-measured'.
# Cells and layout faults are read from this build's sign-off files (build/<kit>/signoff/,
# build/<kit>/faults/), stale when older than a layout, netlist, kit or sign-off source.
# Netlist faults from build/faults/<fault>/<kit>.fault or results/<kit>/faults/<fault>.fault.
#
# -check 1: the list is held against the expectation file (spec/unmet.tcl) both ways, and the
# results of this run against the committed ones:
#   UNLISTED   an unmet item no entry covers (a pattern entry covers only items not measured or
#              stale: a measured failure needs its own entry with its best figure)
#   PASSES     an item an entry lists (or a pattern matches) that is met
#   UNKNOWN    an entry or pattern that matches no item of the inventory
#   DISAGREE   a figure of this run that differs from the committed result of the same inputs
#   UNCOMMITTED a fresh result of this run whose committed copy is stale or missing (run 'make
#              results' and commit)
#   WORSE      a listed item whose figure is worse than the best its entry records, by more than
#              the repeatability its benches state ('*@ repeatability <rel>' in each deck; a deck
#              that states none is a problem too), or whose recorded best does not read
# A missing expectation file is an error, never an empty list of expectations.
# -release 1: fails unless every unmet item is one proven out of reach (entry with -proven and
# three recorded attempts): the gate of 'make release'.
# Exit: 0, or 1 on any problem of -check/-release. Usage:
#   tclsh check/unmet.tcl [-build DIR] [-results DIR] [-expect FILE] [-check 0|1] [-release 0|1]
#                         [-kits "sky130 sg13g2"] [-request FILE] [-spec FILE]
set un_dir [file dirname [file normalize [info script]]]
set top [file normalize [file join $un_dir ..]]
array set uopt [list -build [file join $top build] -results [file join $top results] \
    -expect [file join $top spec unmet.tcl] -check 0 -release 0 -kits {} \
    -request [file join $top spec request.tcl] -spec [file join $top spec spec.tcl] -quiet 0]
foreach {k v} $argv {
    if {![info exists uopt($k)]} { puts stderr "unmet.tcl: unknown option $k"; exit 2 }
    set uopt($k) $v
}
set opt(-spec) $uopt(-spec)
source [file join $un_dir check.tcl]
source [file join $un_dir prov.tcl]
source [file join $un_dir reduce.tcl]
source $uopt(-request)
set B [file normalize $uopt(-build)]
set R [file normalize $uopt(-results)]
set kits [expr {$uopt(-kits) eq "" ? $request(kits) : $uopt(-kits)}]
# every result's state at once (check/prov.tcl prov_prefetch: one sha256sum run for all)
prov_prefetch [glob -nocomplain [file join $R * * * *.meas] [file join $B * * *.meas] [file join $B full * * *.meas] \
    [file join $B pex * * *.meas] [file join $B full pex * * *.meas]]

# ---- results and their freshness (check/prov.tcl): full forms first, then short forms, then
# the committed result
proc candidates {kit corner view bench} {
    global B R
    lappend c {*}[lmap d [lreverse [prov_build_dirs $B $kit $corner $view]] {file join $d $bench.meas}]
    lappend c [prov_result_file $R $kit $corner $view $bench]
}
# {state file}: the first fresh candidate, else the first stale one, else none. modes: the forms
# a row takes figures from ('modes' of the row in that view, spec_row): a candidate of another
# form is passed over (a fresh short form of this run does not hide the committed full form: the
# extracted duty row, full form only, reads the committed pll_tuning while CI runs its short form).
proc resolve {kit corner view bench {modes {}}} {
    set stale {}
    foreach f [candidates $kit $corner $view $bench] {
        set s [prov_state $f $view]
        if {[llength $modes] && $s in {fresh stale}} {
            set h [prov_header $f]
            if {[dict exists $h mode] && [dict get $h mode] ni $modes} continue
        }
        if {$s eq "fresh"} { return [list fresh $f] }
        if {$s in {stale unstamped} && $stale eq {}} { set stale $f }
    }
    if {$stale ne {}} { return [list stale $stale] }
    return [list none {}]
}
# check.tcl reads the file picked for the item being judged
proc meas_file {kit corner bench} {
    global pick
    if {[info exists pick($kit,$corner,$bench)]} { return $pick($kit,$corner,$bench) }
    return /nonexistent/$bench.meas
}

# ---- items
set items {}
# item record: kit corner view item state best limit
proc item {kit corner view name state best limit {row {}}} {
    lappend ::items [dict merge [dict create kit $kit corner $corner view $view item $name state $state best $best limit $limit] $row]
}
proc vals_text {c} {
    set u [dict get $c unit]
    if {![llength [dict get $c vals]]} { return none }
    join [lmap v [dict get $c vals] {string cat [fmt $v] $u}] ,
}

# rows: one item per row x kit x corner x view; over the PVT matrix (spec(pvt), issue 26), one
# per row of spec_pvt_rows x kit x point in the schematic view (the matrix is run on the schematic)
proc row_item {kit corner view row} {
    global pick
    set r [spec_row $row $view]
    set refs [dict get $r meas]
    if {[dict exists $r cross]} { lappend refs [lindex [dict get $r cross] 0] }
    set benches [lsort -unique [lmap x $refs {lindex [split $x .] 0}]]
    set worst fresh
    array unset pick
    foreach b $benches {
        # a row some forms of the bench do not measure (pull_in, the extracted duty:
        # full form only) reads the first result of a form it takes
        lassign [resolve $kit $corner $view $b [expr {[dict exists $r modes] ? [dict get $r modes] : {}}]] s f
        if {$s eq "none"} { set worst none } elseif {$s eq "stale" && $worst eq "fresh"} { set worst stale }
        if {$f ne {}} { set pick($kit,$corner,$b) $f }
    }
    set lim "[limit_text [dict get $r kind] [dict get $r limit,$kit]][dict get $r unit]"
    set c [check_row $kit $corner $row $view]
    set best [vals_text $c]
    # a Monte Carlo of too few runs is no figure
    if {$worst eq "fresh" && [dict get $c short]} {
        set worst none
        set best "[fmt [dict get $c runs]]-runs(needs-[lindex [dict get $r runs] 1])"
    }
    switch $worst {
        fresh { set state [expr {[dict get $c verdict] eq "PASS" ? "met" : "failing"}] }
        stale { set state stale }
        none  { set state not-measured }
    }
    item $kit $corner $view $row $state $best $lim [dict create vals [dict get $c vals] kind [dict get $c kind] lim [dict get $c lim] unit [dict get $c unit] benches $benches]
}
set allrows [concat $spec(rows) [spec_extra_rows]]
foreach kit $kits {
    foreach view $request(views) {
        foreach corner $request(corners) {
            foreach row $allrows {
                set r [spec_row $row $view]
                if {[dict exists $r corners] && $corner ni [dict get $r corners]} continue
                row_item $kit $corner $view $row
            }
        }
    }
    set pvt_rows [spec_pvt_rows]
    foreach point $spec(pvt) {
        foreach row $pvt_rows { row_item $kit $point schematic $row }
    }
}

# The worse of two item states (none: not built or measured); the words the list prints.
proc worse {a b} {
    foreach w {none stale failing} { if {$a eq $w || $b eq $w} { return $w } }
    return met
}
proc state_word {s} { dict get {none not-built stale stale failing failing met met} $s }

# newest modification time of the sources a build-only artifact depends on
# (the greatest by check/reduce.tcl, which tests/reduce_cases.tcl holds in both orders; 0 when
# no source matches)
proc newest {pats} {
    set times {0}
    foreach p $pats {
        foreach f [glob -nocomplain -directory $::top $p] { lappend times [file mtime $f] }
    }
    lindex [reduce max $times] 0
}
proc lay_sources {kit} {
    newest [list layout/*.tcl layout/cells/*.tcl layout/$kit/*.tcl netlist/cells/*.sp netlist/gen.tcl \
        kits/$kit.tcl kits/${kit}_drc.tcl kits/kit.tcl analysis/pll.tcl signoff/*.tcl signoff/faults/*.tcl]
}
proc rd {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# cells: leaf cells from <cell>.res (signoff/cell.tcl), the whole PLL from pll_top.res
foreach kit $kits {
    set tsrc [lay_sources $kit]
    foreach id $request(cells) {
        foreach check $request(cell_checks) {
            set state met; set bests {}
            foreach cell [dict get $spec(cells) $id] {
                set st none; set b none
                if {$cell eq "pll"} {
                    set f [file join $B $kit signoff pll_top.res]
                    if {[file exists $f]} {
                        foreach l [split [string trim [rd $f]] \n] {
                            if {[lindex $l 0] eq $check} { set st [expr {[lindex $l 1] eq "PASS" ? "met" : "failing"}]; set b [lindex $l 1] }
                        }
                    }
                } else {
                    set f [file join $B $kit signoff $cell.res]
                    if {[file exists $f]} {
                        set d {}
                        foreach l [split [string trim [rd $f]] \n] { dict set d [lindex $l 0] [lindex $l 1] }
                        if {[dict exists $d $check]} {
                            set line [dict get $d $check]
                            switch $check {
                                drc { set ok [expr {[regexp { PASS } $line] && [regexp {klayout=0 } $line]}]
                                      set nk ?; set nm ?
                                      regexp {klayout=(\d+)} $line -> nk; regexp {magic=(\d+)} $line -> nm
                                      set b "klayout:$nk/magic:$nm" }
                                lvs { set ok [regexp "^LVS $kit $cell PASS" $line]
                                      set b [expr {$ok ? "PASS" : "FAIL"}] }
                                pex { set ok [expr {[regexp {devices=(\d+)} $line -> nd] && $nd > 0}]
                                      set b [expr {$ok ? "devices:$nd" : "FAIL"}] }
                            }
                            set st [expr {$ok ? "met" : "failing"}]
                        }
                    }
                }
                if {$st ne "none" && [file mtime $f] < $tsrc} { set st stale }
                if {[llength [dict get $spec(cells) $id]] > 1} { set b "$cell:$b" }
                lappend bests $b
                # the worst of the cells the requested cell names
                set state [worse $state $st]
            }
            set lim [dict get {drc 0-errors lvs match pex extracted} $check]
            item $kit - $check $id [state_word $state] [join $bests ,] $lim
        }
    }
}

# benches: built when every row spec(benches) names exists; met when each of those rows is
# measured (a fresh figure, whatever its verdict: the row's own item judges it) at every corner
# of the schematic view it is measured at, and there is at least one such item
set rowstate [dict create]
foreach it $items { dict set rowstate [dict get $it kit],[dict get $it corner],[dict get $it view],[dict get $it item] [dict get $it state] }
foreach kit $kits {
    foreach id $request(benches) {
        set rows [expr {[dict exists $spec(benches) $id] ? [dict get $spec(benches) $id] : {}}]
        set missing [lmap r $rows {expr {[info exists spec($r)] ? [continue] : $r}}]
        if {![llength $rows] || [llength $missing]} {
            item $kit - bench $id not-built "rows-missing:[join [expr {[llength $rows] ? $missing : {none}}] ,]" measured-every-corner
            continue
        }
        set n 0; set nm 0; set miss {}
        foreach r $rows {
            foreach corner $request(corners) {
                if {![dict exists $rowstate $kit,$corner,schematic,$r]} continue
                incr n
                set st [dict get $rowstate $kit,$corner,schematic,$r]
                if {$st in {met failing}} { incr nm } else { lappend miss $corner:$r }
            }
        }
        set best "$nm/$n-measured"
        if {[llength $miss]} { append best "([join $miss ,])" }
        # a bench none of whose rows has a schematic item anywhere is not measured (0/0 is no
        # measurement: tests/unmet_cases.tcl, case bench_no_item)
        if {$n == 0} { append best "(no-schematic-item)" }
        item $kit - bench $id [expr {$n > 0 && $nm == $n ? "met" : "not-measured"}] $best measured-every-corner
    }
}

# later releases: built when spec(later) names the rows that judge them and they exist; met
# when every one of those rows is met at every corner and view it is listed at
foreach kit $kits {
    foreach id $request(later) {
        set rows [expr {[dict exists $spec(later) $id] ? [dict get $spec(later) $id] : {}}]
        set missing [lmap r $rows {expr {[info exists spec($r)] ? [continue] : $r}}]
        if {![llength $rows] || [llength $missing]} {
            item $kit - later $id not-built "rows-missing:[join [expr {[llength $rows] ? $missing : {none}}] ,]" built-and-met
            continue
        }
        set state met; set bad {}
        dict for {k st} $rowstate {
            lassign [split $k ,] rk rc rv rr
            if {$rk ne $kit || $rr ni $rows || $st eq "met"} continue
            set state [worse $state [dict get {not-measured none not-built none stale stale failing failing} $st]]
            lappend bad $rc:$rv:$rr
        }
        item $kit - later $id [state_word $state] "[llength $bad]-rows-unmet" built-and-met
    }
}

# faults
foreach kit $kits {
    set tsrc [lay_sources $kit]
    foreach id $request(faults) {
        set n 0; set ncaught 0; set state met; set miss {}
        foreach case [dict get $spec(faults) $id] {
            incr n
            lassign [split $case :] src name
            set st none
            if {$src eq "netlist"} {
                foreach f [list [file join $B faults $name $kit.fault] [file join $R $kit faults $name.fault]] {
                    set s [prov_state $f]
                    if {$s eq "fresh"} {
                        set st [expr {[regexp {(?n)^caught 1$} [rd $f]] ? "met" : "failing"}]
                        break
                    }
                    if {$s in {stale unstamped}} { set st stale }
                }
            } else {
                set f [file join $B $kit faults [expr {$src eq "layout" ? "layout.res" : "layout_pll.res"}]]
                if {[file exists $f]} {
                    foreach l [split [string trim [rd $f]] \n] {
                        if {[lindex $l 7] eq $name} { set st [expr {[lindex $l 4] eq "caught" ? "met" : "failing"}] }
                    }
                    if {$st ne "none" && [file mtime $f] < $tsrc} { set st stale }
                }
            }
            if {$st eq "met"} { incr ncaught } else { lappend miss "$name:$st" }
            set state [worse $state $st]
        }
        set ns [state_word $state]
        set best "$ncaught/${n}-caught"
        if {[llength $miss]} { append best "([join $miss ,])" }
        item $kit - fault $id $ns $best caught
    }
}

# ---- expectations (spec/unmet.tcl)
set expects {}
proc expect {kit corner view name args} {
    set e [dict create kit $kit corner $corner view $view item $name best {} attempts {} proven {}]
    while {[llength $args]} {
        set args [lassign $args k v]
        switch -- $k {
            -best    { dict set e best $v }
            -attempt { dict lappend e attempts $v }
            -proven  { dict set e proven $v }
            -why     { # for the reader of spec/unmet.tcl, not for the list }
            default  { error "expect: unknown option $k" }
        }
    }
    dict set e pattern [expr {[regexp {[*?\[]} "$kit $corner $view $name"]}]
    lappend ::expects $e
}
if {![file exists $uopt(-expect)]} { puts stderr "unmet.tcl: no expectation file $uopt(-expect)"; exit 2 }
source $uopt(-expect)
proc matches {e it} {
    foreach k {kit corner view item} { if {![string match [dict get $e $k] [dict get $it $k]]} { return 0 } }
    return 1
}

# A figure as the list prints it (check.tcl fmt: 28.53ps, 1.6851GHz, 509.98m%) back to a number,
# for a row of unit u; {} when it does not read.
proc parse_fig {t u} {
    set scale {T 1e12 G 1e9 M 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([TGMkmunpf]?)(.*)$} $t -> n p rest]} { return {} }
    if {$rest ne $u} { return {} }
    expr {$n * ($p eq "" ? 1 : [dict get $scale $p])}
}
# The repeatability a bench states ('*@ repeatability <rel>'), or {} when it states none.
proc repeatability {bench} {
    if {[info exists ::rep($bench)]} { return $::rep($bench) }
    set v {}
    set f [file join $::top bench $bench.spice]
    if {[file exists $f]} {
        set fh [open $f]; set t [read $fh]; close $fh
        regexp -line {^\*@\s+repeatability\s+(\S+)\s*$} $t -> v
    }
    set ::rep($bench) $v
}
# Is the measured figure worse than the recorded best, by more than tol (relative)?
proc worse_than {kind vals bests lim tol} {
    if {[llength $vals] != [llength $bests]} { return 1 }
    set i 0
    foreach v $vals b $bests {
        if {abs($v - $b) <= $tol * abs($b)} { incr i; continue }
        switch $kind {
            max    { if {$v > $b} { return 1 } }
            min    { if {$v < $b} { return 1 } }
            within { if {[margin within [list $v] $lim] < [margin within [list $b] $lim]} { return 1 } }
            spans  { if {$i == 0 ? $v > $b : $v < $b} { return 1 } }
        }
        incr i
    }
    return 0
}

# the entries indexed: exact ones by their four fields, the patterns apart; the items the same way
proc item_key {d} { list [dict get $d kit] [dict get $d corner] [dict get $d view] [dict get $d item] }
proc lookup {index d} { set k [item_key $d]; expr {[dict exists $index $k] ? [dict get $index $k] : {}} }
set expect_index [dict create]; set expect_patterns {}
foreach e $expects {
    if {[dict get $e pattern]} { lappend expect_patterns $e } else { dict lappend expect_index [item_key $e] $e }
}
set item_index [dict create]
foreach it $items { dict lappend item_index [item_key $it] $it }

# ---- the list
# (and, for the release gate, the unmet items not proven out of reach: an entry of their own with
# -proven and three recorded attempts)
set nunmet 0; set problems {}; set unproven 0
foreach it $items {
    if {[dict get $it state] eq "met"} continue
    set cov {}
    # the entries that name this item exactly, then the patterns (an index: the PVT matrix makes
    # thousands of items and entries)
    set cov [lookup $expect_index $it]
    foreach e $expect_patterns { if {[matches $e $it]} { lappend cov $e } }
    incr nunmet
    set att 0; set proven 0
    foreach e $cov {
        if {[dict get $e pattern]} continue
        set att [llength [dict get $e attempts]]
        if {[dict get $e proven] ne {} && $att >= 3} { set proven 1 }
    }
    if {!$proven} { incr unproven }
    set line "UNMET [dict get $it kit] [dict get $it corner] [dict get $it view] [dict get $it item] best=[dict get $it best] limit=[dict get $it limit] attempts=$att [dict get $it state]"
    if {!$uopt(-quiet)} { puts $line }
    # held against the expectations
    set ok 0
    foreach e $cov {
        if {![dict get $e pattern] || [dict get $it state] in {not-measured not-built stale}} { set ok 1 }
    }
    if {!$ok} {
        lappend problems "UNLISTED $line[expr {[llength $cov] ? { (a pattern covers only items not measured or stale: give it its own entry with its best figure)} : {}}]"
    }
    # a measured failure against the best its own entry records
    if {[dict get $it state] eq "failing" && [dict exists $it vals]} {
        foreach e $cov {
            if {[dict get $e pattern]} continue
            # a failing item whose bench gave no figure for the row (a closed loop that did not
            # lock writes no lock time): its entry's best reads 'none', and nothing is compared
            if {![llength [dict get $it vals]]} {
                if {[dict get $e best] ne "none"} {
                    lappend problems "WORSE-UNCHECKED $line: the row gave no figure: its entry's best must read 'none', not '[dict get $e best]'"
                }
                continue
            }
            # the largest repeatability of the row's benches (check/reduce.tcl)
            set reps {}
            foreach b [dict get $it benches] {
                set r [repeatability $b]
                if {$r eq {} || ![string is double -strict $r]} { lappend problems "WORSE-UNCHECKED bench/$b.spice states no repeatability ('*@ repeatability <rel>')"; set reps {}; break }
                lappend reps $r
            }
            if {![llength $reps]} continue
            set tol [lindex [reduce max $reps] 0]
            set bests [lmap x [split [dict get $e best] ,] {parse_fig $x [dict get $it unit]}]
            if {[dict get $e best] eq {} || "" in $bests || [llength $bests] != [llength [dict get $it vals]]} {
                lappend problems "WORSE-UNCHECKED $line: its entry's best '[dict get $e best]' does not read as [llength [dict get $it vals]] figure(s) of [expr {[dict get $it unit] eq {} ? {no unit} : [dict get $it unit]}], one per value of the row"
            } elseif {[worse_than [dict get $it kind] [dict get $it vals] $bests [dict get $it lim] $tol]} {
                lappend problems "WORSE $line: worse than the recorded best [dict get $e best] by more than the benches' repeatability ([fmt $tol])"
            }
        }
    }
}
puts "$nunmet unmet"

# entries that list a met item, or no item at all
foreach e $expects {
    set hit 0
    foreach it [expr {[dict get $e pattern] ? $items : [lookup $item_index $e]}] {
        if {![matches $e $it]} continue
        incr hit
        if {[dict get $it state] eq "met"} {
            lappend problems "PASSES [dict get $it kit] [dict get $it corner] [dict get $it view] [dict get $it item] best=[dict get $it best] limit=[dict get $it limit]: met, but spec/unmet.tcl lists it ([dict get $e kit] [dict get $e corner] [dict get $e view] [dict get $e item]): remove the entry"
        }
    }
    if {!$hit} { lappend problems "UNKNOWN entry '[dict get $e kit] [dict get $e corner] [dict get $e view] [dict get $e item]' of spec/unmet.tcl matches no item of the inventory" }
}

# ---- this run's results against the committed ones
proc agree {a b} { expr {$a == $b || abs($a - $b) <= 1e-3 * max(abs($a), abs($b))} }
foreach kit $kits {
    foreach corner [concat $request(corners) $spec(pvt)] {
        foreach view [expr {$corner in $request(corners) ? $request(views) : {schematic}}] {
            foreach d [prov_build_dirs $B $kit $corner $view] {
              foreach f [glob -nocomplain [file join $d *.meas]] {
                set bench [file rootname [file tail $f]]
                if {[prov_scratch $bench]} continue
                # a result of an earlier build (stale here) is not this run's figure: named, not compared
                if {[prov_state $f $view] ne "fresh"} { puts "NOT COMPARED [prov_rel $f]: [prov_state $f $view] in this build (not made from today's inputs)"; continue }
                set cf [prov_result_file $R $kit $corner $view $bench]
                if {![file exists $cf]} {
                    lappend problems "UNCOMMITTED [prov_rel $f]: fresh, and no committed result [prov_rel $cf] (make results, then commit)"
                    continue
                }
                set hb [prov_header $f]; set hc [prov_header $cf]
                if {[dict get $hb mode] ne [dict get $hc mode]} { puts "NOT COMPARED [prov_rel $f]: [dict get $hb mode] form here, [dict get $hc mode] form committed"; continue }
                if {[prov_state $cf $view] ne "fresh"} {
                    lappend problems "UNCOMMITTED [prov_rel $f]: fresh, but the committed [prov_rel $cf] is [prov_state $cf $view] (make results, then commit)"
                    continue
                }
                lassign [read_meas $f] s1 d1; lassign [read_meas $cf] s2 d2
                if {$s1 ne "ok" || $s2 ne "ok"} { lappend problems "DISAGREE $f: unreadable ($d1 $d2)"; continue }
                foreach k [lsort -unique [concat [dict keys $d1] [dict keys $d2]]] {
                    if {![dict exists $d1 $k] || ![dict exists $d2 $k]} {
                        lappend problems "DISAGREE $kit $corner $view $bench.$k: in one of this run and the committed result only"
                    } elseif {![agree [dict get $d1 $k] [dict get $d2 $k]]} {
                        lappend problems "DISAGREE $kit $corner $view $bench.$k: this run [dict get $d1 $k], committed [dict get $d2 $k] (same inputs)"
                    }
                }
              }
            }
        }
    }
}

set rc 0
if {$uopt(-check)} {
    foreach p $problems { puts $p }
    if {[llength $problems]} {
        puts "unmet list: [llength $problems] problem(s) against [file tail $uopt(-expect)] and the committed results"
        set rc 1
    } else {
        puts "unmet list: agrees with [file tail $uopt(-expect)] ([llength $expects] entries) and the committed results"
    }
}
if {$uopt(-release)} {
    if {$unproven} { puts "release: $unproven unmet item(s) not proven out of reach: no release"; set rc 1 } else { puts "release: every unmet item is proven out of reach" }
}
exit $rc
