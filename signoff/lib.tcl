# Shared helpers of the sign-off scripts (drc.tcl, lvs.tcl, pex.tcl, faults/make.tcl).
# Everything kit-specific comes from the kit table (kits/<kit>.tcl); outputs go to build/<kit>/.
set ::so_top [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $::so_top kits kit.tcl]

# Loads the kit and sets the standard paths for a cell (check 0: the cell need not exist yet).
proc so_init {kitname cell {check 1}} {
    global kit
    so_load_kit $kitname
    set ::so_kit $kitname
    set ::so_cell $cell
    set ::so_build [file join $::so_top build $kitname]
    set ::so_laydir [file join $::so_build layout]
    foreach ext [expr {$check ? {mag gds} : {}}] {
        set f [file join $::so_laydir $cell.$ext]
        if {![file exists $f]} { so_die "no $f (draw the cell first: layout/$kitname/<cell>.tcl)" }
    }
}

# A step that cannot run fails loudly: exit 2, the reason on stderr and, where the script set
# ::so_verdict (e.g. "LVS <kit> <cell>"), its verdict line "<verdict> FAIL <reason>" on stdout, so
# that whoever reads the verdict line (cell.tcl, top.tcl, the fault runners) reads why.
proc so_die {msg} {
    if {[info exists ::so_verdict]} { puts "$::so_verdict FAIL $msg" }
    puts stderr "[file tail $::argv0]: $msg"
    exit 2
}

# The sha256 of a file (the delivered GDS that signoff/fill.tcl records and signoff/drc.tcl
# checks the filled tile against): the digest of coreutils' sha256sum; a failing or malformed
# answer ends the step (so_die), never an empty digest that two missing files would share.
proc so_sha256 {f} {
    if {[catch {exec sha256sum -- $f} out]} { so_die "sha256 of $f: $out" }
    if {![regexp {^([0-9a-f]{64})\s} $out -> h]} { so_die "sha256 of $f: sha256sum gave '$out'" }
    return $h
}

# The kit tables of the sign-off scripts: kits/<kit>.tcl (load_kit: an unknown kit is refused),
# then the kit's DRC table kits/<kit>_drc.tcl (what each KLayout deck must give). A test that
# needs damaged tables runs the scripts of a scratch copy of the project whose tables it damaged
# (tests/drc_gate_cases.tcl); the product reads its own kits/ only.
proc so_load_kit {kitname} {
    load_kit $kitname
    set dir [file join $::so_top kits]
    set f [file join $dir ${kitname}_drc.tcl]
    if {![file exists $f]} { so_die "no DRC table $f of kit $kitname" }
    uplevel #0 [list source $f]
}

# An entry of the kit tables, or a failure naming the missing entry.
proc so_kitval {key} {
    global kit
    if {![info exists kit($key)]} { so_die "kit $::so_kit has no kit($key) (kits/$::so_kit.tcl, kits/${::so_kit}_drc.tcl)" }
    return $kit($key)
}

# Expands $PDK_ROOT and any other $NAME from the environment in a kit string.
proc so_path {s} {
    global env
    while {[regexp {\$([A-Za-z_][A-Za-z0-9_]*)} $s -> v]} {
        if {![info exists env($v)]} { so_die "environment variable $v is not set" }
        set s [string map [list \$$v $env($v)] $s]
    }
    return $s
}

# Runs a command list in a directory, output to a log file; returns {rc output}, rc the
# command's exit code (0 when it succeeded).
proc so_exec {dir log cmd} {
    set here [pwd]
    cd $dir
    set rc [catch {exec {*}$cmd >& $log} err eo]
    set ec [expr {$rc ? [dict get $eo -errorcode] : {}}]
    cd $here
    set fh [open $log]; set out [read $fh]; close $fh
    if {$rc && [lindex $ec 0] eq "CHILDSTATUS"} {
        set rc [lindex $ec 2]
    } elseif {$rc && [lindex $ec 0] eq "CHILDKILLED"} {
        so_die "[lindex $cmd 0] was killed ([lindex $ec 2]; see $log)"
    } elseif {$rc && ![string match "*child process exited*" $err]} {
        # Could not start at all.
        so_die "cannot run [lindex $cmd 0]: $err"
    }
    return [list $rc $out]
}

