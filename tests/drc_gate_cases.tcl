#!/usr/bin/env tclsh
# Every DRC gate fails loudly (issue 25): each input of the DRC steps (signoff/drc.tcl main,
# full and density decks, the gallery run of signoff/gallery.tcl, signoff/fill.tcl and the GDS
# reader signoff/gds.tcl) removed or garbled in a copy, made by script from the good inputs,
# must FAIL with a message that names the damage; the same copy with nothing damaged (the
# control) must pass. Nothing good is edited:
#   kit tables: per case a scratch copy of the project outside the repository (mktemp -d):
#     kits/ and signoff/ copied (the copy's kits/<kit>_drc.tcl with one entry damaged by a line
#     appended), every other top-level folder (build/ with the layouts among them) linked; the
#     case runs the copy's sign-off scripts from the copy, which read the copy's tables;
#   the kit's deck folder (kit(drc,deck_dir)): a copy in the same temporary folder, the copied
#     kit tables pointing to it; a file removed or cut to half, then put back;
#   layout cells: copies under new names dgc_* in build/<kit>/layout (the .mag copied, the GDS
#     rewritten with its top structure renamed, signoff/gds.tcl), then damaged.
# The damages, from the issue's table (1..6) and what the loud failures cover:
#   deck_path      1: the first entry of kit(drc,full) names a deck that does not exist
#   gone_<deck>_<file>
#                  2: a file a deck reads removed from the deck folder copy (every file of
#                     kit(drc,full) and kit(drc,density): their command words and 'need')
#   unlisted       2, once the tool ran: the file gone, the copy's records listing no 'need'
#                     (where a deck reads a file its command does not name: SG13G2's
#                     sg13g2_maximal.drc, run_drc.py's CalledProcessError)
#   garbled        a deck file of kit(drc,cmd) cut to half (KLayout's script error; SG13G2:
#                     run_drc.py's CalledProcessError): caught after the tool ran, by its exit
#                     code and the error lines of its log
#   no_tool        the program of kit(drc,cmd) missing
#   rep_deleted, rep_emptied, rep_cut, rep_noitems, rep_moved
#                  3: the main report deleted, emptied, cut short, stripped of its <items>,
#                     moved under another name, by the deck command itself after KLayout ran
#                     (a copy of kit(drc,cmd) followed by the damage in a shell)
#   mim_emptied    4: the emptied report of a cell with a planted MIM spacing error, -magic 0
#   empty_top, empty_gds, empty_mag, empty_full, empty_fill, empty_fillmag, empty_gallery, no_top
#                  5: the top cell emptied (.mag and .gds, each alone) for the main deck, the
#                     full deck, the fill and the gallery; a GDS without the top cell
#   cut_fill, cut_drc, cut_gallery
#                  6: the delivered GDS cut to 99 %: the fill of the whole-PLL sign-off (the step
#                     that reads the delivered pll.gds with KLayout), a cell's DRC, the gallery
#   tile_norecord, tile_record_garbled, tile_stale_full, tile_stale_density
#                  7: the filled tile's record of its delivered GDS (signoff/fill.tcl) removed or
#                     garbled, and the delivered GDS changed after the fill: -deck full|density
#                     refuse the tile left from before
# Controls (must pass): ctl_main (main deck, every copy, on the good cell copy), ctl_full and
# ctl_density (both decks on the filled copy of the whole PLL), ctl_fill (fill of that copy),
# ctl_gallery (gallery of good copies and the cell's count from it), ctl_mim (the same MIM
# cell through the same copies: must FAIL with the MIM spacing rule, not pass: the fault
# is seen while the report is whole).
# Reads build/<kit>/layout (inv, mim_unit, pll: make layouts, make signoff-pll's tiling): a
# test of the per-kit layout chain of tests/tests.tcl. Writes build/<kit>/layout/dgc_*,
# build/<kit>/drc/dgc_*, build/<kit>/fill/dgc_*. Ends with "N passed, N failed".
# Usage: tclsh tests/drc_gate_cases.tcl <kit>
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top kits kit.tcl]
source [file join $top signoff gds.tcl]
lassign $argv kitname
if {$kitname eq ""} { puts stderr "usage: drc_gate_cases.tcl <kit>"; exit 2 }
load_kit $kitname
source [file join $top kits ${kitname}_drc.tcl]
set lay [file join $top build $kitname layout]
foreach c {inv mim_unit pll} {
    foreach ext {mag gds} {
        if {![file exists [file join $lay $c.$ext]]} { puts "FAIL setup: no [file join $lay $c.$ext] (make KIT=$kitname layouts composites)"; puts "0 passed, 1 failed"; exit 1 }
    }
}
cd $top
set tmp [exec mktemp -d]
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS $::kitname $name: $msg" } else { incr ::nfail; puts "FAIL $::kitname $name: $msg" }
}
proc finish {} {
    file delete -force $::tmp
    puts "$::npass passed, $::nfail failed"
    exit [expr {$::nfail ? 1 : 0}]
}

