#!/usr/bin/env tclsh
# PNG plots for the datasheet from the data the benches leave in their run folders, drawn by
# gnuplot (README: gnuplot-nox). Each plot: a data file per corner, one curve per corner.
# Usage: tclsh check/plots.tcl <kit> [-build DIR]   -> docs/img/<kit>/<plot>.png
set top [file normalize [file join [file dirname [file normalize [info script]]] ..]]
set kitname [lindex $argv 0]
array set opt [list -build [file join $top build]]
foreach {k v} [lrange $argv 1 end] { set opt($k) $v }
if {[catch {exec sh -c "command -v gnuplot"}]} {
    puts stderr "plots: gnuplot not found (make deps installs gnuplot-nox)"
    exit 1
}
set corners {tt ss ff}
set imgdir [file join $top docs img $kitname]
file mkdir $imgdir

# plot name: data file in the bench's run folder, columns, axis labels and scaling; optional
# 'with' (gnuplot style, default linespoints) and 'series' ({using label} pairs: several curves
# per corner from one file).
set plots {
    vco_tuning {file vco_tuning.run/vco_curve.txt using "1:($2/1e6)" xlabel "control voltage (V)"
                ylabel "VCO frequency (MHz)" title "VCO tuning curve" extra "set logscale y"}
    pll_lock   {file pll_lock.run/lock_vctl.txt using "($1*1e6):2" with lines
                xlabel "time (us)" ylabel "control voltage vctl (V)"
                title "lock transient, N = 20 (1 GHz), from the tuning pre-bias" extra ""}
    pll_lock_err {file pll_lock.run/lock_err.txt using "($2*1e6):($1 == 20 ? $3*1e12 : 1/0)" with linespoints
                xlabel "time (us)" ylabel "feedback - reference edge (ps)"
                title "phase error per reference cycle, N = 20 (lock: within 50 ps of the final offset)"
                extra "set datafile commentschars '#*'; set yrange [-500:500]"}
    pll_mc_spo {file pll_mc.run/pll_mc_runs.txt with boxes
                series {{"(bin($2*1e12)):(1.0) smooth frequency" "before trim"}
                        {"(bin($3*1e12)):(1.0) smooth frequency" "after trim"}}
                xlabel "static phase offset (ps)" ylabel "runs"
                title "Monte Carlo of the static phase offset in lock (N = 20, charge balance)"
                extra "binw = 2.0; bin(x) = binw*floor(x/binw) + binw/2; set boxwidth binw*0.45; set style fill transparent solid 0.5; set offsets 2, 2, 0.5, 0; set yrange [0:*]"}
}

dict for {name p} $plots {
    set curves {}
    set with [expr {[dict exists $p with] ? [dict get $p with] : "linespoints"}]
    set series [expr {[dict exists $p series] ? [dict get $p series] : [list [list [dict get $p using] ""]]}]
    foreach c $corners {
        set f [file join $opt(-build) $kitname $c [dict get $p file]]
        # a corner without data is named, not dropped
        if {![file exists $f]} { puts "plots: $kitname $name: $c: no data ($f), curve not drawn"; continue }
        # only data of a finished run (its .meas written; a stopped run leaves a partial file)
        set bench [file rootname [lindex [file split [dict get $p file]] 0]]
        if {![file exists [file join $opt(-build) $kitname $c $bench.meas]]} { puts "plots: $kitname $name: $c: $bench did not finish (no $bench.meas), curve not drawn"; continue }
        foreach sr $series {
            lassign $sr using label
            lappend curves "'$f' using $using with $with title '[string trim "$c $label"]'"
        }
    }
    if {![llength $curves]} { puts "plots: $kitname $name: no data"; continue }
    set png [file join $imgdir $name.png]
    set gp [join [list \
        "set terminal pngcairo size 800,500" "set output '$png'" "set grid" \
        "set title '$kitname: [dict get $p title]'" \
        "set xlabel '[dict get $p xlabel]'" "set ylabel '[dict get $p ylabel]'" \
        [dict get $p extra] "plot [join $curves {, }]"] \n]
    if {[catch {exec gnuplot << $gp} err]} {
        # pngcairo may be missing from a minimal gnuplot: fall back to the png terminal
        set gp [string map {pngcairo png} $gp]
        exec gnuplot << $gp
    }
    puts "plots: $png"
}