# Runs a batch Magic script (text) for the current kit in dir. The script sees the Tcl
# variables ::so_top, ::so_kit, ::so_cell and ::so_laydir and has layout/common.tcl
# loaded with the kit table. Returns the output.
proc so_magic {dir name body} {
    global kit
    file mkdir $dir
    set f [file join $dir $name.tcl]
    set fh [open $f w]
    puts $fh "set ::so_top [list $::so_top]; set ::so_kit [list $::so_kit]; set ::so_cell [list $::so_cell]"
    puts $fh "set ::so_laydir [list $::so_laydir]"
    puts $fh "source [list [file join $::so_top layout common.tcl]]"
    puts $fh "load_kit [list $::so_kit]"
    puts $fh "set ::lay_dir [list $::so_laydir]; set ::lay_cell [list $::so_cell]"
    puts $fh "addpath [list $::so_laydir]"
    puts $fh "if {\[catch {"
    puts $fh $body
    puts $fh "} err\]} { puts \"SO_MAGIC_ERROR: \$err\" }"
    puts $fh "quit -noprompt"
    close $fh
    lassign [so_exec $dir [file join $dir $name.log] \
        [list magic -dnull -noconsole -rcfile [so_path $kit(magicrc)] $f]] rc out
    if {[regexp -line {SO_MAGIC_ERROR: (.*)$} $out -> e]} { so_die "magic script $f failed: $e" }
    return $out
}

# Magic DRC count of the cell, checked flat (layout/common.tcl lay_drc_count). An empty cell
# (no paint and no subcell: Magic gives it the bounding box 0 0 1 1) fails: it has nothing to
# count.
proc so_magic_drc {dir} {
    set out [so_magic $dir magic_drc {
        load $::so_cell
        select top cell
        set bb [box values]
        select clear
        box values -1000000000 -1000000000 1000000000 1000000000
        select area
        set paint [lindex [what -list] 0]
        select clear
        if {![llength $paint] && ![llength [cellname list children $::so_cell]]} {
            puts "SO_MAGIC_EMPTY $bb"
        } else {
            puts "SO_MAGIC_DRC [lay_drc_count $::so_cell]"
        }
    }]
    if {[regexp -line {^SO_MAGIC_EMPTY(.*)$} $out -> bb]} { so_die "Magic: cell $::so_cell ([file join $::so_laydir $::so_cell.mag]) is empty: no paint, no subcell" }
    if {![regexp -line {^SO_MAGIC_DRC (\d+)} $out -> n]} { so_die "no Magic DRC count (see $dir)" }
    set rules [regexp -all -inline -line {^  magic DRC: .*$} $out]
    return [list $n $rules]
}

# KLayout's own reading of a GDS (the program the decks run in): the file must be one KLayout
# reads, the top cell must be in it, and its hierarchy must hold a shape (polygon, box or path;
# labels alone do not make a cell). Writes a small KLayout script into dir and runs it. Returns
# {cells <n> shapes <n> bbox <um>} (shapes: each cell of the hierarchy counted once), or fails
# naming the reason: a GDS KLayout refuses (e.g. cut short: "Unexpected end-of-file"), a top
# cell not found, an empty top cell.
proc so_gds_probe {gds top dir} {
    if {![file exists $gds]} { so_die "no $gds" }
    if {[file size $gds] == 0} { so_die "$gds is empty (0 bytes)" }
    file mkdir $dir
    set rb [file join $dir gds_probe.rb]
    set fh [open $rb w]
    puts $fh {ly = RBA::Layout.new
refused = nil
begin
  ly.read($input)
rescue => e
  refused = e.to_s.gsub(/\s+/, ' ')
end
if refused
  puts "SO_GDS_REFUSED #{refused}"
elsif ly.cell($top).nil?
  puts "SO_GDS_NOTOP #{ly.top_cells.map { |c| c.name }.join(' ')}"
else
  top = ly.cell($top)
  cells = [top.cell_index] + top.called_cells
  n = 0
  cells.each do |ci|
    c = ly.cell(ci)
    ly.layer_indexes.each do |li|
      s = c.shapes(li)
      n += s.size
      s.each(RBA::Shapes::STexts) { n -= 1 }
    end
  end
  top.each_child_cell { |ci| puts "SO_GDS_CHILD #{ly.cell(ci).name} #{ly.cell(ci).bbox.empty? ? 'empty' : 'drawn'}" }
  puts "SO_GDS_TOP #{top.name} cells=#{cells.size} shapes=#{n} bbox=#{top.dbbox.to_s}"
end}
    close $fh
    set log [file join $dir gds_probe.log]
    lassign [so_exec $dir $log [list klayout -b -r $rb -rd input=$gds -rd top=$top]] rc out
    if {[regexp -line {^SO_GDS_REFUSED (.*)$} $out -> m]} { so_die "KLayout refuses $gds: $m" }
    if {[regexp -line {^SO_GDS_NOTOP ?(.*)$} $out -> m]} { so_die "top cell $top not found in $gds (its top cells: [expr {$m eq {} ? {none} : $m}])" }
    if {$rc || [regexp -line {^ERROR} $out] || ![regexp -line {^SO_GDS_TOP (\S+) cells=(\d+) shapes=(\d+) bbox=(.*)$} $out -> - nc ns bb]} {
        so_die "KLayout could not read $gds (exit $rc; see $log)"
    }
    if {$ns == 0} { so_die "top cell $top of $gds is empty: no shape in its $nc cell(s)" }
    set kids [dict create]
    foreach {- c e} [regexp -all -line -inline {^SO_GDS_CHILD (\S+) (empty|drawn)$} $out] { dict set kids $c $e }
    return [dict create cells $nc shapes $ns bbox $bb children $kids]
}

