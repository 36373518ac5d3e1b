# Shared helpers of the sign-off scripts (drc.tcl, lvs.tcl, pex.tcl, faults/make.tcl).
# Everything kit-specific comes from the kit table (kits/<kit>.tcl); outputs go to build/<kit>/.
set ::so_top [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $::so_top kits kit.tcl]

# Loads the kit and sets the standard paths for a cell.
proc so_init {kitname cell} {
    global kit
    load_kit $kitname
    set ::so_kit $kitname
    set ::so_cell $cell
    set ::so_build [file join $::so_top build $kitname]
    set ::so_laydir [file join $::so_build layout]
    foreach ext {mag gds} {
        set f [file join $::so_laydir $cell.$ext]
        if {![file exists $f]} { so_die "no $f (draw the cell first: layout/$kitname/<cell>.tcl)" }
    }
}

proc so_die {msg} { puts stderr "[file tail $::argv0]: $msg"; exit 2 }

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

# Subcircuits of the kit netlist build/<kit>/netlist/cells.spice (written by netlist/gen.tcl;
# regenerated here when missing): dict name -> text (continuation lines joined).
proc so_subckts {} {
    set f [file join $::so_build netlist cells.spice]
    if {![file exists $f]} {
        exec tclsh [file join $::so_top netlist gen.tcl] $::so_kit $f
    }
    set fh [open $f]; set text [read $fh]; close $fh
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
    return $subs
}

# The cell's subcircuit and every subcircuit it calls, callees first (KLayout's reader takes
# a call of a not yet defined subcircuit for a device).
proc so_ref_netlist {cell} {
    set subs [so_subckts]
    if {![dict exists $subs $cell]} { so_die "no subckt '$cell' in build/$::so_kit/netlist/cells.spice" }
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
