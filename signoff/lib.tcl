# Shared helpers of the sign-off scripts (drc.tcl, lvs.tcl, pex.tcl, faults/make.tcl).
# Everything kit-specific comes from the kit table (kits/<kit>.tcl); outputs go to build/<kit>/.
set ::so_top [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $::so_top kits kit.tcl]

# Loads the kit and sets the standard paths for a cell (check 0: the cell need not exist yet).
proc so_init {kitname cell {check 1}} {
    global kit
    load_kit $kitname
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

# Expands $PDK_ROOT and any other $NAME from the environment in a kit string.
proc so_path {s} {
    global env
    while {[regexp {\$([A-Za-z_][A-Za-z0-9_]*)} $s -> v]} {
        if {![info exists env($v)]} { so_die "environment variable $v is not set" }
        set s [string map [list \$$v $env($v)] $s]
    }
    return $s
}

# Runs a command list in a directory, output to a log file; returns {rc output}.
proc so_exec {dir log cmd} {
    set here [pwd]
    cd $dir
    set rc [catch {exec {*}$cmd >& $log} err]
    cd $here
    set fh [open $log]; set out [read $fh]; close $fh
    if {$rc && ![string match "*CHILDSTATUS*" $::errorCode] && ![string match "*child process exited*" $err]} {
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

# Magic DRC count of the cell, checked flat (layout/common.tcl lay_drc_count).
proc so_magic_drc {dir} {
    set out [so_magic $dir magic_drc {
        load $::so_cell
        puts "SO_MAGIC_DRC [lay_drc_count $::so_cell]"
    }]
    if {![regexp -line {^SO_MAGIC_DRC (\d+)} $out -> n]} { so_die "no Magic DRC count (see $dir)" }
    set rules [regexp -all -inline -line {^  magic DRC: .*$} $out]
    return [list $n $rules]
}

# Runs the kit's KLayout DRC commands (cmds, each with %GDS% %CELL% %RUN% filled in) on
# build/<kit>/layout/<top>.gds in the run folder run, logs klayout.log, klayout1.log, ...
# Returns the report databases written there (.lyrdb) and the run time (s):  {dbs dt}.
proc so_klayout_drc {run top cmds} {
    global kit
    set gds [file join $::so_laydir $top.gds]
    if {![file exists $gds]} { so_die "no $gds" }
    set dir [expr {$kit(drc,dir) eq "" ? $run : [so_path $kit(drc,dir)]}]
    set t0 [clock milliseconds]
    set i 0
    foreach c $cmds {
        set cmd [string map [list %GDS% $gds %CELL% $top %RUN% $run] [so_path $c]]
        so_exec $dir [file join $run klayout[expr {$i ? $i : {}}].log] $cmd
        incr i
    }
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set dbs [glob -nocomplain -directory $run *.lyrdb]
    if {![llength $dbs]} { so_die "KLayout wrote no report database (see $run/klayout.log)" }
    return [list $dbs $dt]
}

# Counts the items of a KLayout report database per category: returns a dict cat -> n.
# (Tcl reads the XML directly: <item> ... <category>'name'</category> ... </item>.)
proc so_lyrdb_count {f} {
    set fh [open $f]; set x [read $fh]; close $fh
    set res [dict create]
    set i [string first "<items>" $x]
    if {$i < 0} { return $res }
    foreach {- body} [regexp -all -inline {<item>(.*?)</item>} [string range $x $i end]] {
        set cat "?"
        regexp {<category>'?([^<']*)'?</category>} $body -> cat
        dict incr res $cat
    }
    return $res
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
