#!/usr/bin/env tclsh
# Documents are cited by title (or a short form defined once) and section or figure, never by
# file name or number. Scans every tracked text file (git ls-files) for:
#   numbered copy   a numbered copy's name (<3 digits>_<hex>), or the folder docs/references
#                   that held them
#   file name       the file name of a document in ../shared/references (its .txt name, with or
#                   without the extension)
#   bare paper      the word 'paper' not preceded by a short form: 'wide-band clock generator
#                   paper' or 'digital PLL paper' (the README defines both)
#   number          a numbered citation: '[<n>]' in a markdown file, 'ref #<n>'
# and fails on any hit, naming file and line. Planted lines of each kind must be caught and a
# control line with the short form must not. The reference folder or git missing fails.
# Usage: tclsh tests/cite_cases.tcl
set top [file normalize [file join [file dirname [info script]] ..]]
set refdir [file normalize [file join $top .. shared references]]
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS cite case $name" } else { incr ::nfail; puts "FAIL cite case $name: $msg" }
}
# the documents' file names, from the folder that holds them
set docnames {}
foreach f [glob -nocomplain -directory $refdir *] {
    if {[file tail $f] eq "INDEX.md"} continue
    lappend docnames [file tail $f] [file rootname [file tail $f]]
}
ok reference_folder [expr {[llength $docnames] >= 4}] "no documents under $refdir (CI runs with ../shared beside the clone)"

# Problems of one file's text (name: its repository path).
proc scan_text {name text} {
    set p {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set where "$name:$n"
        if {[regexp {\m[0-9]{3}_[0-9a-f]{6,}} $line m]} { lappend p "$where: numbered copy '$m'" }
        if {[string first docs/references $line] >= 0} { lappend p "$where: the numbered copies' folder docs/references" }
        foreach d $::docnames {
            if {[string first $d $line] >= 0} { lappend p "$where: document cited by file name '$d'"; break }
        }
        foreach {s e} [join [regexp -all -inline -indices -nocase {\mpapers?\M} $line]] {
            set before [string range $line [expr {max(0, $s - 26)}] [expr {$s - 1}]]
            if {![regexp -nocase {(wide-band clock generator|digital PLL)[ -]$} $before]} {
                lappend p "$where: 'paper' without its short form: [string trim $line]"
            }
        }
        if {[string match *.md $name] && [regexp {\[[0-9]+\]} $line m]} { lappend p "$where: numbered citation '$m'" }
        if {[regexp -nocase {\mref(erence)?\.? ?#[0-9]+} $line m]} { lappend p "$where: numbered citation '$m'" }
    }
    return $p
}

# ---- the tracked files
if {[catch {exec git -C $top ls-files} files]} {
    ok tracked_files 0 "git ls-files failed: $files"
} else {
    set probs {}; set nfiles 0
    foreach f [split $files \n] {
        # binary views, the committed figures and the copied fixtures carry no prose
        if {[regexp {\.(png|gds|meas|fault)$} $f] || [string match tests/fixtures/* $f] || $f eq "tests/cite_cases.tcl"} continue
        set path [file join $top $f]
        if {![file exists $path]} { lappend probs "$f: tracked, but not on disk (not read)"; continue }
        set fh [open $path]; set t [read $fh]; close $fh
        incr nfiles
        lappend probs {*}[scan_text $f $t]
    }
    ok tracked_files [expr {$nfiles > 100 && ![llength $probs]}] "$nfiles files; [llength $probs] citation problem(s):\n  [join $probs "\n  "]"
}

# ---- planted lines: each must be caught, the control must not
# (the numbered names and the document's file name are made here, so that no such name stands
# in this file: a made-up number-and-hex name, and the first document name of the folder)
set numbered "[format %03d 0]_[string repeat 0f 8]"
set docname [expr {[llength $docnames] ? [lindex $docnames 1] : "no-document"}]
set planted [list \
    numbered_copy  docs/x.md   "as in docs/references/$numbered.txt, figure 2" \
    numbered_name  docs/x.md   "the PFD of [format %03d 1]_[string repeat a5 8]" \
    file_name      docs/x.md   "see $docname, section 2.1"]
lappend planted {*}{
    bare_paper     netlist/x.sp {* after the paper's figure 14}
    bare_papers    docs/x.md   {both papers agree}
    number_md      docs/x.md   {the VIC of [1] is more linear}
    number_ref     bench/x.tcl {# as in ref #2}
}
foreach {case name line} $planted {
    ok planted_$case [expr {[llength [scan_text $name $line]] > 0}] "'$line' not caught"
}
set control "* after the wide-band clock generator paper, section 2.4 and figure 14; see the digital PLL paper, Fig. 3"
ok control [expr {![llength [scan_text docs/x.md $control]]}] "a citation by short form was flagged: [scan_text docs/x.md $control]"

puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