# ---- the copies
# deck folder: at the same depth below tmp as its links reach, each link to the kit's own
set ddir [kit_path $kit(drc,deck_dir)]
if {![file isdirectory $ddir]} { puts "FAIL setup: no deck folder $ddir"; finish }
set dcopy [file join $tmp decks a b c [file tail $ddir]]
file mkdir [file dirname $dcopy]
file copy $ddir $dcopy
foreach l $kit(drc,deck_links) {
    set to [file normalize [file join $ddir $l]]
    set at [file normalize [file join $dcopy $l]]
    file mkdir [file dirname $at]
    file link -symbolic $at $to
}
# A scratch copy of the project for one case: kits/ and signoff/ copied, the rest linked; in the
# copy's kit tables the deck folder's path, as written in them, replaced by the deck copy's, and
# the lines of append added to its DRC table (the damage). Returns the copy's root.
proc tables {dir {append {}}} {
    file mkdir $dir
    foreach item [glob -nocomplain -tails -directory $::top *] {
        if {$item in {kits signoff}} continue
        file link -symbolic [file join $dir $item] [file join $::top $item]
    }
    file copy [file join $::top signoff] [file join $dir signoff]
    file copy [file join $::top kits] [file join $dir kits]
    foreach f [list $::kitname.tcl ${::kitname}_drc.tcl] {
        set fh [open [file join $::top kits $f]]; set t [read $fh]; close $fh
        set n [regsub -all -- [regsub -all {[][{}()*+?.\\^$|]} $::kit(drc,deck_dir) {\\&}] $t [string map {\\ \\\\ & \\&} $::dcopy] t]
        if {$f eq "$::kitname.tcl" && !$n} { error "the deck folder $::kit(drc,deck_dir) is not written in kits/$f" }
        if {$f eq "${::kitname}_drc.tcl"} { append t "\n# ---- damaged by tests/drc_gate_cases.tcl\n$append\n" }
        set fh [open [file join $dir kits $f] w]; puts -nonewline $fh $t; close $fh
    }
    return $dir
}
set good [tables [file join $tmp good]]
# layout cells: a copy of <from> named <to>; its top structure emptied with -empty gds|mag|both
proc copycell {from to {empty {}}} {
    set lib [gds::read [file join $::lay $from.gds]]
    if {$empty in {gds both}} { dict set lib str $from [list [lindex [dict get $lib str $from] 0] {}] }
    set fh [open [file join $::lay $to.gds] wb]
    puts -nonewline $fh [dict get $lib head][gds::rec 2 6 [gds::str $to]][dict get $lib units][gds::structures $lib [dict create $from $to]][gds::rec 4 0 ""]
    close $fh
    set fh [open [file join $::lay $from.mag]]; set m [read $fh]; close $fh
    if {$empty in {mag both}} {
        # the header lines (magic, tech, magscale, timestamp) and nothing drawn
        set h {}
        foreach l [split $m \n] { if {[string match "<<*" $l]} break; lappend h $l }
        set m "[join $h \n]\n<< end >>\n"
    }
    set fh [open [file join $::lay $to.mag] w]; puts -nonewline $fh $m; close $fh
}
# a kit string with $NAME from the environment (as signoff/lib.tcl so_path)
proc xp {s} {
    while {[regexp {\$([A-Za-z_][A-Za-z0-9_]*)} $s -> v]} { set s [string map [list \$$v $::env($v)] $s] }
    return $s
}
# the copy's own text of a kit string: the deck folder's path replaced by the copy's
proc incopy {s} { string map [list $::kit(drc,deck_dir) $::dcopy] $s }
proc cutfile {f frac} {
    set fh [open $f rb]; set d [read $fh]; close $fh
    set fh [open $f wb]; puts -nonewline $fh [string range $d 0 [expr {int([string length $d] * $frac) - 1}]]; close $fh
}