# Runs the kit's KLayout DRC commands (cmds, each with %GDS% %CELL% %RUN% filled in) on
# build/<kit>/layout/<top>.gds in the run folder run (made empty by the caller), logs
# klayout.log, klayout1.log, ...; decks names the record of each command (kit(drc,deck,<name>)
# of kits/<kit>_drc.tcl, one per command, in order). Nothing counts unless everything below
# holds; the first thing that does not fails the run, named:
#   before: the deck folder, the program, every path the command names and every file of the
#     record's 'need' exist; KLayout reads the GDS, its top cell is there and not empty
#     (so_gds_probe);
#   after each command: its exit code is one the record knows; no error line in its log
#     (kit(drc,log_error), less kit(drc,log_allow)); each of the record's log lines is there;
#     its own report (the record's 'report', never any other .lyrdb) passes so_lyrdb_check;
#     an exit code that says clean (or violations) agrees with the items of the report;
#   at the end: no report in the run folder that no command's record names.
# Returns {reports dt}: reports a list of {report counts} (counts: category -> items, every
# category the report names, 0 for a clean one), dt the run time of the commands (s).
proc so_klayout_drc {run top cmds decks} {
    global kit
    if {[llength $cmds] != [llength $decks]} {
        so_die "kit $::so_kit: [llength $cmds] deck command(s) but [llength $decks] deck record(s) ({$decks}; kit(drc,decks,*))"
    }
    if {![llength $cmds]} { so_die "kit $::so_kit: no deck command to run" }
    set gds [file join $::so_laydir $top.gds]
    set dir [expr {[so_kitval drc,dir] eq "" ? $run : [so_path $kit(drc,dir)]}]
    if {![file isdirectory $dir]} { so_die "no deck folder $dir (kit(drc,dir))" }
    set err [so_kitval drc,log_error]
    set allow [so_kitval drc,log_allow]
    set map [list %GDS% $gds %CELL% $top %RUN% $run]
    # every command with its record, and every file it reads, before anything runs
    set jobs {}
    foreach c $cmds d $decks {
        set rec [so_kitval drc,deck,$d]
        foreach k {need report rc cats names log} {
            if {[catch {dict exists $rec $k} has] || !$has} { so_die "kit(drc,deck,$d) has no '$k'" }
        }
        set cmd [string map $map [so_path $c]]
        if {[catch {lindex $cmd 0} tool] || $tool eq ""} { so_die "deck $d: the command is not a word list: $c" }
        if {[auto_execok $tool] eq ""} { so_die "deck $d: no program '$tool' (command: $c)" }
        foreach w [lrange $cmd 1 end] {
            # a path the command names (not an option, not a name=value, not a shell text)
            if {[regexp {\s} $w] || [string match -* $w] || [string match *=* $w]} continue
            if {[string first / $w] < 0 && ![regexp {\.(py|drc|lydrc|rb|lym)$} $w]} continue
            if {![file exists [file join $dir $w]]} { so_die "deck $d: missing deck file [file join $dir $w] (named by the command: $c)" }
        }
        foreach n [dict get $rec need] {
            set p [file join $dir [so_path $n]]
            if {![file exists $p]} { so_die "deck $d: missing deck file $p (kit(drc,deck,$d) need)" }
        }
        lappend jobs [list $d $cmd $rec [string map $map [dict get $rec report]]]
    }
    so_gds_probe $gds $top $run
    set t0 [clock milliseconds]
    set i 0
    set reports {}
    foreach j $jobs {
        lassign $j d cmd rec rep
        set log [file join $run klayout[expr {$i ? $i : {}}].log]
        incr i
        lassign [so_exec $dir $log $cmd] rc out
        set bad [so_log_errors $out $err $allow]
        set rcs [dict get $rec rc]
        if {![dict exists $rcs $rc]} {
            so_die "deck $d: exit code $rc[expr {[llength $bad] ? ": [join [lrange $bad 0 2] { | }]" : {}}] (see $log)"
        }
        if {[llength $bad]} { so_die "deck $d: error line in its log $log: [join [lrange $bad 0 2] { | }]" }
        foreach re [dict get $rec log] {
            set re [string map [list %REPORT% [so_re_quote $rep]] $re]
            if {![regexp -line -- $re $out]} { so_die "deck $d: its log $log lacks a line /$re/ (a part of the deck did not run)" }
        }
        set counts [so_lyrdb_check $rep $top $rec "deck $d"]
        set n 0
        dict for {- k} $counts { incr n $k }
        switch -- [dict get $rcs $rc] {
            any {}
            clean { if {$n} { so_die "deck $d: exit code $rc says clean, its report $rep holds $n item(s)" } }
            items { if {!$n} { so_die "deck $d: exit code $rc says violations, its report $rep holds none" } }
            default { so_die "kit(drc,deck,$d): exit code $rc means '[dict get $rcs $rc]', not any|clean|items" }
        }
        lappend reports [list $rep $counts]
    }
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set mine [lmap r $reports {file normalize [lindex $r 0]}]
    foreach f [glob -nocomplain -directory $run *.lyrdb] {
        if {[file normalize $f] ni $mine} { so_die "report $f in the run folder is no command's own report (kit(drc,deck,*) report): a deck part whose report was not merged?" }
    }
    return [list $reports $dt]
}

