#!/usr/bin/env tclsh
# The drawing step's own cases (issue 35): batch Magic exits 0 after a Tcl error in its script,
# so the Makefile's drawing rules (a leaf cell, a tiled composite) pass only when the log holds
# no 'Error parsing' line and the GDS was written (magic_ok). On a scratch copy of the project
# (no build/), `make build/<kit>/layout/lg_inv.gds` (every case on SKY130, tcl_error on SG13G2):
#   control     the cell as it is: make exits 0 and the GDS is there
#   tcl_error   the script stops on a Tcl error (tests/cases/draw_step_bugs.tcl): make must
#               exit non-zero and leave no GDS
#   no_gds      the script ends without writing the cell: make must exit non-zero
# Usage: tclsh tests/draw_step_cases.tcl
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top tests cases draw_step_bugs.tcl]
set scratch [file join $top build tests draw_step]
set nfail 0
proc check {name ok detail} {
    if {$ok} { puts "PASS $name" } else { puts "FAIL $name: $detail"; incr ::nfail }
}
# The rules are one text for both kits: every case on SKY130, the Tcl error on SG13G2 too.
foreach {kit bugs} {sky130 {control tcl_error no_gds} sg13g2 {tcl_error}} {
    foreach bug $bugs {
        set copy [file join $scratch $kit-$bug]
        file delete -force $copy
        file mkdir $copy
        foreach item [glob -directory $top -tails *] {
            if {$item in {build results docs}} continue
            file copy [file join $top $item] $copy
        }
        if {$bug ne "control"} { draw_step_bug $copy $kit $bug }
        set gds [file join $copy build $kit layout lg_inv.gds]
        set rc [catch {exec make -C $copy --no-print-directory KIT=$kit build/$kit/layout/lg_inv.gds 2>@1} out]
        set made [expr {[file exists $gds] && [file size $gds] > 0}]
        if {$bug eq "control"} {
            check "$kit $bug" [expr {$rc == 0 && $made}] "make rc=$rc, GDS written=$made: [string range $out end-300 end]"
        } else {
            check "$kit $bug" [expr {$rc != 0 && !$made}] "make rc=$rc (must fail), GDS written=$made (must not)"
        }
        file delete -force $copy
    }
}
puts "draw step cases: $nfail failed"
exit [expr {$nfail ? 1 : 0}]