# ---- one case: the command, run in the project copy 'tables' (its scripts, its tables), must
# fail and print want, or pass (want: a line it must print)
proc run {name tables cmd fail want} {
    set t0 [clock milliseconds]
    cd $tables
    set rc [catch {exec {*}$cmd 2>@1} out]
    cd $::top
    set out [regsub {\s*child process exited abnormally\s*$} $out {}]
    set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    # (newlines trimmed only: a first line's leading spaces are part of what it must match)
    set lines [split [string trim $out \n] \n]
    set hit [lsearch -inline -regexp $lines $want]
    if {$fail} {
        ok $name [expr {$rc && $hit ne "" && ![regexp -line {^DRC \S+ \S+ .* PASS } $out]}] \
            "[expr {$rc ? "fails" : "PASSES"}] (${dt}s): [expr {$hit ne "" ? $hit : "no line /$want/; last: [lindex $lines end]"}]"
    } else {
        ok $name [expr {!$rc && $hit ne ""}] "[expr {$rc ? "FAILS" : "passes"}] (${dt}s): [expr {$hit ne "" ? $hit : "no line /$want/; last: [lindex $lines end]"}]"
    }
}
set drc [list tclsh signoff/drc.tcl $kitname]

# the cell copies
copycell inv dgc_inv
copycell inv dgc_empty both
copycell inv dgc_emptygds gds
copycell inv dgc_emptymag mag
copycell inv dgc_invcut
cutfile [file join $lay dgc_invcut.gds] 0.99
file copy -force [file join $lay inv.gds] [file join $lay dgc_notop.gds]
file copy -force [file join $lay inv.mag] [file join $lay dgc_notop.mag]
copycell pll dgc_pll
copycell pll dgc_pllcut
cutfile [file join $lay dgc_pllcut.gds] 0.99
if {[catch {exec tclsh signoff/faults/analog.tcl $kitname mim_unit mimgrid -as dgc_mimgrid 2>@1} m]} { puts "FAIL setup: the MIM cell: $m"; finish }

# ---- controls first: each copy with nothing damaged passes
run ctl_main $good [concat $drc dgc_inv] 0 {^DRC \S+ dgc_inv klayout=0 magic=0 PASS }
run ctl_fill $good [list tclsh signoff/fill.tcl $kitname dgc_pll] 0 {^FILL \S+ dgc_pll }
run ctl_full $good [concat $drc dgc_pll -deck full -magic 0] 0 {^DRC \S+ dgc_pll full deck on dgc_pll_filled klayout=0 .* PASS }
run ctl_density $good [concat $drc dgc_pll -deck density -magic 0] 0 {^DRC \S+ dgc_pll density deck on dgc_pll_filled klayout=0 .* PASS }
run ctl_gallery $good [list sh -c "tclsh signoff/gallery.tcl $kitname -name dgc_gal inv dgc_inv && tclsh signoff/drc.tcl $kitname dgc_inv -klayout dgc_gal -magic 0"] 0 {^DRC \S+ dgc_inv klayout=0 .* PASS }
# the MIM fault through the same copies: caught by its rule while the report is whole
run ctl_mim $good [concat $drc dgc_mimgrid -magic 0] 1 "^  klayout: $kit(ana,mim_space_rule) "

# ---- 1: kit(drc,full)'s first entry names a deck that does not exist (the first path it names)
set e0 [incopy [lindex $kit(drc,full) 0]]
set new {}; set done 0
foreach w $e0 {
    if {!$done && ![string match -* $w] && ![string match *=* $w] && ([string first / $w] >= 0 || [regexp {\.(py|drc|lydrc)$} $w])} {
        set w [file join [file dirname $w] missing_[file tail $w]]; set done 1
        regsub {^\./} $w {} w
    }
    lappend new $w
}
set t [tables [file join $tmp deck_path] [list set kit(drc,full) [lreplace [incopy $kit(drc,full)] 0 0 $new]]]
run deck_path $t [concat $drc dgc_pll -deck full -magic 0] 1 {missing deck file \S*missing_}

