# Provenance of a measured result: the inputs that made it and one hash over them.
# A result (<bench>.meas) carries a header written by bench/run.tcl:
#   # result kit=<kit> corner=<corner> view=<schematic|extracted> bench=<bench> mode=<short|full>
#   # inputs sha256=<hash of every input below>
#   # made <time> commit=<git HEAD>[+dirty] sim=<simulator version> seconds=<run time>
# The inputs of a bench at a kit, corner, view and mode (prov_inputs): the bench deck, the
# runner and its reduction procedure (check/reduce.tcl), the netlist generator, the netlist cells the deck instantiates (transitively, from
# netlist/cells/<cell>.sp), the kit table and the hand analysis (they size every cell), the
# inputs of every bench it 'uses' (its figures come in as parameters), for the extracted view
# the layout and extraction scripts that made the extracted netlist, the kit's simulator set-up
# file (and for the extracted view the kit's Magic set-up: magicrc, technology files, device
# generators), and the simulator's version (prov_tool). A result whose recorded hash differs from the
# one computed from today's files is stale (prov_state).
# Usage: source check/prov.tcl
# SHA-256 by coreutils' sha256sum: the same digest as tcllib's sha256 (which hashes the same
# bytes), about ten times faster on the few-kilobyte input lists (the unmet list hashes every
# result of the PVT matrix: over a thousand). A missing or failing sha256sum is an error, never
# an empty hash.
proc prov_sha {text} {
    set out [exec sha256sum << $text]
    if {![regexp {^([0-9a-f]{64})\s} $out -> h]} { error "prov: sha256sum gave '$out'" }
    return $h
}
proc prov_sha_file {f} {
    set out [exec sha256sum -- $f]
    if {![regexp {^([0-9a-f]{64})\s} $out -> h]} { error "prov: sha256sum $f gave '$out'" }
    return $h
}
set ::prov_top [file normalize [file join [file dirname [info script]] ..]]

# Version lines of the tools a view depends on, asked once per process (a missing tool gives
# 'none', so the hash changes when it is installed rather than failing here).
proc prov_tool {name} {
    if {[info exists ::prov_toolv($name)]} { return $::prov_toolv($name) }
    switch $name {
        ngspice { set cmd {ngspice -v}; set re {ngspice-(\d\S*)} }
        magic   { set cmd {magic --version}; set re {(\d+\.\d+\.\d+)} }
        default { error "prov_tool: unknown tool $name" }
    }
    set v none
    catch {exec {*}$cmd </dev/null 2>@1} out
    if {[regexp -- $re $out -> ver]} { set v "$name-$ver" }
    set ::prov_toolv($name) $v
    return $v
}

# Subcircuits a SPICE text instantiates: the last token of an X line that is not a parameter.
proc prov_instances {text} {
    set text [regsub -all {\n\+} $text { }]
    set subs {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*x} $line]} continue
        set toks [lmap t [regexp -inline -all {\S+} $line] {expr {[string match *=* $t] ? [continue] : $t}}]
        if {[llength $toks] >= 2} { lappend subs [string tolower [lindex $toks end]] }
    }
    lsort -unique $subs
}

# netlist/cells files reached from a SPICE text, transitively (one cell a file, named as it).
proc prov_cells {text} {
    set cells {}
    set todo [prov_instances $text]
    while {[llength $todo]} {
        set todo [lassign $todo c]
        if {$c in $cells} continue
        set f [file join $::prov_top netlist cells $c.sp]
        if {![file exists $f]} continue
        lappend cells $c
        set fh [open $f]; set t [read $fh]; close $fh
        lappend todo {*}[prov_instances $t]
    }
    lsort $cells
}

# The benches a deck 'uses' (its '*@ uses' lines).
proc prov_uses {deck} {
    set fh [open $deck]; set t [read $fh]; close $fh
    set uses {}
    foreach line [split $t \n] { if {[regexp {^\*@\s+uses\s+(.*)$} $line -> b]} { lappend uses {*}$b } }
    return $uses
}