# The lines of a log that are errors: match err and not allow.
proc so_log_errors {out err allow} {
    set bad {}
    foreach l [split $out \n] {
        if {[regexp -- $err $l] && ($allow eq "" || ![regexp -- $allow $l])} { lappend bad [string trim $l] }
    }
    return $bad
}

# A string as a regular expression that matches it literally.
proc so_re_quote {s} { regsub -all {[][{}()*+?.\\^$|]} $s {\\&} }

# A KLayout report database held against its deck record rec (kits/<kit>_drc.tcl): it must
# exist, be whole (an XML declaration, one <report-database> closed at the very end: a report
# cut short fails), name top as its top cell, hold its <categories>, <cells> and <items>
# sections in that order, name at least rec's 'cats' categories and each of its 'names', and
# every <item> must be read whole with a category the report names. what names the deck in a
# failure. Returns the items per category: a dict holding every category the report names.
proc so_lyrdb_check {f top rec what} {
    if {![file exists $f]} { so_die "$what: no report $f (the command did not write it)" }
    if {[file size $f] == 0} { so_die "$what: report $f is empty (0 bytes)" }
    set fh [open $f]; fconfigure $fh -encoding utf-8; set x [string trim [read $fh]]; close $fh
    if {![regexp {^<\?xml[^>]*\?>\s*<report-database>} $x]} { so_die "$what: report $f is not a KLayout report database (no <report-database> after the XML declaration)" }
    if {![string match *</report-database> $x] || [regexp -all {<report-database>} $x] != 1} { so_die "$what: report $f is cut short or garbled (it does not end with its one </report-database>)" }
    if {![regexp {<top-cell>([^<]*)</top-cell>} $x -> rtop]} { so_die "$what: report $f names no top cell" }
    if {$rtop ne $top} { so_die "$what: report $f is of top cell '$rtop', not $top" }
    set ic [string first "<categories" $x]; set il [string first "<cells" $x]; set ii [string first "<items" $x]
    if {$ic < 0 || $il < 0 || $ii < 0 || !($ic < $il && $il < $ii)} {
        so_die "$what: report $f lacks its <categories>, <cells> or <items> section"
    }
    set names {}
    foreach {- n} [regexp -all -inline {<name>([^<]*)</name>} [string range $x $ic $il]] { lappend names $n }
    set names [lsort -unique $names]
    set want [dict get $rec cats]
    if {[llength $names] < $want} {
        so_die "$what: report $f names [llength $names] rule categories, its deck names at least $want on a clean run (kits/$::so_kit\_drc.tcl): the deck did not run whole"
    }
    foreach n [dict get $rec names] {
        if {$n ni $names} { so_die "$what: report $f does not name the rule category $n (kits/$::so_kit\_drc.tcl)" }
    }
    set counts [dict create]
    foreach n $names { dict set counts $n 0 }
    set items [string range $x $ii end]
    if {![regexp {^<items\s*/>} $items] && [string first "</items>" $items] < 0} { so_die "$what: report $f: its <items> section is not closed" }
    set nopen [regexp -all {<item>} $items]
    set blocks [regexp -all -inline {<item>(.*?)</item>} $items]
    if {$nopen != [llength $blocks] / 2} { so_die "$what: report $f: $nopen <item> opened, [expr {[llength $blocks] / 2}] read whole" }
    foreach {- body} $blocks {
        if {![regexp {<category>([^<]*)</category>} $body -> c]} { so_die "$what: report $f: an item without a category" }
        set c [regsub {^'(.*)'$} $c {\1}]
        if {$c ni $names} { so_die "$what: report $f: an item of category '$c', which the report does not name" }
        dict incr counts $c
    }
    return $counts
}

