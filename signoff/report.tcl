#!/usr/bin/env tclsh
# Writes docs/signoff-<kit>.md from the sign-off result files: per cell DRC counts (KLayout
# deck and Magic), LVS result and extraction summary (build/<kit>/signoff/<cell>.res, made by
# signoff/cell.tcl), extracted-against-schematic bench figures (build/<kit>/pex/<bench>.compare,
# signoff/compare.tcl) and, when present, the planted layout faults (build/<kit>/faults/layout.res,
# signoff/faults/layout.tcl). Fails (exit 1) unless every cell has a result and is DRC- and
# LVS-clean. Nothing in the report is typed: every figure comes from those files.
# With -gallery <name>, the cells' KLayout DRC is one run on a gallery of them
# (build/<kit>/signoff/<name>.res, signoff/gallery.tcl): the report says so and adds its time.
# Usage: tclsh signoff/report.tcl <kit> -cells "c1 c2 .." -benches "bench:cell .." [-gallery name]
set so [file dirname [file normalize [info script]]]
set top [file dirname $so]
source [file join $top kits kit.tcl]
lassign $argv kitname
array set opt {-cells {} -benches {} -gallery {}}
array set opt [lrange $argv 1 end]
load_kit $kitname
set b [file join $top build $kitname]

# Repository-relative paths, $PDK_ROOT kept as a name: no machine paths in the report.
proc clean {s} {
    global top env
    set s [string map [list $top/ {} $top {.}] $s]
    if {[info exists env(PDK_ROOT)]} { set s [string map [list $env(PDK_ROOT) {$PDK_ROOT}] $s] }
    return $s
}
proc md {s} { return [string map {| \\|} [clean $s]] }
proc rd {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# A cell's result file (signoff/cell.tcl): lines 'drc|lvs|pex {<verdict line>} <seconds> ...', as a
# dict check -> {line seconds ...}; an error naming what does not read (a line that is no Tcl
# list, a check missing, a time that is no number), never a bare Tcl error or a silent gap.
proc read_res {f} {
    set r {}
    foreach l [split [string trim [rd $f]] \n] {
        if {[catch {llength $l}]} { error "a line is no list: '[string range $l 0 79]'" }
        dict set r [lindex $l 0] [lrange $l 1 end]
    }
    foreach k {drc lvs pex} {
        if {![dict exists $r $k]} { error "no $k line" }
        if {![string is double -strict [lindex [dict get $r $k] 1]]} { error "the $k line's time '[lindex [dict get $r $k] 1]' is no number" }
    }
    return $r
}

set rows {}; set bad {}
set tdrc 0.0; set tlvs 0.0; set tpex 0.0
foreach c $opt(-cells) {
    set f [file join $b signoff $c.res]
    if {![file exists $f]} { lappend bad "$c: no result (build/$kitname/signoff/$c.res)"; lappend rows [list $c - - - - - -]; continue }
    if {[catch {read_res $f} r]} { lappend bad "$c: result unreadable (build/$kitname/signoff/$c.res: $r)"; lappend rows [list $c - - - - - -]; continue }
    lassign [dict get $r drc] dline dt drules
    lassign [dict get $r lvs] lline lt
    lassign [dict get $r pex] pline pt
    set tdrc [expr {$tdrc + $dt}]; set tlvs [expr {$tlvs + $lt}]; set tpex [expr {$tpex + $pt}]
    set nk ?; set nm ?
    regexp {klayout=(\d+)} $dline -> nk
    regexp {magic=(\d+)} $dline -> nm
    set dok [regexp { PASS } $dline]
    if {!$dok} { lappend bad "$c: DRC [clean $dline] [join [lmap x $drules {string trim $x}] {; }]" }
    set lok [regexp "^LVS $kitname $c PASS" $lline]
    set ldet [regsub "^LVS $kitname $c (PASS|FAIL) " $lline {}]
    if {!$lok} { lappend bad "$c: LVS [clean $lline]" }
    set px -
    if {[regexp {devices=(\d+) R=(\d+) C=(\d+) Ctotal=(\S+)} $pline -> nd nr nc ct]} {
        set px "$nd devices, $nr R, $nc C, $ct"
    } else { lappend bad "$c: extraction [clean $pline]" }
    set size -
    set af [file join $b layout $c.abut]
    if {[file exists $af]} {
        set a [string trim [rd $af]]
        set size "[dict get $a width] x [dict get $a height] ([dict get $a group] row)"
    }
    lappend rows [list $c $size "$nk [expr {$dok ? {} : {**FAIL**}}]" $nm "[expr {$lok ? {PASS} : {**FAIL**}}]: $ldet" $px \
        [format "%.0f / %.0f / %.0f" $dt $lt $pt]]
}

# The gallery run of the KLayout deck (signoff/gallery.tcl), when the cells took their count from it.
set gal {}
if {$opt(-gallery) ne ""} {
    set gf [file join $b signoff $opt(-gallery).res]
    if {![file exists $gf]} {
        lappend bad "KLayout DRC gallery: no result ($gf)"
    } else {
        set gal [dict create]; set gcells {}
        if {[catch {
            foreach l [split [string trim [rd $gf]] \n] {
                if {[lindex $l 0] eq "cell"} { lappend gcells [lindex $l 1] } else { dict set gal [lindex $l 0] [lrange $l 1 end] }
            }
        } err]} { set gal [dict create] }
        set gmiss [lmap k {gds gap time margin stray} {expr {[dict exists $gal $k] ? [continue] : $k}}]
        if {[llength $gmiss] || ![string is double -strict [lindex [dict get $gal time] 0]] || ![string is integer -strict [lindex [dict get $gal stray] 0]]} {
            # unreadable: named, and the report goes on as for a run without a gallery
            lappend bad "KLayout DRC gallery: result unreadable ([clean $gf]: [expr {[llength $gmiss] ? "no [join $gmiss {, }]" : {time or stray count no number}}])"
            set gal [dict create]
        } else {
            dict set gal cells $gcells
            set tdrc [expr {$tdrc + [lindex [dict get $gal time] 0]}]
            set ns [lindex [dict get $gal stray] 0]
            if {$ns} { lappend bad "KLayout DRC gallery: $ns item(s) outside every cell box: [lrange [lindex [dict get $gal stray] 1] 0 9]" }
            foreach c $opt(-cells) { if {$c ni $gcells} { lappend bad "$c: not in the KLayout DRC gallery" } }
        }
    }
}

set out {}
lappend out "# Cell sign-off, $kitname" ""
set commit unknown
catch {set commit [exec git -C $top rev-parse --short=12 HEAD]}
catch {if {[exec git -C $top status --porcelain --untracked-files=no] ne ""} { append commit +dirty }}
lappend out "Generated by \`signoff/report.tcl\` (\`make KIT=$kitname signoff-cells\`) from the result files in" \
    "\`build/$kitname/\` of a run at commit $commit; do not edit. [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC." ""
lappend out "- DRC: \`[md $kit(drc,cmd)]\`[expr {$kit(drc,dir) eq {} ? {} : " (in \`[md $kit(drc,dir)]\`)"}];" \
    "  errors counted from the report database (.lyrdb), never from the exit code, once the run is" \
    "  held against its deck's record (\`kits/${kitname}_drc.tcl\`: the command's own report, whole," \
    "  naming the deck's rule categories; no error line in the log; an exit code the deck gives;" \
    "  KLayout reads the GDS, its top cell not empty); Magic's DRC (full style, flat copy) beside" \
    "  it. Density and fill run only on a finished tile."
if {[dict size $gal]} {
    lappend out "- KLayout DRC of the cells: ONE run of that deck (density off, no rule waived) on a gallery" \
        "  \`[md [lindex [dict get $gal gds] 0]]\` holding each of the [llength [dict get $gal cells]] cells once, on a grid" \
        "  [lindex [dict get $gal gap] 0] um apart (\`kit(drc,gallery_gap)\`, more than the deck's longest spacing, enclosure or" \
        "  distance rule: no rule sees two cells at once), [format %.0f [lindex [dict get $gal time] 0]] s (\`signoff/gallery.tcl\`). Each report item" \
        "  is counted for the cell whose placed bounding box (+[lindex [dict get $gal margin] 0] um) holds it; items in no cell box:" \
        "  [lindex [dict get $gal stray] 0] (any fails every cell). Magic's DRC, LVS and extraction run per cell."
} else {
    lappend out "- KLayout DRC of the cells: the deck run on each cell alone."
}
if {$kit(lvs,tool) eq "netgen"} {
    lappend out "- LVS: netgen with \`[md $kit(netgen_setup)]\` against the cell's subcircuit of" \
        "  \`build/$kitname/netlist/cells.spice\`; flat Magic extraction; pass = netgen's final result on the top" \
        "  cell \"Circuits match uniquely\" with no property errors, and the layout's ports in the schematic's order."
} else {
    lappend out "- LVS: the kit's KLayout LVS \`[md $kit(lvs,cmd)]\` against the cell's subcircuit of" \
        "  \`build/$kitname/netlist/cells.spice\`, and netgen on the flat Magic extraction beside it; pass =" \
        "  \"Comparison mode: PASS\" AND netgen's final result on the top cell \"Circuits match uniquely\" with no" \
        "  property errors, and the layout's ports in the schematic's order."
}
lappend out "- Extraction: Magic R+C, flat (\`signoff/pex.tcl\`; coupling double count of Magic #550 removed)." ""
lappend out "## Cells" ""
lappend out "| cell | size W x H (um) | KLayout DRC errors | Magic DRC errors | LVS | extracted netlist | run time DRC[expr {[dict size $gal] ? { (Magic; KLayout in the gallery run)} : {}}] / LVS / PEX (s) |"
lappend out "|---|---|---|---|---|---|---|"
foreach r $rows { lappend out "| [join [lmap x $r {md $x}] { | }] |" }
lappend out "" "[llength $opt(-cells)] cells; [expr {[llength $bad] ? "[llength $bad] problem(s)" : "all DRC- and LVS-clean"}]. Step times summed: DRC [format %.0f $tdrc] s[expr {[dict size $gal] ? " (the gallery's one KLayout run included)" : {}}], LVS [format %.0f $tlvs] s, PEX [format %.0f $tpex] s." ""

lappend out "## Extracted against schematic cells (tt, 27 C, nominal supply)" ""
lappend out "The bench instantiates the cell by name; the extracted run swaps in \`build/$kitname/pex/<cell>.spice\`" \
    "(\`bench/run.tcl ... -netlist\`), everything else in the bench stays as drawn in the bench." ""
lappend out "| bench | cell | figure | schematic | extracted | change |" "|---|---|---|---|---|---|"
foreach p $opt(-benches) {
    lassign [split $p :] bench cell
    set f [file join $b pex $bench.compare]
    if {![file exists $f]} { lappend bad "$bench: no comparison ($f)"; lappend out "| $bench | $cell | - | - | - | missing |"; continue }
    foreach l [split [string trim [rd $f]] \n] {
        if {[regexp {^PEX \S+ \S+ (\S+)\s+schematic=(\S+)\s+extracted=(\S+)\s+change=(\S+)} $l -> k s e ch]} {
            lappend out "| $bench | $cell | $k | [format %.4g $s] | [format %.4g $e] | $ch |"
        }
    }
}
lappend out ""
lappend out "## Abutment of the row cells" ""
lappend out "Every row cell of a row group placed side by side at its width on one row (the first again" \
    "at the end), the row through the same DRC (\`signoff/abut.tcl\`): rails and wells join, nothing clashes across the cell edges." \
    "The ring group's compact cells are checked as the tiler places them (two rows in ring order, its" \
    "nwell and metal joins): the DRC of the tiled vco that holds them." ""
set abs [lsort [glob -nocomplain -directory [file join $b signoff] abut_*.res]]
if {![llength $abs]} { lappend bad "abutment: no result (build/$kitname/signoff/abut_*.res)" }
foreach f $abs {
    if {[catch {lassign [string trim [rd $f]] g cl line}] || $line eq ""} {
        lappend bad "abutment: [clean $f] unreadable (a row group, its cells and the DRC line expected)"
        continue
    }
    set ok [regexp { PASS } $line]
    if {!$ok} { lappend bad "abutment of the $g row: [clean $line]" }
    lappend out "- $g row ([join $cl {, }]): [expr {$ok ? {} : {**FAIL** }}][md $line]"
}
lappend out ""
lappend out "## Composite cells and the whole PLL (\`make KIT=$kitname signoff\`, layout/tiler.tcl)" ""
set comps {pfd div_out div_fb vco cp lf}
set have [lmap c $comps {expr {[file exists [file join $b signoff $c.res]] ? $c : [continue]}}]
if {![llength $have]} {
    lappend out "Not run yet for this build." ""
} else {
    # a composite this build has not signed off yet is named, not left out (the cell sign-off's
    # report runs before signoff-pll tiles the composites, so a missing one is not a failure here;
    # signoff/top.tcl fails on its own results)
    set missing [lmap c $comps {expr {$c in $have ? [continue] : $c}}]
    if {[llength $missing]} { lappend out "Not run yet for this build: [join $missing {, }] (no build/$kitname/signoff/<cell>.res)." "" }
    lappend out "| cell | KLayout DRC errors | Magic DRC errors | LVS | extracted netlist | run time DRC / LVS / PEX (s) |" "|---|---|---|---|---|---|"
    foreach c $have {
        if {[catch {read_res [file join $b signoff $c.res]} r]} {
            lappend bad "$c: result unreadable (build/$kitname/signoff/$c.res: $r)"
            lappend out "| $c | - | - | **unreadable** | - | - |"
            continue
        }
        lassign [dict get $r drc] dline dt
        lassign [dict get $r lvs] lline lt
        lassign [dict get $r pex] pline pt
        set nk ?; set nm ?
        regexp {klayout=(\d+)} $dline -> nk
        regexp {magic=(\d+)} $dline -> nm
        set dok [regexp { PASS } $dline]
        set lok [regexp "^LVS $kitname $c PASS" $lline]
        if {!$dok} { lappend bad "$c: DRC [clean $dline]" }
        if {!$lok} { lappend bad "$c: LVS [clean $lline]" }
        set px -
        regexp {devices=(\d+) R=(\d+) C=(\d+) Ctotal=(\S+)} $pline -> nd nr nc ct
        if {[info exists nd]} { set px "$nd devices, $nr R, $nc C, $ct"; unset nd }
        lappend out "| $c | $nk[expr {$dok ? {} : { **FAIL**}}] | $nm | [expr {$lok ? {PASS} : {**FAIL**}}]: [md [regsub "^LVS $kitname $c (PASS|FAIL) " $lline {}]] | $px | [format "%.0f / %.0f / %.0f" $dt $lt $pt] |"
    }
    lappend out ""
    set tf [file join $b signoff pll_top.res]
    if {[file exists $tf]} {
        lappend out "Whole PLL (\`signoff/top.tcl\`, build/$kitname/signoff/pll_top.res of [clock format [file mtime $tf] -format {%Y-%m-%d %H:%M} -gmt 1] UTC):" ""
        lappend out "| step | result | time (s) | output |" "|---|---|---|---|"
        foreach l [split [string trim [rd $tf]] \n] {
            if {[catch {lassign $l st ok dt line}] || ![string is double -strict $dt]} {
                lappend bad "pll: unreadable line in build/$kitname/signoff/pll_top.res: [string range $l 0 120]"
                continue
            }
            if {$ok ni {PASS caught}} { lappend bad "pll: $st [clean $line]" }
            lappend out "| $st | [expr {$ok in {PASS caught} ? $ok : "**$ok**"}] | [format %.0f $dt] | [md [string range $line 0 300]] |"
        }
        lappend out ""
    }
}
set ff [file join $b faults layout.res]
lappend out "## Planted layout faults (\`make KIT=$kitname faults-layout\`, signoff/faults/table.tcl)" ""
if {[file exists $ff]} {
    lappend out "From \`build/$kitname/faults/layout.res\` of [clock format [file mtime $ff] -format {%Y-%m-%d %H:%M} -gmt 1] UTC." ""
    lappend out "| cell | fault | made with | checker | result | what | checker said |" "|---|---|---|---|---|---|---|"
    foreach l [split [string trim [rd $ff]] \n] {
        if {[catch {lassign $l c k a ck st what why}] || [llength $l] != 8} {
            lappend bad "planted layout faults: unreadable line in build/$kitname/faults/layout.res: [string range $l 0 120]"
            continue
        }
        if {$st ni {caught passed}} { lappend bad "planted layout fault $c $k: $st" }
        lappend out "| $c | $k | [md $a] | $ck | [expr {$st eq {caught} ? {caught} : "**$st**"}] | [md $what] | [md $why] |"
    }
} else {
    lappend out "Not run yet for this build (\`make KIT=$kitname faults-layout\`)."
}
lappend out ""
if {[llength $bad]} {
    lappend out "## Problems" ""
    foreach x $bad { lappend out "- [md $x]" }
    lappend out ""
}
file mkdir [file join $top docs]
set fh [open [file join $top docs signoff-$kitname.md] w]
puts -nonewline $fh [join $out \n]
close $fh
foreach x $bad { puts "SIGNOFF $kitname problem: [clean $x]" }
puts "SIGNOFF $kitname: [llength $opt(-cells)] cells, [llength $bad] problem(s) -> docs/signoff-$kitname.md"
exit [expr {[llength $bad] ? 1 : 0}]