# Input files (relative to the repository) of <bench> for <kit> and <view>.
proc prov_inputs {kit bench view {seen {}}} {
    # the same inputs for every corner: read once per process
    set key [list $kit $bench $view $seen]
    if {[info exists ::prov_inp($key)]} { return $::prov_inp($key) }
    set ::prov_inp($key) [prov_inputs_read $kit $bench $view $seen]
}
proc prov_inputs_read {kit bench view seen} {
    set deck [file join $::prov_top bench $bench.spice]
    if {![file exists $deck]} { error "prov: no bench $deck" }
    set fh [open $deck]; set text [read $fh]; close $fh
    set files [list bench/$bench.spice bench/run.tcl check/reduce.tcl netlist/gen.tcl kits/kit.tcl kits/$kit.tcl analysis/pll.tcl]
    foreach c [prov_cells $text] { lappend files netlist/cells/$c.sp }
    if {$view eq "extracted"} {
        foreach pat {layout/*.tcl layout/cells/*.tcl layout/$kit/*.tcl signoff/pex.tcl signoff/lib.tcl signoff/gds.tcl} {
            foreach f [glob -nocomplain -directory $::prov_top [subst $pat]] {
                lappend files [string range $f [string length $::prov_top/] end]
            }
        }
    }
    lappend seen $bench
    foreach u [prov_uses $deck] {
        if {$u in $seen} continue
        lappend files {*}[prov_inputs $kit $u schematic $seen]
    }
    lsort -unique $files
}

# A file's hash, read once per process (every result of a kit hashes the same runner, kit table
# and cells again).
proc prov_file_hash {f} {
    if {![info exists ::prov_fhash($f)]} {
        set ::prov_fhash($f) [prov_sha_file $f]
    }
    return $::prov_fhash($f)
}

# The hash that stamps a result: every input file's own hash, the kit's simulator set-up file,
# the mode, and the tools' versions.
# A kit table's path with $PDK_ROOT expanded, for the hash. Without PDK_ROOT the set-up cannot
# be found, and a hash without it would pass for one with it: refused, naming what it was for.
proc prov_kit_path {path what} {
    if {![info exists ::env(PDK_ROOT)]} { error "prov: PDK_ROOT is not set: the kit's $what $path cannot be hashed" }
    string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $path
}

proc prov_hash {kit corner bench view mode} {
    prov_sha [prov_hash_text $kit $corner $bench $view $mode]
}
# The text prov_hash digests (one line per input).
proc prov_hash_text {kit corner bench view mode} {
    set lines [list "kit $kit" "corner $corner" "bench $bench" "view $view" "mode $mode" [prov_tool ngspice]]
    if {$view eq "extracted"} { lappend lines [prov_tool magic] }
    foreach f [prov_inputs $kit $bench $view] {
        set p [file join $::prov_top $f]
        lappend lines "$f [expr {[file exists $p] ? [prov_file_hash $p] : {missing}}]"
    }
    # the kit's own simulator set-up (its model paths), where the kit table points (read from
    # the table's text: loading the kit here would replace the caller's kit arrays)
    set kf [file join $::prov_top kits $kit.tcl]
    if {[file exists $kf]} {
        set fh [open $kf]; set kt [read $fh]; close $fh
        # (a set-up file not there is hashed as 'missing'; no PDK_ROOT: prov_kit_path refuses)
        if {[regexp {set kit\(spiceinit\)\s+\{([^\}]*)\}} $kt -> si]} {
            set si [prov_kit_path $si "simulator set-up"]
            lappend lines "spiceinit [expr {[file exists $si] ? [prov_file_hash $si] : {missing}}]"
        }
        # the extracted view: the kit's Magic set-up the extraction ran with (its magicrc and, in
        # the magicrc's folder, the technology files with the extraction rules and the device
        # generators the layouts are drawn with), which the Magic version alone does not pin
        if {$view eq "extracted" && [regexp {set kit\(magicrc\)\s+\{([^\}]*)\}} $kt -> mrc]} {
            set mrc [prov_kit_path $mrc "Magic set-up"]
            lappend lines "magicrc [expr {[file exists $mrc] ? [prov_file_hash $mrc] : {missing}}]"
            foreach f [lsort [glob -nocomplain -directory [file dirname $mrc] *.tech *.tcl]] {
                lappend lines "magic [file tail $f] [prov_file_hash $f]"
            }
        }
    }
    join $lines \n
}

# Header of a result file as a dict (keys of its '# result', '# inputs', '# made' lines).
proc prov_header {file} {
    set h [dict create]
    set fh [open $file]; set t [read $fh]; close $fh
    foreach line [split $t \n] {
        if {![regexp {^#\s*(result|inputs|made)\s+(.*)$} $line -> key rest]} continue
        foreach tok [regexp -inline -all {\S+} $rest] {
            if {[regexp {^([a-z0-9]+)=(.*)$} $tok -> k v]} { dict set h $k $v }
        }
        if {$key eq "made"} { dict set h time [lindex $rest 0] }
    }
    return $h
}

# The '# made' line of a new result: time, commit (+dirty with uncommitted changes to tracked
# files), simulator and, for a bench, its run time.
proc prov_made {{seconds {}}} {
    set commit none
    if {![catch {exec git -C $::prov_top rev-parse --short=12 HEAD 2>/dev/null} c]} {
        set commit $c
        if {![catch {exec git -C $::prov_top status --porcelain --untracked-files=no 2>/dev/null} st] && $st ne ""} {
            append commit +dirty
        }
    }
    set line "# made [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1] commit=$commit sim=[prov_tool ngspice]"
    if {$seconds ne {}} { append line " seconds=$seconds" }
    return $line
}

# The header lines run.tcl writes on top of a new result (hash: computed before the run, so
# that a file edited while the simulator runs makes the result stale, not the stamp wrong).
proc prov_stamp {kit corner bench view mode seconds {hash {}}} {
    if {$hash eq {}} { set hash [prov_hash $kit $corner $bench $view $mode] }
    return [join [list \
        "# result kit=$kit corner=$corner view=$view bench=$bench mode=$mode" \
        "# inputs sha256=$hash" [prov_made $seconds]] \n]
}

# A planted netlist fault's result (bench/faults/run.tcl): the inputs of the benches it runs
# (schematic view, at tt), the fault's own scripts, the checker, and the spec rows it is held
# against (their entries in spec/spec.tcl, not the whole file).
proc prov_fault_hash {kit fault benches rows mode} {
    set lines [list "kit $kit" "fault $fault" "mode $mode"]
    foreach b $benches { lappend lines "$b [prov_hash $kit tt $b schematic $mode]" }
    foreach f {bench/faults/run.tcl bench/faults/netlist_fault.tcl check/check.tcl} {
        lappend lines "$f [prov_file_hash [file join $::prov_top $f]]"
    }
    # the spec read in an interpreter of its own (the caller's spec array stays as it is)
    set i [interp create]
    $i eval [list source [file join $::prov_top spec spec.tcl]]
    foreach r $rows {
        lappend lines "row $r [expr {[$i eval [list info exists spec($r)]] ? [list [string trim [$i eval [list set spec($r)]]]] : {missing}}]"
    }
    interp delete $i
    prov_sha [join $lines \n]
}
proc prov_fault_stamp {kit fault benches rows mode hash} {
    return [join [list \
        "# result kit=$kit fault=$fault benches=[join $benches ,] rows=[join $rows ,] mode=$mode" \
        "# inputs sha256=$hash" [prov_made]] \n]
}

# State of a result file: fresh | stale | unstamped | missing, and 'foreign' when a view is
# asked for and the result is stamped with another (a fault's netlist in a pex folder). Judged
# once per file and process.
proc prov_state {file {view {}}} {
    if {![info exists ::prov_st($file)]} { set ::prov_st($file) [prov_judge $file] }
    lassign $::prov_st($file) s v
    if {$view ne {} && $s in {fresh stale} && $v ne $view} { return foreign }
    return $s
}
# The states of many result files at once (check/unmet.tcl, check/pvt.tcl: a thousand results of
# the PVT matrix): the same judgement as prov_state, with every bench result's input text
# digested by one sha256sum run instead of one each. Files already judged, missing, unstamped or
# of a netlist fault are left to prov_state.
proc prov_prefetch {files} {
    set todo {}
    foreach f $files {
        if {[info exists ::prov_st($f)] || ![file exists $f]} continue
        set h [prov_header $f]
        if {[dict exists $h fault]} continue
        set ok 1
        foreach k {kit corner bench view mode sha256} { if {![dict exists $h $k]} { set ok 0 } }
        if {!$ok} continue
        if {[catch {prov_hash_text [dict get $h kit] [dict get $h corner] [dict get $h bench] [dict get $h view] [dict get $h mode]} text]} continue
        lappend todo $f $h $text
    }
    if {![llength $todo]} return
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] prov.[pid].[clock clicks]]
    file mkdir $dir
    set paths {}; set i 0
    foreach {f h text} $todo {
        set p [file join $dir $i]; incr i
        set fh [open $p wb]; puts -nonewline $fh $text; close $fh
        lappend paths $p
    }
    set out [exec sha256sum -- {*}$paths]
    file delete -force $dir
    set sums {}
    foreach line [split $out \n] {
        if {[regexp {^([0-9a-f]{64})\s+\*?(\S+)$} $line -> sum p]} { dict set sums $p $sum }
    }
    foreach {f h text} $todo p $paths {
        if {![dict exists $sums $p]} { error "prov_prefetch: sha256sum gave no digest for $p" }
        set ::prov_st($f) [list [expr {[dict get $sums $p] eq [dict get $h sha256] ? "fresh" : "stale"}] [dict get $h view]]
    }
}
# {state view} of a result file, its hash recomputed from today's inputs.
proc prov_judge {file} {
    if {![file exists $file]} { return missing }
    set h [prov_header $file]
    if {[dict exists $h fault]} {
        foreach k {kit benches rows mode sha256} { if {![dict exists $h $k]} { return unstamped } }
        set now [prov_fault_hash [dict get $h kit] [dict get $h fault] [split [dict get $h benches] ,] [split [dict get $h rows] ,] [dict get $h mode]]
        return [list [expr {$now eq [dict get $h sha256] ? "fresh" : "stale"}] fault]
    }
    foreach k {kit corner bench view mode sha256} { if {![dict exists $h $k]} { return unstamped } }
    set now [prov_hash [dict get $h kit] [dict get $h corner] [dict get $h bench] [dict get $h view] [dict get $h mode]]
    list [expr {$now eq [dict get $h sha256] ? "fresh" : "stale"}] [dict get $h view]
}

# Scratch benches (bench/zz*, git-ignored: a designer's try-outs) are never results: neither
# kept by make results nor printed in a datasheet.
proc prov_scratch {bench} { string match zz* $bench }

# Where a run leaves its results of a kit, corner and view under a build folder: the short
# forms, then the full forms (build/full/; the extracted view under pex/ in both).
proc prov_build_dirs {build kit corner view} {
    set sub [expr {$view eq "extracted" ? [list pex $kit $corner] : [list $kit $corner]}]
    list [file join $build {*}$sub] [file join $build full {*}$sub]
}
# A committed result's place: results/<kit>/<corner>/<view>/<bench>.meas.
proc prov_result_file {results kit corner view bench} {
    file join $results $kit $corner $view $bench.meas
}

# A path relative to the repository where it lies inside it, as given elsewhere.
proc prov_rel {f} {
    expr {[string first $::prov_top/ $f] == 0 ? [string range $f [string length $::prov_top/] end] : $f}
}