# The schematic netlist the sign-off reads: build/<kit>/netlist/cells.spice (written by
# netlist/gen.tcl; regenerated here when missing), or ::so_netlist when a script set it (lvs.tcl
# -netlist: a test's damaged copy; never regenerated: a missing copy fails).
proc so_netlist_file {} {
    if {[info exists ::so_netlist]} { return $::so_netlist }
    return [file join $::so_build netlist cells.spice]
}

# Subcircuits of the schematic netlist (so_netlist_file): dict name -> text (continuation lines
# joined). A file that cannot be read, or holds no subcircuit, fails (so_die).
proc so_subckts {} {
    set f [so_netlist_file]
    if {![info exists ::so_netlist] && ![file exists $f]} {
        if {[catch {exec tclsh [file join $::so_top netlist gen.tcl] $::so_kit $f 2>@1} err]} {
            so_die "cannot generate the netlist $f: [string trim $err]"
        }
    }
    if {[catch {open $f} fh]} { so_die "cannot read the netlist $f: $fh" }
    set text [read $fh]; close $fh
    set text [regsub -all {\n\+} $text { }]
    set subs [dict create]
    set cur ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cur]} { set body {} }
        if {$cur ne ""} { lappend body $line }
        if {$cur ne "" && [regexp -nocase {^\.ends} $line]} {
            dict set subs $cur [join $body \n]\n
            set cur ""
        }
    }
    if {![dict size $subs]} { so_die "no subcircuit in the netlist $f" }
    return $subs
}

# The cell's subcircuit and every subcircuit it calls, callees first (KLayout's reader takes
# a call of a not yet defined subcircuit for a device).
proc so_ref_netlist {cell} {
    set subs [so_subckts]
    if {![dict exists $subs $cell]} { so_die "no subckt '$cell' in [so_netlist_file]" }
    set done {}
    set walk {{name} {
        upvar subs subs done done walk walk
        if {$name in $done} return
        foreach l [split [dict get $subs $name] \n] {
            if {![regexp {^[Xx]\S*\s} $l]} continue
            set model [lindex [lsearch -all -inline -not -glob [regexp -inline -all {\S+} $l] *=*] end]
            if {[dict exists $subs $model]} { apply $walk $model }
        }
        lappend done $name
    }}
    apply $walk $cell
    # A call of one of our subcircuits with m=N (the loop filter's C1 = N mim_unit cells) becomes
    # N calls: the layout draws N cells, and not every LVS tool multiplies a subcircuit call.
    set out {}
    foreach n $done {
        set lines {}
        foreach l [split [dict get $subs $n] \n] {
            set t [regexp -inline -all {\S+} $l]
            set model [lindex [lsearch -all -inline -not -glob $t *=*] end]
            if {[regexp {^[Xx]} $l] && [dict exists $subs $model] && [regexp {(?:^|\s)m=(\d+)(?:\s|$)} $l -> m] && $m > 1} {
                set base [lsearch -all -inline -not -glob $t m=*]
                for {set i 1} {$i <= $m} {incr i} { lappend lines "[lindex $base 0]_$i [lrange $base 1 end]" }
            } else {
                lappend lines $l
            }
        }
        lappend out [join $lines \n]
    }
    return [join $out \n]
}

# Optional arguments after the two positional ones: -name value pairs.
proc so_opts {defaults} {
    array set o $defaults
    foreach {k v} [lrange $::argv 2 end] {
        if {![info exists o($k)]} { so_die "unknown option $k" }
        set o($k) $v
    }
    return [array get o]
}