# ---- 2: each file a deck of kit(drc,full) or kit(drc,density) reads, gone from the copy
proc deckfiles {cmds recs} {
    global kit
    set dir [xp $kit(drc,dir)]
    set ddir [xp $kit(drc,deck_dir)]
    set fs {}
    foreach c $cmds r $recs {
        foreach w [xp $c] {
            if {[regexp {\s} $w] || [string match -* $w] || [string match *=* $w]} continue
            if {[string first / $w] < 0 && ![regexp {\.(py|drc|lydrc|rb|lym)$} $w]} continue
            lappend fs [file join $dir $w]
        }
        foreach n [dict get $kit(drc,deck,$r) need] { lappend fs [file join $dir [xp $n]] }
    }
    set rel {}
    foreach f $fs {
        set f [file normalize $f]
        if {[string first $ddir/ $f] == 0} { lappend rel [string range $f [string length $ddir/] end] }
    }
    lsort -unique $rel
}
foreach {deck what} {full {-deck full} density {-deck density}} {
    foreach f [deckfiles $kit(drc,$deck) $kit(drc,decks,$deck)] {
        set p [file join $dcopy $f]
        file rename $p $p.away
        run gone_${deck}_[string map {/ _} $f] $good [concat $drc dgc_pll $what -magic 0] 1 "missing deck file [regsub -all {[][{}()*+?.\\^$|]} $p {\\&}]"
        file rename $p.away $p
    }
}

# ---- a deck file that only the record's 'need' names (the deck's script reads it; none of the
# command's words names it), gone while the copy of the tables lists none: the step must still
# fail once the tool ran (SG13G2: run_drc.py's CalledProcessError for sg13g2_maximal.drc)
proc cmdwords {cmds} {
    set dir [xp $::kit(drc,dir)]
    set fs {}
    foreach c $cmds {
        foreach w [xp $c] {
            if {[regexp {\s} $w] || [string match -* $w] || [string match *=* $w]} continue
            if {[string first / $w] < 0 && ![regexp {\.(py|drc|lydrc|rb|lym)$} $w]} continue
            lappend fs [file normalize [file join $dir $w]]
        }
    }
    return $fs
}
set ddirx [xp $kit(drc,deck_dir)]
set only {}
foreach f [deckfiles [list $kit(drc,cmd)] $kit(drc,decks,cmd)] {
    if {[file normalize [file join $ddirx $f]] ni [cmdwords [list $kit(drc,cmd)]] && [regexp {\.(drc|lydrc)$} $f]} { lappend only $f }
}
if {[llength $only]} {
    set f [lindex $only end]
    set app {}
    foreach r [lsort -unique [concat $kit(drc,decks,cmd) $kit(drc,decks,full) $kit(drc,decks,density)]] {
        append app [list dict set kit(drc,deck,$r) need {}] \n
    }
    set t [tables [file join $tmp unlisted] $app]
    set p [file join $dcopy $f]
    file rename $p $p.away
    run unlisted $t [concat $drc dgc_inv] 1 "deck \\S+: (exit code \[1-9\]|error line).*[regsub -all {[][{}()*+?.\\^$|]} [file tail $f] {\\&}]"
    file rename $p.away $p
} else {
    puts "NOTE $kitname unlisted: every deck file of kit(drc,cmd) is named by its command words (no case)"
}

# ---- a deck file of kit(drc,cmd) cut to half: the last deck script the main command reads
set f [lindex [lsearch -all -inline -regexp [deckfiles [list $kit(drc,cmd)] $kit(drc,decks,cmd)] {\.(drc|lydrc)$}] end]
set p [file join $dcopy $f]
file copy $p $p.whole
cutfile $p 0.5
run garbled $good [concat $drc dgc_inv] 1 "deck \\S+: (exit code \[1-9\]|error line).*[regsub -all {[][{}()*+?.\\^$|]} [file tail $f] {\\&}]"
file rename -force $p.whole $p

# ---- the program of kit(drc,cmd) missing
set t [tables [file join $tmp no_tool] [list set kit(drc,cmd) [lreplace [incopy $kit(drc,cmd)] 0 0 no_such_program_dgc]]]
run no_tool $t [concat $drc dgc_inv] 1 {no program 'no_such_program_dgc'}

