#!/usr/bin/env tclsh
# Keeps the fresh results of a run as committed result files (make results): every stamped,
# fresh bench result of build/ (schematic: build/<kit>/<corner>/, full forms build/full/...;
# extracted: build/pex/<kit>/<corner>/) is copied, header and all, to
# results/<kit>/<corner>/<view>/<bench>.meas and every fresh spread file <bench>.<form>.spread
# beside it (check/spread.tcl; a point of the PVT matrix, spec(pvt), as its
# corner: results/<kit>/<point>/schematic/; the VCO tuning's ends form, build/ends/, in
# results/<kit>/<point>/ends/), and every fresh netlist-fault verdict
# (build/faults/<fault>/<kit>.fault) to results/<kit>/faults/<fault>.fault. A full form wins
# over a short one of the same bench. Stale or unstamped files are never copied; a committed
# result that is stale and has no fresh successor is left as it is (check/unmet.tcl lists it).
# Usage: tclsh check/promote.tcl [-build DIR] [-results DIR] [-kits "sky130 sg13g2"]
set here [file dirname [file normalize [info script]]]
set top [file normalize [file join $here ..]]
array set opt [list -build [file join $top build] -results [file join $top results] -kits {sky130 sg13g2}]
array set opt $argv
source [file join $here prov.tcl]
source [file join $top spec spec.tcl]
set B [file normalize $opt(-build)]; set R [file normalize $opt(-results)]
set n 0; set skipped 0
foreach kit $opt(-kits) {
    # the spec's corners (both views) and the points of the PVT matrix (schematic only)
    foreach corner [concat {tt ss ff} $spec(pvt)] {
        foreach view [expr {$corner in {tt ss ff} ? {schematic extracted} : {schematic}}] {
            set pick [dict create]
            foreach d [prov_build_dirs $B $kit $corner $view] {
                foreach f [lsort [glob -nocomplain [file join $d *.meas]]] {
                    set b [file rootname [file tail $f]]
                    if {[prov_scratch $b]} continue
                    set s [prov_state $f $view]
                    if {$s ne "fresh"} { incr skipped; puts "skip [prov_rel $f] ($s)"; continue }
                    # later folders are the full forms: they replace a short form
                    dict set pick $b $f
                }
            }
            dict for {b f} $pick {
                set dst [prov_result_file $R $kit $corner $view $b]
                file mkdir [file dirname $dst]
                file copy -force $f $dst
                incr n
            }
            # the figures' spreads over the netlist's line order (check/spread.tcl,
            # <bench>.<form>.spread, one per form: the CI compares the short form, the datasheet
            # prints the full form's), each fresh one kept
            foreach d [prov_build_dirs $B $kit $corner $view] {
                foreach sf [lsort [glob -nocomplain [file join $d *.spread]]] {
                    if {[prov_state $sf $view] ne "fresh"} { incr skipped; puts "skip [prov_rel $sf] ([prov_state $sf $view])"; continue }
                    set sd [file join [file dirname [prov_result_file $R $kit $corner $view x]] [file tail $sf]]
                    file mkdir [file dirname $sd]
                    file copy -force $sf $sd
                    incr n
                }
            }
        }
    }
    # the ends form of the VCO tuning over the PVT matrix (CI's form: make pvt-ci, build/ends/):
    # results/<kit>/<point>/ends/, the figures CI re-measures (tests/pvt_cases.tcl -ends)
    foreach f [lsort [glob -nocomplain [file join $B ends $kit * *.meas]]] {
        set point [file tail [file dirname $f]]
        if {$point ni $spec(pvt)} continue
        set s [prov_state $f schematic]
        if {$s ne "fresh" || [dict get [prov_header $f] mode] ne "ends"} { incr skipped; puts "skip [prov_rel $f] ($s)"; continue }
        set dst [file join $R $kit $point ends [file tail $f]]
        file mkdir [file dirname $dst]
        file copy -force $f $dst
        incr n
    }
    foreach f [glob -nocomplain [file join $B faults * $kit.fault]] {
        set fault [file tail [file dirname $f]]
        if {[prov_state $f] ne "fresh"} { incr skipped; puts "skip [prov_rel $f] ([prov_state $f])"; continue }
        set dst [file join $R $kit faults $fault.fault]
        file mkdir [file dirname $dst]
        file copy -force $f $dst
        incr n
    }
}
puts "results: $n fresh result(s) kept under [prov_rel $R]/, $skipped skipped"