# The reference netlist text (so_ref_netlist) flattened into one subcircuit 'top': every call
# of one of its subcircuits replaced by that subcircuit's devices, instance names and internal
# nets prefixed with the instance path. For the KLayout LVS: it keeps the layout's hierarchy
# where a layout cell has the name of a reference subcircuit, and a cell drawn as one piece
# from a topology that calls another (bias draws its inverters as fingers; inv is also a
# layout cell of the PLL) would then be compared against the wrong hierarchy.
proc so_flatten {text top} {
    set text [regsub -all {\n\+} $text { }]
    set subs [dict create]
    set cur ""
    foreach line [split $text \n] {
        set t [regexp -inline -all {\S+} $line]
        if {![llength $t] || [string index [lindex $t 0] 0] eq "*"} continue
        if {[string equal -nocase [lindex $t 0] .subckt]} { set cur [lindex $t 1]; dict set subs $cur ports [lrange $t 2 end]; dict set subs $cur body {}; continue }
        if {[string match -nocase .ends* [lindex $t 0]]} { set cur ""; continue }
        if {$cur ne ""} { dict set subs $cur body [concat [dict get $subs $cur body] [list $t]] }
    }
    if {![dict exists $subs $top]} { error "so_flatten: no subckt $top" }
    set walk {{name map path} {
        upvar subs subs walk walk lines lines
        foreach t [dict get $subs $name body] {
            set params [lsearch -all -inline -glob $t *=*]
            set rest [lsearch -all -inline -not -glob $t *=*]
            set model [lindex $rest end]
            set nets [lrange $rest 1 end-1]
            set mnets [lmap n $nets { expr {[dict exists $map $n] ? [dict get $map $n] : "$path$n"} }]
            if {[string toupper [string index [lindex $t 0] 0]] eq "X" && [dict exists $subs $model]} {
                set m [dict create]
                foreach p [dict get $subs $model ports] n $mnets { dict set m $p $n }
                apply $walk $model $m "$path[lindex $t 0]/"
            } else {
                set nm [lindex $t 0]
                if {$path ne ""} { set nm "[string index $nm 0]${path}[string range $nm 1 end]" }
                lappend lines [join [concat [list [string map {/ _} $nm]] $mnets [lrange $rest end end] $params]]
            }
        }
    }}
    set lines {}
    set map [dict create]
    foreach p [dict get $subs $top ports] { dict set map $p $p }
    apply $walk $top $map ""
    return ".subckt $top [dict get $subs $top ports]\n[join $lines \n]\n.ends $top\n"
}