# ---- 3, 4: the main report damaged by the deck command itself once KLayout ran (exit code
# kept: the damage runs after a clean run and after one with violations)
set rep [dict get $kit(drc,deck,[lindex $kit(drc,decks,cmd) 0]) report]
set damages [list \
    rep_deleted "rm -f $rep" {no report \S+ \(the command did not write it\)} \
    rep_emptied ": > $rep" {report \S+ is empty \(0 bytes\)} \
    rep_cut "head -c 2000 $rep > $rep.part && mv $rep.part $rep" {report \S+ is cut short or garbled} \
    rep_noitems "sed -i '/<items/,/<\\/items>/d' $rep" {report \S+ lacks its <categories>, <cells> or <items> section} \
    rep_moved "mv $rep %RUN%/moved.lyrdb" {no report \S+ \(the command did not write it\)}]
proc wrapped {dmg} {
    set c [join [incopy $::kit(drc,cmd)] " "]
    list set kit(drc,cmd) [list sh -c "$c && $dmg || { $dmg; false; }"]
}
foreach {name dmg want} $damages {
    set t [tables [file join $tmp $name] [wrapped $dmg]]
    run $name $t [concat $drc dgc_inv] 1 $want
}
set t [tables [file join $tmp mim_emptied] [wrapped ": > $rep"]]
run mim_emptied $t [concat $drc dgc_mimgrid -magic 0] 1 {report \S+ is empty \(0 bytes\)}

# ---- 5: empty top cells, a top cell not in its GDS
run empty_top $good [concat $drc dgc_empty] 1 {top cell dgc_empty of \S+ is empty}
run empty_gds $good [concat $drc dgc_emptygds] 1 {top cell dgc_emptygds of \S+ is empty}
run empty_mag $good [concat $drc dgc_emptymag] 1 {Magic: cell dgc_emptymag \S+ is empty}
run empty_full $good [concat $drc dgc_empty -deck full -tile dgc_empty -magic 0] 1 {top cell dgc_empty of \S+ is empty}
run empty_fill $good [list tclsh signoff/fill.tcl $kitname dgc_empty] 1 {top cell dgc_empty of \S+ is empty}
run empty_fillmag $good [list tclsh signoff/fill.tcl $kitname dgc_emptymag] 1 {cell dgc_emptymag is empty in Magic}
run empty_gallery $good [list tclsh signoff/gallery.tcl $kitname -name dgc_gal inv dgc_empty] 1 {dgc_empty.gds: cell dgc_empty is empty}
run no_top $good [concat $drc dgc_notop] 1 {top cell dgc_notop not found in \S+}

# ---- 6: a GDS cut to 99 %
run cut_fill $good [list tclsh signoff/fill.tcl $kitname dgc_pllcut] 1 {KLayout refuses \S+dgc_pllcut\.gds: .*[Ee]nd-of-file}
run cut_drc $good [concat $drc dgc_invcut] 1 {KLayout refuses \S+dgc_invcut\.gds: }
run cut_gallery $good [list tclsh signoff/gallery.tcl $kitname -name dgc_gal inv dgc_invcut] 1 {cannot read \S+dgc_invcut\.gds: .*cut short}

# ---- 7: the filled tile as found (issue 37): its record of the delivered GDS removed or garbled,
# or the delivered GDS changed since the fill (emptied, the old tile left): the full and the
# density decks refuse the tile (last: dgc_pll is emptied here)
set srcf [file join $lay dgc_pll_filled.src]
file copy -force $srcf $srcf.keep
file delete $srcf
run tile_norecord $good [concat $drc dgc_pll -deck full -magic 0] 1 {no record \S+dgc_pll_filled\.src }
set fh [open $srcf w]; puts $fh "gds zz"; close $fh
run tile_record_garbled $good [concat $drc dgc_pll -deck density -magic 0] 1 {record \S+dgc_pll_filled\.src unreadable}
file copy -force $srcf.keep $srcf
copycell pll dgc_pll gds
run tile_stale_full $good [concat $drc dgc_pll -deck full -magic 0] 1 {tile dgc_pll_filled was made from another dgc_pll\.gds}
run tile_stale_density $good [concat $drc dgc_pll -deck density -magic 0] 1 {tile dgc_pll_filled was made from another dgc_pll\.gds}

finish
