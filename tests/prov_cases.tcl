#!/usr/bin/env tclsh
# The result hash's own cases (check/prov.tcl, issue 37): the kit's simulator set-up (and, for
# the extracted view, its Magic set-up) is part of every result's input hash, found through
# PDK_ROOT. In a child tclsh each:
#   with_pdk     PDK_ROOT as given: a 64-digit hash for the schematic and the extracted view
#   no_pdk       PDK_ROOT unset: both views refuse, naming PDK_ROOT (a hash without the set-up
#                would pass for one with it)
#   empty_pdk    PDK_ROOT an empty folder: a hash (the set-up files hashed as missing) that differs
#                from with_pdk's
# Usage: tclsh tests/prov_cases.tcl
set top [file normalize [file join [file dirname [info script]] ..]]
set nfail 0
proc check {name ok detail} { if {$ok} { puts "PASS $name" } else { puts "FAIL $name: $detail"; incr ::nfail } }
if {![info exists env(PDK_ROOT)]} { puts "FAIL setup: PDK_ROOT is not set"; exit 1 }
set script [file join $top build tests prov_case.tcl]
file mkdir [file dirname $script]
set fh [open $script w]
puts $fh "source [list [file join $top check prov.tcl]]"
puts $fh {foreach v {schematic extracted} { puts "$v [prov_hash sky130 tt divider $v short]" }}
close $fh
proc hashes {envcmd} {
    set rc [catch {exec {*}$envcmd tclsh $::script 2>@1} out]
    set d [dict create rc $rc out $out]
    foreach l [split $out \n] { if {[regexp {^(schematic|extracted) ([0-9a-f]{64})$} $l -> v h]} { dict set d $v $h } }
    return $d
}
set good [hashes [list env]]
check with_pdk [expr {![dict get $good rc] && [dict exists $good schematic] && [dict exists $good extracted]}] [dict get $good out]
set none [hashes [list env -u PDK_ROOT]]
check no_pdk [expr {[dict get $none rc] && [string match "*PDK_ROOT is not set*" [dict get $none out]] && ![dict exists $none schematic]}] [dict get $none out]
set emptydir [file join $top build tests prov_empty_pdk]
file delete -force $emptydir; file mkdir $emptydir
set empty [hashes [list env PDK_ROOT=$emptydir]]
check empty_pdk [expr {![dict get $empty rc] && [dict exists $empty schematic] && [dict exists $good schematic]
                       && [dict get $empty schematic] ne [dict get $good schematic]
                       && [dict get $empty extracted] ne [dict get $good extracted]}] [dict get $empty out]
puts "prov cases: $nfail failed"
exit [expr {$nfail ? 1 : 0}]