# The items of a KLayout report database with their locations in the frame of the top cell:
# a list of {category locs}, locs one box {x1 y1 x2 y2} (um, the bounding box of the item's
# coordinates) per placement of the item's cell in top. A deep (hierarchical) run reports an
# item in the cell where it was found, with that cell's placements (<references>, possibly
# through parents) in the database's cells list. An item whose place cannot be told (no
# coordinates, or a cell without a way up to top) gets the box {} : never dropped.
proc so_lyrdb_located {f top} {
    set fh [open $f]; set x [read $fh]; close $fh
    set cs [string first "<cells>" $x]; set ce [string first "</cells>" $x]
    set refs [dict create]
    if {$cs >= 0 && $ce > $cs} {
        foreach {- body} [regexp -all -inline {<cell>(.*?)</cell>} [string range $x $cs $ce]] {
            if {![regexp {<name>([^<]*)</name>} $body -> nm]} continue
            set var ""
            regexp {<variant>([^<]*)</variant>} $body -> var
            set key [expr {$var eq "" ? $nm : "$nm:$var"}]
            set rl {}
            foreach {- r} [regexp -all -inline {<ref>(.*?)</ref>} $body] {
                if {[regexp {<parent>([^<]*)</parent>} $r -> par] && [regexp {<trans>([^<]*)</trans>} $r -> tr]} {
                    lappend rl [list $par [so_trans $tr]]
                }
            }
            dict set refs $key $rl
        }
    }
    set res {}
    set i [string first "<items>" $x]
    if {$i < 0} { return $res }
    foreach {- body} [regexp -all -inline {<item>(.*?)</item>} [string range $x $i end]] {
        set cat "?"; set cell ""
        regexp {<category>'?([^<']*)'?</category>} $body -> cat
        regexp {<cell>([^<]*)</cell>} $body -> cell
        set pts {}
        foreach {- v} [regexp -all -inline {<value>(.*?)</value>} $body] {
            foreach {- px py} [regexp -all -inline {(-?[0-9.]+(?:[eE][-+]?[0-9]+)?),(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $v] {
                lappend pts $px $py
            }
        }
        set locs {}
        if {![llength $pts]} {
            set locs [list {}]
        } else {
            foreach m [so_placements $refs $cell $top {}] {
                if {$m eq {}} { lappend locs {}; continue }
                lassign $m a b c d tx ty
                set xs {}; set ys {}
                foreach {px py} $pts {
                    lappend xs [expr {$a*$px + $b*$py + $tx}]
                    lappend ys [expr {$c*$px + $d*$py + $ty}]
                }
                lappend locs [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                    [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
            }
        }
        lappend res [list $cat $locs]
    }
    return $res
}

# Transformations (so_trans matrices) from a report-database cell into top, through its
# parents; {} for a placement that cannot be followed up to top.
proc so_placements {refs cell top seen} {
    if {$cell eq $top || $cell eq ""} { return [list {1 0 0 1 0 0}] }
    if {![dict exists $refs $cell] || ![llength [dict get $refs $cell]] || $cell in $seen} { return [list {}] }
    set out {}
    foreach r [dict get $refs $cell] {
        lassign $r par m
        foreach pm [so_placements $refs $par $top [concat $seen [list $cell]]] {
            lappend out [expr {$pm eq {} ? {} : [so_trans_mul $pm $m]}]
        }
    }
    return $out
}

# A KLayout transformation string ("r90 *1.5 10,-2.5", "m45 0,0", ...) as a matrix
# {a b c d tx ty}: x' = a x + b y + tx, y' = c x + d y + ty.
proc so_trans {s} {
    set rot r0; set mag 1.0; set tx 0.0; set ty 0.0
    foreach t [split [string trim $s]] {
        if {[regexp {^([rm])(\d+)$} $t]} { set rot $t
        } elseif {[regexp {^\*(.+)$} $t -> mag]} {
        } elseif {[regexp {^(-?[0-9.eE+-]+),(-?[0-9.eE+-]+)$} $t -> tx ty]} {
        }
    }
    set ang [expr {[string range $rot 1 end] * acos(-1) / 180.0}]
    if {[string index $rot 0] eq "r"} {
        set co [expr {round(cos($ang))}]; set si [expr {round(sin($ang))}]
        return [list [expr {$mag*$co}] [expr {-$mag*$si}] [expr {$mag*$si}] [expr {$mag*$co}] $tx $ty]
    }
    # mirror at the axis at angle a: (x,y) -> (x cos2a + y sin2a, x sin2a - y cos2a)
    set co [expr {round(cos(2*$ang))}]; set si [expr {round(sin(2*$ang))}]
    return [list [expr {$mag*$co}] [expr {$mag*$si}] [expr {$mag*$si}] [expr {-$mag*$co}] $tx $ty]
}
# m2 then m1 (m1 after m2).
proc so_trans_mul {m1 m2} {
    lassign $m1 a b c d e f
    lassign $m2 p q r s t u
    list [expr {$a*$p + $b*$r}] [expr {$a*$q + $b*$s}] [expr {$c*$p + $d*$r}] [expr {$c*$q + $d*$s}] \
        [expr {$a*$t + $b*$u + $e}] [expr {$c*$t + $d*$u + $f}]
}

# Attribution of located report items (so_lyrdb_located) to placed cells: boxes is a dict
# cell -> {x1 y1 x2 y2} (um); an item placement belongs to the cell whose box grown by margin
# holds it whole. Returns {counts stray}: counts a dict cell -> {category n ...} (every cell
# present), stray a list category loc ... of the placements that fall in no box.
proc so_attribute {items boxes margin} {
    set counts [dict create]
    foreach c [dict keys $boxes] { dict set counts $c [dict create] }
    set stray {}
    foreach it $items {
        lassign $it cat locs
        foreach loc $locs {
            lassign $loc ix1 iy1 ix2 iy2
            set owner ""
            if {[llength $loc] == 4} {
                dict for {c b} $boxes {
                    lassign $b x1 y1 x2 y2
                    if {$ix1 >= $x1 - $margin && $iy1 >= $y1 - $margin && $ix2 <= $x2 + $margin && $iy2 <= $y2 + $margin} {
                        set owner $c; break
                    }
                }
            }
            if {$owner eq ""} {
                lappend stray $cat $loc
            } else {
                set d [dict get $counts $owner]; dict incr d $cat; dict set counts $owner $d
            }
        }
    }
    return [list $counts $stray]
}

# ---- planted size faults (signoff/faults/make.tcl, pll.tcl: sent into their Magic scripts)

# A MOS parameter v0 (um) moved by whole steps of the generator grid gg around the LVS setup's
# relative tolerance tol (kit(ana,gen_grid), kit(lvs,mos_tol)), rounded to the 5 nm grid:
#   over / under         the smallest number of steps past the tolerance, larger / smaller
#   inside / inside_under  the largest number of steps within it, larger / smaller (no step where
#                        the tolerance is narrower than one: the value is left as it was)
#   <number>             v0 times it (e.g. 1.1: a gross mis-sizing)
proc so_size_step {v0 mode tol gg} {
    set past [expr {floor($tol * $v0 / $gg + 1e-9) + 1}]
    set in [expr {max(0, ceil($tol * $v0 / $gg - 1e-9) - 1)}]
    switch -- $mode {
        over         { set v [expr {$v0 + $past * $gg}] }
        under        { set v [expr {$v0 - $past * $gg}] }
        inside       { set v [expr {$v0 + $in * $gg}] }
        inside_under { set v [expr {$v0 - $in * $gg}] }
        default {
            if {![string is double -strict $mode]} { error "size: over|under|inside|inside_under or a factor, not '$mode'" }
            set v [expr {$v0 * $mode}]
        }
    }
    set v [expr {round($v * 200.0) / 200.0}]
    if {$v <= 0} { error "size: $mode of $v0 leaves no device" }
    return $v
}

# ---- LVS verdicts (signoff/lvs.tcl; held by tests/lvs_gate_cases.tcl on planted reports)

# Port list of subcircuit 'name' in a SPICE text (continuation lines joined); an error when the
# text does not define it.
proc so_subckt_ports {text name} {
    set text [regsub -all {\n\+} $text { }]
    foreach line [split $text \n] {
        set t [regexp -inline -all {\S+} $line]
        if {[string equal -nocase [lindex $t 0] .subckt] && [string equal -nocase [lindex $t 1] $name]} {
            return [lsearch -all -inline -not -glob [lrange $t 2 end] *=*]
        }
    }
    error "no .subckt $name"
}

# The port order is part of a cell's interface: every bench and every netlist that instantiates
# the cell connects by position, while both LVS tools pair the pins by name (a swap passes them).
# Compares the schematic's port list with the layout's (SPICE names: case-insensitive) and
# returns the problems, each naming its ports; {} when the two lists are the same.
proc so_port_compare {sch lay} {
    set s [lmap p $sch {string tolower $p}]
    set l [lmap p $lay {string tolower $p}]
    set out {}
    foreach {side lst} [list schematic $s layout $l] {
        set dup {}
        foreach p [lsort -unique $lst] { if {[llength [lsearch -all -exact $lst $p]] > 1} { lappend dup $p } }
        if {[llength $dup]} { lappend out "port listed twice in the $side: [join $dup { }]" }
    }
    if {![llength $s]} { lappend out "no port in the schematic" }
    if {![llength $l]} { lappend out "no port in the layout" }
    set miss [lmap p [lsort -unique $s] {expr {$p in $l ? [continue] : $p}}]
    set extra [lmap p [lsort -unique $l] {expr {$p in $s ? [continue] : $p}}]
    if {[llength $miss]} { lappend out "port of the schematic missing in the layout: [join $miss { }]" }
    if {[llength $extra]} { lappend out "port of the layout missing in the schematic: [join $extra { }]" }
    if {![llength $out] && $s ne $l} {
        set d {}
        for {set i 0} {$i < [llength $s]} {incr i} {
            if {[lindex $s $i] ne [lindex $l $i]} { lappend d "position [expr {$i+1}]: schematic [lindex $s $i], layout [lindex $l $i]" }
        }
        lappend out "port order differs from the schematic at [join $d {; }]"
    }
    return $out
}

# netgen's verdict on the top cell 'cell', read from its report text. netgen writes
# "Final result:" once, after the top cell (every subcell is compared, matched or flattened,
# before it), followed by its verdict: "Circuits match uniquely." or a failure ("Netlists do not
# match.", "Top level cell failed pin matching.", "Subcell(s) failed matching.", "... with port
# errors", "Property errors were found.", the cells with property errors). "Circuits match
# uniquely." also appears earlier, for cells compared on the way: it is no verdict there.
# Returns {ok detail}: ok 1 only when the report compared 'cell' on both sides, holds exactly one
# final result, that result is "Circuits match uniquely." and nothing after it reports an error.
proc so_netgen_verdict {txt cell} {
    set n [regexp -all -line {^Final result:} $txt]
    if {$n == 0} { return [list 0 "no final result in the report"] }
    if {$n > 1} { return [list 0 "$n final results in the report (one run, one top cell expected)"] }
    set c [regsub -all {[][\\.*+?(){}^$|]} $cell {\\&}]
    if {![regexp -line "^Circuit 1: +$c *\\|Circuit 2: +$c\\s*$" $txt]} {
        return [list 0 "the report never compares cell $cell on both sides"]
    }
    regexp -line {^Final result:(.*)$} $txt -> first
    set fin [string range $txt [string first "Final result:" $txt] end]
    set first [string trim $first]
    set rest [string trim [string range $fin [string length "Final result:"] end]]
    set lines [lmap l [split $rest \n] {expr {[string trim $l] in {{} .} ? [continue] : [regsub -all {\s+} [string trim $l] { }]}}]
    if {$first eq "Circuits match uniquely." && [llength $lines] == 1} { return [list 1 "circuits match uniquely"] }
    return [list 0 [join $lines " "]]
}
