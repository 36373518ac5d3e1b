#!/usr/bin/env tclsh
# Planted cases of the unmet list (check/unmet.tcl). Each runs the list on a scratch copy of the
# sources (build/tests/unmet/tree: bench, netlist, kits, analysis, check, spec) with a build
# folder and a results folder of its own, whose result files this script writes and stamps
# with the scratch tree's input hashes (check/prov.tcl), and an expectation file of its own:
#   fresh_clone   nothing built, nothing committed: every item listed (>= 108 lines of the
#                 request's rows, every requested cell x check, bench, fault and later release
#                 x kit)
#   control       a failing result listed by its own entry, the rest by a pattern: agrees
#   unlisted      the same failing result (fmax 999 MHz: 1e-3 past the 1 GHz limit), no entry
#                 of its own (a pattern only): must FAIL
#   just_inside   fmax 1.001 GHz (1e-3 inside), no entry: met, not listed, the list agrees
#   listed_pass   an entry for an item that is met: must FAIL
#   stale         a netlist cell the bench uses edited after the result was made: the item
#                 reads 'stale', an item of a bench that does not use the cell stays met
#   disagree      this run and the committed result of the same inputs differ: must FAIL
#   uncommitted   this run fresh, the committed result of the bench stale: must FAIL
#   unknown       an entry naming no item of the inventory: must FAIL
#   release       an unmet item not proven out of reach: the release gate must FAIL
#   mc_runs       a CP Monte Carlo of 10 runs (the rows ask 30): mismatch and trim_cover not
#                 measured whatever their figures; the same result with 30 runs: measured
#   worse         a listed failing item (its own entry, best 46 MHz, 999 MHz) whose figure worsened past
#                 its benches' repeatability (fmax 900 MHz): must FAIL with WORSE; the same item
#                 at 999.5 MHz (better) and at 998.5 MHz (0.05 %: within the repeatability)
#                 passes
#   worse_rep_<order> the WORSE check's tolerance is the largest repeatability of the row's
#                 benches (two benches stating 1e-2 and 1e-3, in both orders): a figure 0.4 %
#                 worse than the best is within it both times
#   best_garbled  the entry's best names one figure of a two-value row: must FAIL
#   no_figure     a failing item whose bench wrote no figure for the row, listed with best 'none':
#                 agrees; listed with a figure: must FAIL
#   no_committed  a fresh result of this run with no committed result: must FAIL
#   no_expect     the expectation file missing: must fail, not read as no expectations
#   expect_garbled the expectation file not valid Tcl (an unclosed brace): must fail
#   spec_missing, spec_garbled  the row table (spec/spec.tcl) missing, or not valid Tcl: must fail
#                 (spec_control: the tree's own spec with the same expectation agrees)
#   scratch       a scratch bench's result (bench/zz*) in build/ and results/: make results does
#                 not keep it, the datasheet does not print it
#   ext_view      (issue 14) the extracted view's vco_range and duty read bench/pll_tuning
#                 (spec(meas,extracted)): a committed full-form extracted pll_tuning (fmax
#                 226 MHz, duties 45.5 and 49.8 %) makes both extracted items failing with its
#                 figures while the schematic vco_range stays met from vco_tuning; the datasheet
#                 prints the same figures in its extracted column
#   ext_short     this run's short form beside that committed full form: the extracted vco_range
#                 reads the short form (fmax 230 MHz), the duty row (full form only) the committed
#                 full form, not 'not measured'
#   ext_short_only the short form alone: vco_range measured, duty not measured
#   bench_no_item a requested bench whose rows exist but have no schematic item (a row outside
#                 the spec's row list): not measured (0 of 0), never met
#   cell_newest_<order> a cell's sign-off result made between the times of two layout sources,
#                 the newer one first, then the older one first (file names in either order):
#                 the cell's items read stale both times (the newest source time is a greatest
#                 value: min in its place would read them met)
set top [file normalize [file join [file dirname [info script]] ..]]
set work [file join $top build tests unmet]
file delete -force $work
set tree [file join $work tree]
file mkdir $tree
foreach d {bench netlist kits analysis check spec} { file copy [file join $top $d] [file join $tree $d] }
set npass 0; set nfail 0
proc ok {name cond msg} {
    if {$cond} { incr ::npass; puts "PASS unmet case $name" } else { incr ::nfail; puts "FAIL unmet case $name: $msg" }
}
proc wr {f text} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $text; close $fh }
# A result file of case <case> in its build or results folder (where: build | results), with a
# header stamped from the scratch tree's inputs, and the given figures; placed where the tree's
# own check/prov.tcl says such a result lies.
# (mode: the bench form it is stamped with, short by default; a full form in build/ lies in
# build/full/)
proc result {case where kit corner view bench body {mode short}} {
    set dir [file join $::work $case $where]
    set place [expr {$where eq "build" ? "\[file join \[lindex \[prov_build_dirs $dir $kit $corner $view\] [expr {$mode eq "full"}]\] $bench.meas\]"
                                       : "\[prov_result_file $dir $kit $corner $view $bench\]"}]
    lassign [exec tclsh << "source [file join $::tree check prov.tcl]
        puts \[list $place \[prov_stamp $kit $corner $bench $view $mode 0\]\]"] f stamp
    wr $f "$stamp\n$body\n"
    return $f
}
# where a committed result of a bench lies under a results folder (sky130 tt schematic)
proc prov_result_file_of {r bench} {
    exec tclsh << "source [file join $::tree check prov.tcl]
        puts \[prov_result_file [list $r] sky130 tt schematic $bench\]"
}
proc unmet {case args} {
    set b [file join $::work $case build]; set r [file join $::work $case results]
    file mkdir $b $r
    set rc [catch {exec tclsh [file join $::tree check unmet.tcl] -build $b -results $r {*}$args} out]
    list $rc $out
}
# an expectation file with no entry
set none [file join $work none.tcl]
wr $none "# no entries\n"
set vco_fail "fmin 4.6e7\nfmax 9.99e8\noscillates 1\nmonotonic 1"
set vco_pass "fmin 4.6e7\nfmax 1.6e9\noscillates 1\nmonotonic 1"
set cp_pass "i_up_c8 1.5e-5\ni_dn_c8 1.5e-5"
set cover_all "expect * * * *\n"
# patterns for every item but sky130 tt schematic vco_range and vco_oscillates (which the
# vco_tuning fixtures measure); the points of the PVT matrix (<process>_<temperature>_<supply>)
# by the last
set cover_rest [join {
    "expect sky130 tt schematic {[a-u]*}" "expect * * * {[w-z]*}" "expect * * extracted *"
    "expect sg13g2 * * *" "expect * - * *" "expect sky130 ss * *" "expect sky130 ff * *"
    "expect sky130 tt schematic {vco_[a-n]*}" "expect sky130 tt schematic {vco_[p-z]*}"
    "expect sky130 tt schematic {vi*}" "expect sky130 *_*_* * *"} \n]

# fresh clone
lassign [unmet fresh_clone -expect $none] rc out
set nrow 0
foreach r {supply vco_range reference power lock spo mismatch duty trim_cover} {
    incr nrow [regexp -all -line "^UNMET \\S+ \\S+ (schematic|extracted) $r " $out]
}
set ncell [regexp -all -line {^UNMET \S+ - (drc|lvs|pex) \S+ best=\S+ limit=\S+ attempts=0 not-built$} $out]
set nfault [regexp -all -line {^UNMET \S+ - fault \S+ .* not-built$} $out]
set nbench [regexp -all -line {^UNMET \S+ - bench \S+ best=\S+ limit=\S+ attempts=0 not-measured$} $out]
set nlater [regexp -all -line {^UNMET \S+ - later \S+ best=\S+ limit=\S+ attempts=0 not-built$} $out]
set want_cell [expr {2 * 11 * 3}]; set want_fault [expr {2 * 9}]; set want_bench [expr {2 * 7}]; set want_later [expr {2 * 3}]
ok fresh_clone [expr {$rc == 0 && $nrow >= 108 && $ncell == $want_cell && $nfault == $want_fault && $nbench == $want_bench && $nlater == $want_later
                      && [regexp {(\d+) unmet} $out -> n] && $n >= 108 + $want_cell + $want_fault + $want_bench + $want_later}] \
    "rc $rc, $nrow lines of the request's rows (>= 108), $ncell cell lines ($want_cell), $nfault fault lines ($want_fault), $nbench bench lines ($want_bench), $nlater later-release lines ($want_later)"
foreach id {jitter handover dpll_frontend} {
    ok later_$id [expr {[regexp -all -line "^UNMET (sky130|sg13g2) - later $id best=rows-missing:none limit=built-and-met attempts=0 not-built\$" $out] == 2}] "the later release $id is not listed not-built on both kits"
}

# control: the failing item has its own entry, every other item a pattern
result control results sky130 tt schematic vco_tuning $vco_fail
wr [file join $work control.tcl] "expect sky130 tt schematic vco_range -best 46MHz,999MHz -attempt {none {planted} 999e6}\n$cover_rest"
lassign [unmet control -expect [file join $work control.tcl] -check 1] rc out
ok control [expr {$rc == 0 && [regexp -line {^UNMET sky130 tt schematic vco_range best=46MHz,999MHz limit=covers:100M..1GHz attempts=1 failing$} $out]}] "rc $rc\n$out"

# unlisted: the same failure, covered by a pattern only
result unlisted results sky130 tt schematic vco_tuning $vco_fail
wr [file join $work unlisted.tcl] "expect sky130 tt schematic vco_r*\n$cover_rest"
lassign [unmet unlisted -expect [file join $work unlisted.tcl] -check 1] rc out
ok unlisted [expr {$rc == 1 && [regexp -line {^UNLISTED UNMET sky130 tt schematic vco_range } $out]}] "rc $rc: [lrange [split $out \n] end-3 end]"

# just_inside: the same item 1e-3 inside its limit, no entry of its own: met and not listed
result just_inside results sky130 tt schematic vco_tuning "fmin 4.6e7\nfmax 1.001e9\noscillates 1\nmonotonic 1"
# (patterns for every item but the two the fixture measures, both met)
wr [file join $work just_inside.tcl] [string map [list "vco_\[p-z\]*\}" "vco_p*\}\nexpect sky130 tt schematic \{vco_s*\}"] $cover_rest]
lassign [unmet just_inside -expect [file join $work just_inside.tcl] -check 1] rc out
ok just_inside [expr {$rc == 0 && ![regexp -line {^UNMET sky130 tt schematic vco_range } $out]}] "rc $rc: [lrange [split $out \n] end-3 end]"

# listed_pass: an entry for a met item
result listed_pass results sky130 tt schematic vco_tuning $vco_pass
wr [file join $work listed_pass.tcl] "expect sky130 tt schematic vco_range -best 999MHz\n$cover_rest"
lassign [unmet listed_pass -expect [file join $work listed_pass.tcl] -check 1] rc out
ok listed_pass [expr {$rc == 1 && [regexp -line {^PASSES sky130 tt schematic vco_range } $out] && ![regexp -line {^UNLISTED} $out]}] "rc $rc: [lrange [split $out \n] end-3 end]"

# stale: a cell of the VCO edited after both results were made
result stale results sky130 tt schematic vco_tuning $vco_pass
result stale results sky130 tt schematic cp_iv $cp_pass
set vf [file join $tree netlist cells vco.sp]
set fh [open $vf]; set keep [read $fh]; close $fh
wr $vf "$keep* edited after the result was made\n"
lassign [unmet stale -expect $none] rc out
wr $vf $keep
ok stale [expr {[regexp -line {^UNMET sky130 tt schematic vco_range best=46MHz,1.6GHz limit=\S+ attempts=0 stale$} $out] && ![regexp -line {^UNMET sky130 tt schematic cp_current } $out]}] \
    "[join [regexp -all -inline -line {^UNMET sky130 tt schematic (vco_range|cp_current) .*$} $out] \n]"

# disagree: this run and the committed result (same inputs) differ
result disagree results sky130 tt schematic vco_tuning $vco_pass
result disagree build sky130 tt schematic vco_tuning "fmin 4.6e7\nfmax 1.7e9\noscillates 1\nmonotonic 1"
lassign [unmet disagree -expect [file join $work unlisted.tcl] -check 1] rc out
ok disagree [expr {$rc == 1 && [regexp -line {^DISAGREE sky130 tt schematic vco_tuning.fmax: this run 1.7e9, committed 1.6e9} $out]}] "rc $rc: [lrange [split $out \n] end-3 end]"

# uncommitted: the committed result is stale while this run's is fresh
set cf [result uncommitted results sky130 tt schematic vco_tuning $vco_pass]
set fh [open $cf]; set t [read $fh]; close $fh
wr $cf [regsub {sha256=[0-9a-f]+} $t sha256=0000]
result uncommitted build sky130 tt schematic vco_tuning $vco_pass
lassign [unmet uncommitted -expect [file join $work unlisted.tcl] -check 1] rc out
ok uncommitted [expr {$rc == 1 && [regexp -line {^UNCOMMITTED .*vco_tuning.meas: fresh, but the committed .* is stale} $out]}] "rc $rc: [lrange [split $out \n] end-3 end]"

# no_figure: a failing item whose bench wrote no figure for the row (vco_tuning without fmin and
# fmax): listed with best 'none' it agrees; listed with a figure it must FAIL (WORSE-UNCHECKED)
foreach {case best want} {none none 0 figure 999MHz 1} {
    result no_figure_$case results sky130 tt schematic vco_tuning "oscillates 1\nmonotonic 1"
    wr [file join $work no_figure_$case.tcl] "expect sky130 tt schematic vco_range -best $best\n$cover_rest"
    lassign [unmet no_figure_$case -expect [file join $work no_figure_$case.tcl] -check 1] rc out
    set state [regexp -line {^UNMET sky130 tt schematic vco_range best=none .* failing$} $out]
    set hit [regexp -line {^WORSE-UNCHECKED UNMET sky130 tt schematic vco_range .*the row gave no figure} $out]
    ok no_figure_$case [expr {$state && $rc == $want && $hit == $want}] "best $best: rc $rc, failing without figure $state, WORSE-UNCHECKED $hit (want $want)\n[lrange [split $out \n] end-3 end]"
}

# unknown: an entry naming no item
wr [file join $work unknown.tcl] "$cover_all\nexpect nokit tt schematic spo -best 30ps\n"
lassign [unmet unknown -expect [file join $work unknown.tcl] -check 1] rc out
ok unknown [expr {$rc == 1 && [regexp -line {^UNKNOWN entry 'nokit tt schematic spo'} $out]}] "rc $rc: [lrange [split $out \n] end-3 end]"

# release: unmet items not proven out of reach
lassign [unmet release -expect [file join $work unlisted.tcl] -release 1 -quiet 1] rc out
ok release [expr {$rc == 1 && [regexp {release: \d+ unmet item\(s\) not proven out of reach: no release} $out]}] "rc $rc: $out"

# worse: the listed item's figure against its recorded best
foreach {case fmax want} {worse 9.0e8 1 better 9.995e8 0 within 9.985e8 0} {
    result worse_$case results sky130 tt schematic vco_tuning "fmin 4.6e7\nfmax $fmax\noscillates 1\nmonotonic 1"
    lassign [unmet worse_$case -expect [file join $work control.tcl] -check 1] rc out
    set hit [regexp -line {^WORSE UNMET sky130 tt schematic vco_range .*worse than the recorded best 46MHz,999MHz} $out]
    ok worse_$case [expr {$rc == $want && $hit == $want}] "fmax $fmax against best 999MHz: rc $rc, WORSE line $hit (want $want)\n[lrange [split $out \n] end-3 end]"
}

# worse_rep_<order>: the tolerance of the WORSE check is the largest repeatability of the row's
# benches. A spec copy makes vco_range read two benches (vco_tuning's fmin, device_char's fmax:
# device_char has no row of its own), the scratch tree's decks state 1e-2 and 1e-3, then 1e-3
# and 1e-2; fmax 995 MHz against the recorded best 999 MHz (0.4 % worse) is within the larger
# both times: no WORSE line (the smaller in its place would give one)
set sf [file join $work rep_spec.tcl]
wr $sf "[exec cat [file join $tree spec spec.tcl]]\ndict set spec(vco_range) meas {vco_tuning.fmin device_char.fmax}\n"
foreach {order rep_t rep_d} {tuning_larger 1e-2 1e-3 char_larger 1e-3 1e-2} {
    set saved {}
    foreach {b r} [list vco_tuning $rep_t device_char $rep_d] {
        set f [file join $tree bench $b.spice]
        set fh [open $f]; set t [read $fh]; close $fh
        lappend saved $f $t
        wr $f [regsub -line {^\*@ repeatability .*$} $t "*@ repeatability $r"]
    }
    result worse_rep_$order results sky130 tt schematic vco_tuning "fmin 4.6e7\nfmax 9.95e8\noscillates 1\nmonotonic 1"
    result worse_rep_$order results sky130 tt schematic device_char "fmax 9.95e8"
    lassign [unmet worse_rep_$order -expect [file join $work control.tcl] -spec $sf -check 1] rc out
    foreach {f t} $saved { wr $f $t }
    set hit [regexp -line {^WORSE UNMET sky130 tt schematic vco_range } $out]
    set listed [regexp -line {^UNMET sky130 tt schematic vco_range best=46MHz,995MHz .* failing$} $out]
    ok worse_rep_$order [expr {!$hit && $listed}] "repeatabilities vco_tuning $rep_t, device_char $rep_d: WORSE line $hit, item listed with 995MHz $listed\n[lrange [split $out \n] end-3 end]"
}

# best_garbled: an entry whose recorded best does not read as the row's figures
result best_garbled results sky130 tt schematic vco_tuning $vco_fail
wr [file join $work best_garbled.tcl] "expect sky130 tt schematic vco_range -best 999MHz\n$cover_rest"
lassign [unmet best_garbled -expect [file join $work best_garbled.tcl] -check 1] rc out
ok best_garbled [expr {$rc == 1 && [regexp -line {^WORSE-UNCHECKED UNMET sky130 tt schematic vco_range .*does not read as 2 figure} $out]}] "rc $rc: [lrange [split $out \n] end-3 end]"

# no_committed: this run's fresh result has no committed copy
result no_committed build sky130 tt schematic vco_tuning $vco_pass
lassign [unmet no_committed -expect [file join $work unlisted.tcl] -check 1] rc out
ok no_committed [expr {$rc == 1 && [regexp -line {^UNCOMMITTED .*vco_tuning.meas: fresh, and no committed result} $out]}] "rc $rc: [lrange [split $out \n] end-3 end]"

# no_expect: a missing expectation file is an error
lassign [unmet no_expect -expect [file join $work no_such_file.tcl] -check 1] rc out
ok no_expect [expr {$rc != 0 && [regexp {no expectation file} $out]}] "rc $rc: $out"
# expect_garbled: an expectation file that is not valid Tcl (an unclosed brace) is an error, not
# read as the entries before it
wr [file join $work garbled_expect.tcl] "expect * - later * -why \"a later release\"\nexpect sky130 tt schematic vco_range -best \{46MHz\n"
lassign [unmet expect_garbled -expect [file join $work garbled_expect.tcl] -check 1] rc out
ok expect_garbled [expr {$rc != 0 && ![regexp {agrees with} $out]}] "rc $rc: $out"
# spec_missing, spec_garbled: the row table (spec/spec.tcl) removed or not valid Tcl is an error.
# Their expectation covers every item (nothing is built here), so that the list would agree with
# it (rc 0) if the -spec given were not read at all (spec_control: the same with the tree's own
# spec agrees); before, check/check.tcl's defaults overwrote unmet.tcl's -spec and these cases
# passed on the other problems of an empty expectation file.
set all [file join $work cover_all.tcl]
wr $all $cover_all
lassign [unmet spec_control -expect $all -spec [file join $tree spec spec.tcl] -check 1] rc out
ok spec_control [expr {$rc == 0 && [regexp {agrees with} $out]}] "rc $rc: [lrange [split $out \n] end-3 end]"
lassign [unmet spec_missing -expect $all -spec [file join $work no_such_spec.tcl] -check 1] rc out
ok spec_missing [expr {$rc != 0 && ![regexp {agrees with} $out] && [regexp {no_such_spec} $out]}] "rc $rc: $out"
set sf [file join $work garbled_spec.tcl]
wr $sf "[exec cat [file join $tree spec spec.tcl]]\nset spec(broken) \{ kind max\n"
lassign [unmet spec_garbled -expect $all -spec $sf -check 1] rc out
ok spec_garbled [expr {$rc != 0 && ![regexp {agrees with} $out]}] "rc $rc: $out"

# mc_runs: a Monte Carlo of too few runs is no figure
set mc "runs %d\nmm_before_mean 3\nmm_before_sigma 0.5\nmm_before_3s_lo 1.5\nmm_before_3s_hi 4.5\ntrim_corr_up 4.5\ntrim_corr_dn 5.5\ncover_ratio 1.2\nmm_after_abs_max 0.5"
result mc_runs results sky130 tt schematic cp_mc [format $mc 10]
lassign [unmet mc_runs -expect $none] rc out
set few [regexp -all -line {^UNMET sky130 tt schematic (mismatch|trim_cover) best=10-runs\(needs-30\) limit=\S+ attempts=0 not-measured$} $out]
result mc_runs results sky130 tt schematic cp_mc [format $mc 30]
lassign [unmet mc_runs -expect $none] rc out
set enough [regexp -all -line {^UNMET sky130 tt schematic (mismatch|trim_cover) } $out]
ok mc_runs [expr {$few == 2 && $enough == 0}] "10 runs: $few of 2 rows listed not-measured; 30 runs: $enough rows still listed"

# scratch: a try-out bench's result is never kept or printed
set f [result scratch build sky130 tt schematic vco_tuning $vco_pass]
wr [file join [file dirname $f] zz_ring.meas] "[lindex [split [exec cat $f] \n] 0]\nfreq 1e9\n"
set r [file join $work scratch results]
file mkdir $r
exec tclsh [file join $tree check promote.tcl] -build [file join $work scratch build] -results $r -kits sky130
set kept [glob -nocomplain -directory $r -tails */*/*/*.meas]
wr [prov_result_file_of $r zz_vic] "[lindex [split [exec cat $f] \n] 0]\nfreq 2e9\n"
set ds [file join $work scratch datasheet.md]
exec tclsh [file join $tree check datasheet.tcl] sky130 -results $r -out $ds
set fh [open $ds]; set dtext [read $fh]; close $fh
ok scratch [expr {$kept eq "sky130/tt/schematic/vco_tuning.meas" && ![string match *zz_* $dtext] && [string match *vco_tuning* $dtext]}] "kept {$kept}; datasheet prints zz_: [string match *zz_* $dtext]"

# ext_view, ext_short, ext_short_only: the extracted view's rows read pll_tuning
set tune_full "fmin 4.2e6\nfmax 2.26e8\nduty_min 45.5\nduty_max 49.8\nf_p0 4.2e6\nf_p7 2.26e8"
set tune_short "fmin 4.2e6\nfmax 2.3e8\nduty_min 47\nduty_max 48\nf_p0 4.2e6\nf_p7 2.3e8"
result ext_view results sky130 tt schematic vco_tuning $vco_pass
result ext_view results sky130 tt extracted pll_tuning $tune_full full
lassign [unmet ext_view -expect $none] rc out
set r [file join $work ext_view results]
set ds [file join $work ext_view datasheet.md]
exec tclsh [file join $tree check datasheet.tcl] sky130 -results $r -out $ds
set fh [open $ds]; set dtext [read $fh]; close $fh
ok ext_view [expr {[regexp -line {^UNMET sky130 tt extracted vco_range best=4.2MHz,226MHz limit=covers:100M..1GHz attempts=0 failing$} $out]
                   && [regexp -line {^UNMET sky130 tt extracted duty best=45.5%,49.8% limit=48..52% attempts=0 failing$} $out]
                   && ![regexp -line {^UNMET sky130 tt schematic vco_range } $out]
                   && [regexp -line {^\| vco_range \|.*\| 4.2MHz, 226MHz \(} $dtext] && [regexp -line {^\| duty \|.*\| 45.5%, 49.8% \(} $dtext]}] \
    "[join [regexp -all -inline -line {^UNMET sky130 tt \S+ (vco_range|duty) .*$} $out] \n]\n[join [regexp -all -inline -line {^\| (vco_range|duty) \|.*$} $dtext] \n]"
result ext_short results sky130 tt extracted pll_tuning $tune_full full
result ext_short build sky130 tt extracted pll_tuning $tune_short short
lassign [unmet ext_short -expect $none] rc out
ok ext_short [expr {[regexp -line {^UNMET sky130 tt extracted vco_range best=4.2MHz,230MHz } $out]
                    && [regexp -line {^UNMET sky130 tt extracted duty best=45.5%,49.8% .* failing$} $out]}] \
    [join [regexp -all -inline -line {^UNMET sky130 tt extracted (vco_range|duty) .*$} $out] \n]
result ext_short_only build sky130 tt extracted pll_tuning $tune_short short
lassign [unmet ext_short_only -expect $none] rc out
ok ext_short_only [expr {[regexp -line {^UNMET sky130 tt extracted vco_range best=4.2MHz,230MHz .* failing$} $out]
                         && [regexp -line {^UNMET sky130 tt extracted duty best=none .* not-measured$} $out]}] \
    [join [regexp -all -inline -line {^UNMET sky130 tt extracted (vco_range|duty) .*$} $out] \n]

# bench_no_item: the duty bench mapped to a row that exists but is in no row list
set sf [file join $work noitem_spec.tcl]
wr $sf "[exec cat [file join $tree spec spec.tcl]]\nset spec(zz_no_item) {kind max meas {duty.duty_max} unit % corners {} limit,sky130 52 limit,sg13g2 52 reason {}}\ndict set spec(benches) duty zz_no_item\n"
lassign [unmet bench_no_item -expect $none -spec $sf] rc out
ok bench_no_item [expr {[regexp -line {^UNMET sky130 - bench duty best=0/0-measured\(no-schematic-item\) \S+ attempts=0 not-measured$} $out]}] \
    [join [regexp -all -inline -line {^UNMET \S+ - bench duty .*$} $out] \n]

# cell_newest_<order>: a cell's .res between two layout sources' times, in both name orders
foreach {order older newer} {newer_first zz_b.tcl zz_a.tcl older_first zz_a.tcl zz_b.tcl} {
    set c cell_newest_$order
    set b [file join $work $c build]
    set res [file join $b sky130 signoff tff.res]
    wr $res "drc {DRC sky130 tff klayout=0 magic=0 PASS} 0 {}\nlvs {LVS sky130 tff PASS netgen: circuits match uniquely} 0 {}\npex {PEX sky130 tff devices=13} 0 {}\n"
    set lay [file join $tree layout]
    file mkdir $lay
    foreach f [glob -nocomplain -directory $lay zz_*.tcl] { file delete $f }
    wr [file join $lay $older] "# scratch source of tests/unmet_cases.tcl\n"
    wr [file join $lay $newer] "# scratch source of tests/unmet_cases.tcl\n"
    set now [clock seconds]
    file mtime [file join $lay $older] [expr {$now - 2000}]
    file mtime $res [expr {$now - 1000}]
    file mtime [file join $lay $newer] [expr {$now - 10}]
    lassign [unmet $c -expect $none -kits sky130] rc out
    foreach f [glob -nocomplain -directory $lay zz_*.tcl] { file delete $f }
    # (the requested cell tff is the cell tff, spec(cells))
    set stale [regexp -all -line {^UNMET sky130 - (drc|lvs|pex) tff best=\S+ limit=\S+ attempts=0 stale$} $out]
    ok $c [expr {$stale == 3}] "$stale of the 3 tff items stale (newer source [file tail $newer], older [file tail $older]):\n[join [regexp -all -inline -line {^UNMET sky130 - (drc|lvs|pex) .*(tff|stale).*$} $out] \n]"
}

puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
