# The items of the unmet list (check/unmet.tcl) expected NOT to be met, each with its best
# figure so far and its recorded attempts. `make test` holds the list against this file both
# ways: an unmet item that is not here fails CI, and so does an item here that is met. Remove
# an entry when its item meets its limit; add one (with what was tried) when a figure is found
# failing. A row leaves the list only by meeting its limit.
#
#   expect <kit> <corner> <view> <item> ?-best <figure>? ?-attempt {<commit> <what was tried> <figure>}?...
#          ?-proven <where the analysis shows it out of reach>? ?-why <text>?
# Fields may be glob patterns; a pattern covers only items that are not measured, not built or
# stale (a measured failure needs an entry of its own, with its best figure). -proven with three
# recorded attempts marks an item shown out of reach: the only kind a release may carry
# (make release).

# ---- not built yet: the later releases of the request (jitter bench, hand-over views for a
# digital flow, the digital-PLL front end): each is listed until spec(later) names the rows that
# judge it
expect * - later * -why "a later release of the request, not built yet"

# ---- not measured: the extracted view of the rows no extracted bench reads yet. Issue 14 runs
# the open-loop tuning bench on the extracted whole PLL (vco_range, duty) and the ring-stage cell
# (ring_stage_pex); the front-end cells and the closed loop have no extracted run (an extracted
# closed loop is hours per corner: the extracted transient is 4..15x slower than the schematic's)
foreach r {supply reference power lock spo mismatch trim_cover cp_current cp_code_current cp_dac_monotonic
           pfd_transfer pfd_dead_zone bias_startup vic_linearity vco_oscillates vco_startup
           vco_monotonic vco_power spo_cb spo_mc lock_duty pull_in} {
    expect * * extracted $r -why "no extracted run of this row's benches (issue 14 covers vco_range, duty, ring_stage_pex)"
}
# ---- not measured: the extracted divider row. Its feedback half runs on the extraction of the
# tiled div_fb (make pex-divider: results/<kit>/<corner>/extracted/divider.meas): the
# shift-register divider of issue 35 counts every ratio there at the 1.2 GHz top input at tt, ss
# and ff on both kits (div_fb_ok 1; docs/porting.md, 'Feedback divider'). Its output half
# (duty.div_out_ok) has no extracted run, so the row as a whole is not measured.
expect * * extracted divider -why "output divider (duty bench) has no extracted run; the extracted feedback divider counts every ratio at 1.2 GHz (div_fb_ok 1, make pex-divider)"
# ---- the extracted clock's duty at SKY130 tt: failing before (47.97 % at 903 MHz, full form at
# commit 423ac3d; attempts at 54e6f89 and 8c0f154 on the layout and the corrector), it passes in
# the full form run at commit 04f4238's inputs (48.61..49.08 % over 100 MHz..1 GHz; since the
# failing figure, issue 35 changed the SKY130 corrector and the bench's time steps, and this
# run did not separate the two), and its entry left this file.

# ---- measured and failing: the clock over the whole control range (issue 35), from the full
# form of the open-loop tuning bench (results/<kit>/<corner>/<view>/pll_tuning.meas, this
# session's runs at commit 04f4238's inputs). The schematic SKY130 clock's duty passes up to
# 1 GHz and leaves 48..52 % above it: 52.05 % at tt at the supply rail (1.97 GHz), 56.94 % at ss
# at the rail (vctl 1.62 V, 1.54 GHz; the corrector's latch at the schematic's ss, the same
# mechanism the extracted ss showed before issue 35's keeper change). No attempt on these yet.
# SKY130 tt after the dividers' 2x clock inputs (commit cf822d7, results/sky130/tt/schematic/
# pll_tuning.meas, full form): 50.46..51.99 %, met; its entry left this file. SKY130 ss after
# cf822d7 (results/sky130/ss/schematic/pll_tuning.meas, full form): 50.45..57.03 %, the top
# again at the rail (56.94 % before cf822d7: the 2x divider inputs load the corrector's clock a
# little more); SKY130 ff after cf822d7: 50.57..51.75 %, met, its entry left this file.
expect sky130 ss schematic clk_duty -best 50.445%,57.03%
# The extracted feedback divider of that design did not count at speed (the SKY130 tt PLL gave no
# feedback edge from 904 MHz up, SKY130 ss from 652 MHz up, SG13G2 ss none at the rail, SG13G2 ff
# none at 1.5..2.6 GHz of VCO; SG13G2 ff's clock duty 52.22 % at 1.69 GHz): the shift-register
# divider of commit da2b03c replaced it; those results are stale and listed below until re-run.

# ---- measured and failing since the shift-register feedback divider (issue 35, commit da2b03c;
# results/sky130/ff/schematic/duty.meas): its larger cells raised the VCO path's power at SKY130 ff
# from 3.882 to 4.100 mW (docs/porting.md, 'Feedback divider': sizing it down is the next step),
# and the dividers' 2x clock inputs (commit cf822d7) to 4.129 mW (results/sky130/ff/schematic/
# duty.meas after cf822d7). No attempt yet.
expect sky130 ff schematic vco_power -best 4.1287mW

# ---- stale: results of the benches that instantiate the PLL or the feedback divider made before
# the shift-register divider (issue 35, commit da2b03c), and of the tuning and lock benches made
# before their 1 Gohm node shunts (commits b9cf584, cce81b1), not re-made in that session: its
# machine time went to the extracted tt tuning and its line-order spread, the corners' divider
# and duty benches and the closed loop. Each stays listed until its bench is re-run (make pvt;
# make MODE=full pex-tuning at ss and ff).
foreach r {duty divider vco_power} {
    expect * *_*_* schematic $r -why "a PVT point not re-run since the feedback divider changed (issue 35)"
}
# The extracted full-form tuning, re-run after the canonical form's sort fix (commit 2e01462;
# results/<kit>/<corner>/extracted/pll_tuning.meas): every row met at every kit-corner but the
# ff clock's duty on both kits (below).
# ---- measured and failing: the extracted SG13G2 ff clock's duty above the band
# (results/sg13g2/ff/extracted/pll_tuning.meas, full form at commit 2e01462's inputs): 50.80..51.81 %
# over 100 MHz..1 GHz (the duty row, met), 52.1..53.8 % from 1.64 GHz up to the rail (2.63 GHz).
# The other way from SKY130's: on the extracted SG13G2 PLL the VCO output buffer to outn is 7..16
# ps slower than the one to outp (results/sg13g2/<corner>/extracted/duty_split.meas; docs/porting.md,
# 'Where the clock's duty error comes from'); at the ff rail the corrector's own reset path adds
# 11 ps more than its set path. The attempt below is a trial on a copy of the extraction.
expect sg13g2 ff extracted clk_duty -best 50.802%,53.824% \
    -attempt {83c13d6 {trial: the corrector's dummy gate load on outp doubled on a copy of the extracted netlist (docs/porting.md): the buffers even, the corrector's set path slower} {44.45%,50.24%}}
# ---- measured and failing: the extracted SKY130 ff clock's duty over the whole control range
# (results/sky130/ff/extracted/pll_tuning.meas, full form at commit 2e01462's inputs): 47.6 % from
# vc_hi (1.98 GHz) to the rail (2.07 GHz), 47.97 % at 1.76 GHz; inside the band 100 MHz..1 GHz
# 48.32..49.08 % (the duty row, met). Where it comes from (bench/duty_split.spice, results/sky130/
# ff/extracted/duty_split.meas; docs/porting.md, 'Where the clock's duty error comes from'): the
# VCO output buffer to outp is 15.4 ps slower than the one to outn at vc_hi (the ring's taps split
# 49.86 %); the corrector's dummy gate load on outp adds to it. The attempt below is a trial on a
# copy of the extracted netlist, not a design change.
expect sky130 ff extracted clk_duty -best 47.605%,49.077% \
    -attempt {87b4c11 {trial: the corrector's dummy gates moved from outp to outn on a copy of the extracted netlist (docs/porting.md)} {48.81%,49.21%}}
# (the schematic full-form tuning re-run after cf822d7 at every kit-corner: the clock rows met but
# SKY130 ss's duty, listed above)
# ---- measured and failing: the SG13G2 ss closed loop at N = 20 does not lock in the short form's
# window, before and after the dividers' 2x clock inputs (results/sg13g2/ss/schematic/pll_lock.meas:
# commit 3b6c68e locked_n20 0, the feedback's mean 50.31 MHz; after cf822d7 locked_n20 0, 50.15
# MHz; no cycle slip; the pre-bias passes end at 1.016 GHz), and with pll_op's node sets (commit
# a8a38ea: locked_n20 0, 50.148 MHz). SKY130 ss now shows the same (below). Not analysed yet.
foreach r {reference power lock spo lock_duty} {
    expect sg13g2 ss schematic $r -best none
}
# The SG13G2 ff closed loop after cf822d7: locks in 460 ns, SPO -6.85 ps, 3.013 mW (met).

# ---- the extracted SG13G2 PLL's feedback divider stopped below the VCO's top (tt: no edge at the
# rail, 1.78 GHz; ss: none from 1.067 GHz up), because the corrector's clock at the top of the range
# (0..1.095 V, 125 ps edges) left the divider's unit input inverter short of a full swing and the
# T flip-flop's clock pulse at 102..161 ps (docs/porting.md, 'Feedback divider'). The dividers'
# input inverters became 2x (commit cf822d7): the extracted SG13G2 tt full form gives feedback
# edges at every point, the rail included (results/sg13g2/tt/extracted/pll_tuning.meas); its entry
# left this file, and the ss/ff ones are stale above.

# ---- not measured: the pull-in row needs the closed loop's full form (from vctl = 0 V); the
# lock-from-a-discharged-filter bench of issue 16 replaces it
expect * * schematic pull_in -why "closed-loop full form not run (issue 16: lock from the rail)"

# ---- measured and failing: the static phase offset (issue 17 takes these on). Figures from the
# committed results (results/<kit>/<corner>/schematic/); attempts from the commits named.
# SG13G2 ff passed (18.18 ps) before issue 14's VCO and corrector changes moved the loop's lock
# point and load, failed at 24.01 ps after them, and passes in the run with the shift-register
# divider and 1 Gohm shunts (2.8 ps; results/sg13g2/ff/schematic/pll_lock.meas): its entry left.
# SKY130 tt passed at 19.64 ps (results at d359bc1), failed at 21.45 ps after issue 35's duty
# corrector, and passes again in the run with the shift-register divider and the lock bench's
# 1 Gohm shunts (13.76 ps, drift 1.12 ps; results/sky130/tt/schematic/pll_lock.meas): its entry
# left this file; issue 17 still has to show the SPO at every corner and over Monte Carlo.
# SG13G2 tt: 30.77 ps with the shift-register divider and the 1 Gohm shunts (commit 5bb673c);
# with the divider's 2x clock inputs (commit cf822d7, results/sg13g2/tt/schematic/pll_lock.meas)
# -16.53 ps: met, its entry left this file. How much of that is the change and how much the
# closed loop's numerics (issue 16: -13..-33 ps from the first time step alone) was not measured.
expect sky130 ss schematic spo_cb -best 78.12ps \
    -attempt {4ff8c95 "charge balance at vco_tuning's v_1g, trimmed DN code; UP path late at 1.62 V, 125 C (nominal R/C)" +84ps} \
    -attempt {4ff8c95 "UP gate switches 3x wider (docs/porting.md, not kept)" "no gain"} \
    -attempt {8e6bd59 "the same bench at the spec's ss corner: high R and C (issue 13)" +78.12ps}
# At ff with the kit's nominal R/C this row passed (-17.6 ps); with low R and C (issue 13) the
# trimmed offset doubles: the bias current and Icp rise (16.2/16.7 uA against 15.1/15.6 at tt)
# and the DN trim code chosen from DC currents no longer cancels the timing part (issue 17).
expect sky130 ff schematic spo_cb -best 35.792ps \
    -attempt {423ac3d "the same bench re-run after issue 14 (VCO resized: the 1 GHz control voltage moved)" -35.79ps} \
    -attempt {4ff8c95 "charge balance at vco_tuning's v_1g, trimmed DN code (nominal R/C)" -17.6ps} \
    -attempt {8e6bd59 "the same bench at the spec's ff corner: low R and C (issue 13)" -35.46ps}
expect sg13g2 ss schematic spo_cb -best 422.7ps \
    -attempt {4ff8c95 "charge balance at vco_tuning's v_1g (0.721 V), trimmed DN code" +422ps} \
    -attempt {4ff8c95 "UP gate switches 3x wider (docs/porting.md, not kept)" "no gain"} \
    -attempt {4ff8c95 "UP pull-off 2x faster (docs/porting.md, not kept)" "about half"}
# The Monte Carlo rows take a figure only from 30 runs since issue 24 (the request's count): the
# 5-run figures of the first attempt are a smaller sample, not a better design.
expect sky130 tt schematic spo_mc -best 55.076ps \
    -attempt {423ac3d "the same bench re-run after issue 14 (kit table changed; the PLL's bias and CP unchanged)" 55.076ps} \
    -attempt {d361a8f "5-run Monte Carlo by charge balance, DC DN trim per run" 21.7ps} \
    -attempt {40b70b4 "the same bench with 30 runs (issue 24: the rows need 30)" 52.709ps}
expect sg13g2 tt schematic spo_mc -best 46.622ps \
    -attempt {d361a8f "5-run Monte Carlo by charge balance, DC DN trim per run" 33.8ps} \
    -attempt {40b70b4 "the same bench with 30 runs (issue 24: the rows need 30)" 46.622ps}

# ---- power at SKY130 (issue 14): the closed loop at tt (4.14 mW at commit 423ac3d) and the
# VCO path at ff (4.43 mW) failed with the laid-out wiring in the schematic; issue 35's duty
# corrector (a keeper that no longer fights the output inverters) brought them to 3.76 and
# 3.88 mW (committed results), within the 4 mW limit, and their entries left this file.

# ---- measured and failing: VIC I-V linearity (a row since issue 24). Over the locking window
# (the control voltages of 100 MHz and 1 GHz) the slope of the VIC current against the control
# voltage must stay within the 0.6..1.6 Kvco spread the loop filter is designed for (hand
# analysis, dsn(kv_spread)). It does not near 100 MHz on both kits: there the VCR device has
# just turned on (first breakpoint of analysis/pll.tcl), the standby current carries the ring and
# the slope is 0.13..0.55 of the window's mean; at SKY130 ff the greatest slope passes 1.6 too.
# No attempt yet: issue 14 resized the ring and (SG13G2) the VCR for the extracted PLL's range,
# which moved these figures (best figures of the re-run at commit 423ac3d; SKY130 ff's greatest
# slope and both least slopes got no better); the loop's Kvco is issue 16's. (Since issue 25 the slopes are of whole 50 mV segments, their least and greatest a
# declared reduction: the greatest moved, e.g. SG13G2 ss 1.80 -> 1.41; the least did not.)
# SKY130 tt: after issue 35's duty corrector 334.65m,1.3827 (336.55m,1.3517 before): the
# locking window's ends move with the VCO's tuning under the corrector's load.
expect sky130 tt schematic vic_linearity -best 334.65m,1.3827
expect sky130 ss schematic vic_linearity -best 414.01m,1.2976
expect sky130 ff schematic vic_linearity -best 145.98m,1.6106
expect sg13g2 tt schematic vic_linearity -best 460.78m,1.3647
expect sg13g2 ss schematic vic_linearity -best 443.69m,1.4619
expect sg13g2 ff schematic vic_linearity -best 450.25m,1.2839

# ---- the planted fault 'half of one CP DN cell (SPO past its limit)': caught on both kits in all
# three cases since pll_lock starts from pll_op's node sets (commit a8a38ea; results/<kit>/faults/):
# the loop with the halved DN unit locks with an SPO of -56.8 ps (SKY130) and -197.5 ps (SG13G2),
# its intact control passing (5.25 ps, 15.71 ps); its entries left this file. (The case also
# counts a loop that runs and gives no SPO as failing the spo row: bench/faults/run.tcl.)


# ---- the closed loop at SKY130 ss and ff: its first operating point (the first pre-bias pass)
# failed gmin and source stepping and fell into ngspice's transient-op fallback, where it made no
# progress in 17..19 CPU minutes (commits 19b83c9, 62aadad, 8e6bd59). With pll_op's operating
# point as node sets (commit a8a38ea) both run (results/sky130/{ss,ff}/schematic/pll_lock.meas):
# SKY130 ss trims to code 5 (-0.16 %) and does not lock in the short form's 0.7 us window
# (locked_n20 0, no cycle slip, the feedback's mean 50.116 MHz: 0.23 % above the reference, as
# the SG13G2 ss loop above); its supply row met. SKY130 ff locks in 100 ns with an SPO of -22.8 ps
# and draws 4.765 mW (the VCO path's power at ff is listed failing above as well). No attempt yet.
foreach r {reference power lock spo lock_duty} {
    expect sky130 ss schematic $r -best none
}
expect sky130 ff schematic power -best 4.7648mW
expect sky130 ff schematic spo -best 22.76ps
# The SG13G2 closed loop re-run with the node sets (commit a8a38ea): tt SPO -15.7 ps, 2.537 mW,
# lock 400 ns; ff SPO -16.7 ps, 3.013 mW, lock 460 ns (met); ss no lock (above).

# ==== begin: the PVT matrix (issue 26)
# ---- the PVT matrix (issue 26): items measured and failing at points of the matrix (short
# forms, results/<kit>/<point>/schematic/), each with its figure; entries written from the
# unmet list's own output on the results committed with them. No attempt on any yet: the
# matrix is new; what each failure comes from is in docs/porting.md, 'The PVT matrix', and
# beside each group.
# (expect_failing <kit> <row> {<point> <best> ...}: one entry per point, each with its figure)
proc expect_failing {kit row pairs} { foreach {p b} $pairs { expect $kit $p schematic $row -best $b } }
# sg13g2 cp_code_current:
#   As cp_current at -40 C; above 1.4 x the code's design current at ff, 125 C.
expect_failing sg13g2 cp_code_current {
    tt_m40_lo 547.71m,523.48m,509.32m,499.62m,492.39m,486.73m,482.12m,478.27m,474.99m,472.15m,469.65m,467.43m,465.44m,463.65m,462.01m,521.93m,499.17m,486.31m,477.5m,470.94m,465.78m,461.58m,458.07m,455.08m,452.49m,450.22m,448.21m,446.42m,444.81m,443.36m
    tt_m40_nom 595.15m,566.58m,549.81m,538.31m,529.74m,523.02m,517.56m,513m,509.12m,505.76m,502.81m,500.19m,497.85m,495.74m,493.81m,569.35m,542.65m,527.29m,516.74m,508.87m,502.68m,497.65m,493.45m,489.88m,486.79m,484.09m,481.72m,479.61m,477.72m,476.02m
    tt_m40_hi 639.72m,606.79m,587.41m,574.11m,564.2m,556.43m,550.13m,544.87m,540.39m,536.52m,533.13m,530.12m,527.42m,525m,522.79m,614.12m,583.39m,565.52m,553.21m,544.01m,536.79m,530.93m,526.04m,521.88m,518.3m,515.18m,512.44m,510m,507.83m,505.88m
    tt_27_lo 732.36m,694.26m,673.55m,659.97m,650.15m,642.6m,636.57m,631.59m,627.38m,623.75m,620.58m,617.77m,615.25m,612.97m,610.9m,709.21m,671.35m,651.78m,639.17m,630.18m,623.37m,618.01m,613.65m,610.02m,606.94m,604.27m,601.93m,599.85m,597.98m,596.26m
    ss_m40_lo 450.27m,431.49m,420.51m,412.97m,407.36m,402.95m,399.37m,396.38m,393.83m,391.62m,389.68m,387.95m,386.41m,385.01m,383.74m,421.46m,405.08m,395.61m,389.13m,384.31m,380.53m,377.46m,374.89m,372.71m,370.82m,369.16m,367.68m,366.36m,365.17m,364.09m
    ss_m40_nom 493.51m,470.97m,457.69m,448.55m,441.74m,436.39m,432.05m,428.41m,425.32m,422.64m,420.29m,418.21m,416.34m,414.65m,413.12m,464.01m,444.27m,432.69m,424.71m,418.76m,414.09m,410.3m,407.13m,404.43m,402.09m,400.04m,398.23m,396.62m,395.16m,393.85m
    ss_m40_hi 534.17m,507.82m,492.22m,481.48m,473.47m,467.18m,462.07m,457.8m,454.17m,451.02m,448.26m,445.82m,443.63m,441.65m,439.86m,504.25m,481.06m,467.3m,457.81m,450.71m,445.13m,440.6m,436.82m,433.6m,430.82m,428.38m,426.23m,424.32m,422.6m,421.05m
    ss_27_lo 609.11m,578.62m,561.99m,551.06m,543.16m,537.1m,532.24m,528.24m,524.86m,521.95m,519.4m,517.15m,515.14m,513.33m,511.68m,580.1m,551.74m,536.62m,526.79m,519.77m,514.45m,510.25m,506.85m,504.04m,501.66m,499.61m,497.84m,496.27m,494.86m,493.58m
    ss_27_nom 658.32m,622.7m,603.2m,590.38m,581.12m,574m,568.32m,563.63m,559.69m,556.3m,553.34m,550.74m,548.41m,546.32m,544.42m,629.47m,596.33m,578.48m,566.86m,558.54m,552.25m,547.3m,543.29m,539.98m,537.2m,534.81m,532.75m,530.94m,529.34m,527.91m
    ss_27_hi 704.1m,663.38m,641.05m,626.36m,615.74m,607.6m,601.1m,595.74m,591.24m,587.37m,584.01m,581.05m,578.41m,576.05m,573.91m,675.64m,637.68m,617.11m,603.68m,594.08m,586.82m,581.11m,576.5m,572.69m,569.48m,566.75m,564.38m,562.32m,560.49m,558.87m
    ff_m40_lo 675.17m,643.71m,625.39m,612.87m,603.56m,596.27m,590.35m,585.41m,581.2m,577.55m,574.35m,571.5m,568.95m,566.65m,564.55m,658.36m,624.57m,606.63m,594.51m,585.5m,578.44m,572.71m,567.94m,563.89m,560.41m,557.37m,554.71m,552.34m,550.23m,548.33m
    ff_m40_nom 727.98m,691.45m,670.13m,655.55m,644.72m,636.25m,629.37m,623.63m,618.75m,614.53m,610.83m,607.55m,604.61m,601.97m,599.56m,711.97m,673.44m,652.58m,638.4m,627.87m,619.62m,612.94m,607.39m,602.69m,598.66m,595.16m,592.1m,589.38m,586.97m,584.8m
    ff_125_lo 1.3853,1.2583,1.2074,1.1779,1.1578,1.1428,1.1311,1.1214,1.1134,1.1064,1.1004,1.0949,1.09,1.0855,1.0812,1.533,1.327,1.2506,1.2094,1.183,1.1642,1.1498,1.1381,1.128,1.1188,1.1102,1.1022,1.0947,1.0877,1.0808
    ff_125_nom 1.4609,1.3229,1.2671,1.2347,1.2129,1.1968,1.1841,1.1737,1.165,1.1576,1.1511,1.1454,1.1402,1.1356,1.1313,1.6133,1.3954,1.3142,1.2701,1.2419,1.2219,1.2068,1.1946,1.1845,1.1757,1.1677,1.1602,1.1531,1.1463,1.1399
    ff_125_hi 1.5304,1.3814,1.3208,1.2856,1.2618,1.2444,1.2309,1.2199,1.2106,1.2027,1.1958,1.1897,1.1843,1.1794,1.175,1.6873,1.4576,1.3715,1.3247,1.2946,1.2733,1.2572,1.2444,1.2339,1.2249,1.217,1.2099,1.2034,1.1971,1.191
    sf_m40_lo 562.16m,536.85m,522.19m,512.19m,504.77m,498.97m,494.27m,490.35m,487.01m,484.12m,481.58m,479.34m,477.32m,475.5m,473.85m,531.88m,509.19m,496.15m,487.25m,480.64m,475.46m,471.26m,467.75m,464.77m,462.19m,459.94m,457.95m,456.18m,454.59m,453.15m
    sf_m40_nom 609.94m,580.13m,562.78m,550.94m,542.15m,535.29m,529.72m,525.08m,521.13m,517.73m,514.74m,512.09m,509.72m,507.58m,505.64m,579.54m,552.72m,537.13m,526.46m,518.52m,512.3m,507.26m,503.07m,499.5m,496.43m,493.75m,491.39m,489.29m,487.42m,485.75m
    sf_m40_hi 654.86m,620.52m,600.49m,586.81m,576.67m,568.74m,562.31m,556.97m,552.43m,548.5m,545.06m,542.02m,539.3m,536.85m,534.63m,624.58m,593.55m,575.37m,562.91m,553.64m,546.38m,540.5m,535.61m,531.46m,527.89m,524.78m,522.06m,519.64m,517.49m,515.57m
    fs_m40_lo 535.26m,512.02m,498.33m,488.89m,481.84m,476.3m,471.78m,468m,464.77m,461.96m,459.5m,457.31m,455.34m,453.56m,451.93m,515.14m,491.35m,478.46m,469.69m,463.13m,457.96m,453.75m,450.22m,447.2m,444.59m,442.3m,440.27m,438.46m,436.84m,435.37m
    fs_m40_nom 582.48m,555.06m,538.82m,527.62m,519.24m,512.66m,507.3m,502.81m,498.99m,495.67m,492.75m,490.17m,487.84m,485.75m,483.84m,562.44m,534.86m,519.56m,509.07m,501.21m,495.03m,489.98m,485.77m,482.17m,479.07m,476.35m,473.95m,471.82m,469.91m,468.19m
    fs_m40_hi 626.81m,595.17m,576.39m,563.42m,553.73m,546.11m,539.91m,534.73m,530.31m,526.49m,523.13m,520.15m,517.48m,515.07m,512.88m,607.03m,575.61m,557.86m,545.63m,536.47m,529.26m,523.39m,518.48m,514.31m,510.71m,507.57m,504.8m,502.35m,500.15m,498.18m
    fs_27_lo 717.24m,680.51m,660.37m,647.07m,637.42m,629.99m,624.02m,619.09m,614.91m,611.31m,608.16m,605.36m,602.86m,600.6m,598.54m,701.35m,662.01m,642.31m,629.69m,620.68m,613.85m,608.45m,604.04m,600.35m,597.21m,594.48m,592.08m,589.95m,588.03m,586.28m
    ffrh_m40_lo 513.73m,490.74m,476.89m,467.22m,459.93m,454.15m,449.43m,445.46m,442.06m,439.11m,436.5m,434.19m,432.11m,430.23m,428.51m,503.27m,476.66m,462.64m,453.21m,446.15m,440.56m,435.98m,432.14m,428.85m,425.99m,423.49m,421.26m,419.27m,417.48m,415.86m
    ffrh_m40_nom 554.95m,528.31m,512.2m,500.94m,492.44m,485.72m,480.22m,475.6m,471.65m,468.22m,465.2m,462.51m,460.11m,457.93m,455.95m,545.19m,514.96m,498.81m,487.81m,479.55m,473.01m,467.66m,463.17m,459.33m,456.01m,453.09m,450.51m,448.21m,446.14m,444.27m
    ffrh_m40_hi 593.82m,563.53m,545.15m,532.31m,522.62m,514.96m,508.69m,503.43m,498.94m,495.04m,491.61m,488.56m,485.82m,483.36m,481.11m,584.76m,551.02m,532.71m,520.14m,510.67m,503.19m,497.06m,491.92m,487.54m,483.74m,480.42m,477.49m,474.87m,472.53m,470.42m
}
# sg13g2 cp_current:
#   At -40 C (and ss at 27 C) Icp below 9.6 uA: SG13G2's constant-gm reference current falls
#   with temperature (it doubles from -40 to 125 C: bench/bias.spice iref_tmin, iref_tmax).
expect_failing sg13g2 cp_current {
    tt_m40_lo 7.6524uA,7.3291uA
    tt_m40_nom 8.208uA,7.8952uA
    tt_m40_hi 8.7179uA,8.4166uA
    ss_m40_lo 6.3421uA,5.9983uA
    ss_m40_nom 6.8546uA,6.514uA
    ss_m40_hi 7.3248uA,6.9891uA
    ss_27_lo 8.4518uA,8.1097uA
    ss_27_nom 9.0181uA,8.6927uA
    ss_27_hi 9.5319uA,9.224uA
    ff_m40_lo 9.3665uA,9.087uA
    sf_m40_lo 7.8456uA,7.484uA
    sf_m40_nom 8.4013uA,8.0491uA
    sf_m40_hi 8.9115uA,8.5697uA
    fs_m40_lo 7.488uA,7.2035uA
    fs_m40_nom 8.045uA,7.7723uA
    fs_m40_hi 8.5557uA,8.2957uA
    ffrh_m40_lo 7.1273uA,6.9142uA
    ffrh_m40_nom 7.6096uA,7.4107uA
    ffrh_m40_hi 8.0549uA,7.8707uA
}
# sg13g2 divider:
#   At sf, 27 C, 10 % low supply the feedback divider miscounts at N = 4 with the bench's
#   1.2 GHz input (4.33 input periods per output period; bench/divider.spice r_fb_2): slow nMOS
#   at low supply. Not analysed yet.
expect_failing sg13g2 divider {
    sf_27_lo 1,0
}
# sg13g2 duty:
#   With slow nMOS and fast pMOS (sf) the corrected clock at 1 GHz runs high (52.1..53.1 %):
#   the duty corrector's balance moves with the devices' skew. Not analysed yet.
expect_failing sg13g2 duty {
    sf_m40_nom 49.902%,52.589%
    sf_m40_hi 49.739%,52.248%
    sf_27_lo 49.884%,53.033%
    sf_27_nom 49.907%,52.198%
    sf_27_hi 49.85%,52.058%
    sf_125_lo 49.908%,53.133%
    sf_125_nom 49.772%,52.641%
    sf_125_hi 49.851%,52.713%
}
# sg13g2 mismatch:
#   At -40 C with slow nMOS the CP current is 6..8 uA (cp_current failing there) and the UP/DN
#   mismatch after trim passes 2 %.
expect_failing sg13g2 mismatch {
    ss_m40_lo 3.7547%
    ss_m40_nom 3.1693%
    ss_m40_hi 2.6704%
    sf_m40_lo 2.2396%
}
# sg13g2 pfd_dead_zone:
#   The PFD's small-error gain at -40 C and slow or high-R points: not analysed yet.
expect_failing sg13g2 pfd_dead_zone {
    ss_m40_lo 251.86m
    ss_27_hi 327.66m
    sf_m40_nom 221.68m
    ffrh_m40_lo 224.05m
    ffrh_m40_nom 435.21m
}
# sg13g2 pfd_transfer:
#   The PFD's transfer at fs, 27 C: not analysed yet.
expect_failing sg13g2 pfd_transfer {
    fs_27_nom 999.95m
}
# sg13g2 trim_cover:
#   At -40 C (and slow devices at 27 C) the trim range covers 0.46..1.0 of the Monte Carlo's
#   3-sigma spread: the spread grows as the CP current falls (cp_current failing at most of these
#   points).
expect_failing sg13g2 trim_cover {
    tt_m40_lo 672.48m
    tt_m40_nom 727.38m
    tt_m40_hi 781.11m
    ss_m40_lo 460.09m
    ss_m40_nom 498.14m
    ss_m40_hi 535.04m
    ss_27_lo 737.71m
    ss_27_nom 806.54m
    ss_27_hi 875.14m
    ff_m40_lo 999.24m
    sf_m40_lo 590.6m
    sf_m40_nom 638.3m
    sf_m40_hi 684.55m
    sf_27_lo 945.74m
    fs_m40_lo 773.4m
    fs_m40_nom 837.86m
    fs_m40_hi 901.21m
    ffrh_m40_lo 942.18m
}
# sg13g2 vco_oscillates:
#   No full period in the second half of a bottom step at -40 C (and ss, sf at 27 C): the ring
#   stops at the bottom of the control range or runs below the bench's floor (16 MHz).
expect_failing sg13g2 vco_oscillates {
    tt_m40_lo 0
    tt_m40_nom 0
    tt_m40_hi 0
    ss_m40_lo 0
    ss_m40_nom 0
    ss_m40_hi 0
    ss_27_lo 0
    ss_27_nom 0
    ss_27_hi 0
    sf_m40_lo 0
    sf_m40_nom 0
    sf_m40_hi 0
    sf_27_lo 0
    fs_m40_lo 0
    fs_m40_nom 0
    fs_m40_hi 0
}
# sg13g2 vco_range:
#   fmin above 100 MHz at 125 C (tt 130..141 MHz, fs about 200 MHz, ff about 380 MHz: the
#   VCO's standby current grows with the reference current and with leakage); fmax below 1 GHz
#   (and the bottom below the floor) at slow devices, cold, 10 % low supply.
expect_failing sg13g2 vco_range {
    tt_125_lo 130.09MHz,1.4323GHz
    tt_125_nom 135.64MHz,1.7213GHz
    tt_125_hi 141.03MHz,1.991GHz
    ss_m40_lo 0Hz,663.77MHz
    ss_27_lo 0Hz,874.36MHz
    ff_125_lo 364.57MHz,1.727GHz
    ff_125_nom 380.11MHz,2.0307GHz
    ff_125_hi 395.47MHz,2.3079GHz
    sf_m40_lo 0Hz,935.54MHz
    fs_125_lo 195.66MHz,1.4071GHz
    fs_125_nom 204.89MHz,1.6958GHz
    fs_125_hi 214.34MHz,1.9631GHz
}
# sg13g2 vco_startup:
#   The VCO does not start at the bottom of the control range at -40 C with slow nMOS (as
#   vco_oscillates there).
expect_failing sg13g2 vco_startup {
    ss_m40_lo 0
    ss_m40_nom 0
    sf_m40_lo 0
}
# sg13g2 vic_linearity:
#   Fails at the three corners too (entries above): the VIC's slope near 100 MHz.
expect_failing sg13g2 vic_linearity {
    tt_27_lo 554.14m,1.3278
    tt_27_nom 460.78m,1.3647
    tt_27_hi 446.52m,1.4149
    tt_125_lo 2.798m,3.0584
    tt_125_nom 2.7703m,2.6212
    tt_125_hi 2.8749m,2.8557
    ss_125_lo 443.69m,1.4619
    ss_125_nom 420.52m,1.6432
    ss_125_hi 339.63m,1.7036
    ff_m40_lo 523.31m,1.2142
    ff_m40_nom 428.53m,1.2566
    ff_m40_hi 450.25m,1.2839
    ff_27_lo 379.88m,1.4982
    ff_27_nom 346.61m,1.5753
    ff_27_hi 315.66m,1.3381
    ff_125_lo 16.626m,2.5265
    ff_125_nom 17.274m,2.6908
    ff_125_hi 17.636m,2.7942
    sf_27_hi 424.49m,1.2946
    sf_125_lo 353.77m,1.6438
    sf_125_nom 328.91m,1.3947
    sf_125_hi 327.59m,1.4533
    fs_m40_hi 404.6m,1.3506
    fs_27_lo 461.93m,1.4007
    fs_27_nom 478.53m,1.509
    fs_27_hi 388.28m,1.5416
    fs_125_lo 5.8307m,2.9145
    fs_125_nom 5.9898m,2.5157
    fs_125_hi 6.1682m,2.6723
    ssrl_125_lo 432.98m,1.342
    ssrl_125_nom 368.89m,1.4455
    ssrl_125_hi 344.61m,1.5032
    ffrh_m40_lo 580.17m,1.2293
    ffrh_m40_nom 559.72m,1.3045
    ffrh_m40_hi 330.08m,1.2897
}
# sky130 bias_startup:
#   At -40 C with the supply 10 % low the constant-gm reference settles in a low-current state
#   (bench/bias.spice iref 0.2..0.6 uA against about 7 uA) and its start-up does not pull it out.
expect_failing sky130 bias_startup {
    tt_m40_lo 0
    ss_m40_lo 0
    sf_m40_lo 0
    fs_m40_lo 0
}
# sky130 cp_code_current:
#   As cp_current: the low state at -40 C, 10 % low supply; above 1.4 x the code's design
#   current at ff, 125 C.
expect_failing sky130 cp_code_current {
    tt_m40_lo 809.93m,809.26m,139.92m,808.77m,139.74m,139.7m,139.67m,807.89m,42.137m,807.2m,806.77m,806.25m,805.63m,804.88m,803.98m,774.11m,772.86m,134.16m,773.53m,133.63m,133.51m,133.43m,40.483m,40.43m,774.36m,773.92m,773.23m,772.19m,770.73m,768.71m
    ss_m40_lo 184.81m,184.2m,184.02m,183.96m,183.95m,183.95m,183.97m,685.44m,685.41m,685.34m,685.2m,685m,684.74m,684.39m,683.96m,177.64m,176.19m,175.67m,175.45m,175.36m,175.33m,175.33m,655.59m,655.8m,655.88m,655.84m,655.63m,655.25m,654.64m,653.75m
    ff_m40_lo 985.04m,983.35m,982.21m,60.97m,60.891m,60.838m,979.14m,978.4m,60.752m,976.77m,975.79m,974.67m,973.33m,971.72m,969.74m,944.02m,941.65m,941.27m,59.017m,58.818m,58.672m,941.14m,940.8m,58.402m,939.29m,937.94m,935.98m,933.22m,929.37m,924.13m
    ff_125_lo 1.7601,1.5917,1.5371,1.51,1.4938,1.4828,1.4747,1.4683,1.4629,1.458,1.4531,1.448,1.4421,1.4349,1.4259,1.7315,1.5603,1.5046,1.4771,1.4607,1.4495,1.4411,1.4341,1.4275,1.4204,1.4118,1.4005,1.3854,1.3657,1.342
    ff_125_nom 1.8999,1.6721,1.5982,1.5619,1.5404,1.5261,1.516,1.5084,1.5024,1.4975,1.4934,1.4899,1.4868,1.4839,1.4812,1.8791,1.6467,1.5711,1.5339,1.5119,1.4974,1.4871,1.4794,1.4733,1.4683,1.4639,1.4601,1.4564,1.4527,1.4487
    ff_125_hi 2.0674,1.7621,1.6631,1.6145,1.5859,1.567,1.5537,1.5438,1.5361,1.5301,1.5251,1.521,1.5175,1.5144,1.5118,2.0551,1.7432,1.6414,1.5914,1.5619,1.5425,1.5289,1.5187,1.5109,1.5047,1.4996,1.4953,1.4917,1.4886,1.4857
    sf_m40_lo 842.15m,179.1m,179.17m,179.28m,845.85m,846.25m,179.54m,179.6m,179.66m,179.71m,179.76m,179.8m,179.84m,179.88m,179.92m,817.44m,175.25m,174.58m,174.23m,817.21m,817.64m,173.86m,173.82m,173.8m,173.79m,173.79m,173.8m,173.82m,173.84m,173.86m
    sf_125_lo 1.4505,1.3201,1.2779,1.2573,1.2451,1.237,1.2312,1.2268,1.2232,1.2202,1.2175,1.215,1.2126,1.2101,1.2073,1.438,1.3016,1.2568,1.2345,1.2213,1.2124,1.2059,1.2009,1.1967,1.193,1.1894,1.1857,1.1814,1.1762,1.1695
    sf_125_nom 1.5418,1.3756,1.3216,1.2952,1.2796,1.2694,1.2621,1.2567,1.2525,1.2491,1.2463,1.244,1.2419,1.2401,1.2385,1.5371,1.363,1.3054,1.2769,1.2599,1.2486,1.2407,1.2347,1.23,1.2262,1.2231,1.2204,1.218,1.2158,1.2138
    sf_125_hi 1.6449,1.4348,1.3664,1.3329,1.3131,1.3,1.2908,1.284,1.2787,1.2745,1.2711,1.2683,1.2659,1.2638,1.262,1.6485,1.4282,1.3553,1.319,1.2974,1.2831,1.2729,1.2653,1.2595,1.2548,1.251,1.2478,1.2451,1.2428,1.2407
    fs_m40_lo 777.46m,96.139m,95.814m,95.62m,771.76m,770.99m,95.312m,95.248m,95.195m,95.148m,95.106m,95.07m,764.81m,95.005m,761.75m,732.77m,91.163m,90.605m,90.285m,731.94m,732.11m,89.845m,89.774m,89.722m,89.683m,89.654m,89.632m,726.83m,89.604m,720.57m
    ssrl_125_lo 1.4286,1.4123,1.4065,1.4033,1.4011,1.3993,1.3976,1.396,1.3941,1.3919,1.389,1.3854,1.3803,1.3735,1.3641,1.4012,1.3791,1.371,1.3666,1.3636,1.3612,1.3589,1.3562,1.3527,1.3478,1.3403,1.3291,1.3133,1.2927,1.2681
    ssrl_125_nom 1.4727,1.4512,1.4434,1.4392,1.4365,1.4346,1.433,1.4317,1.4305,1.4294,1.4284,1.4273,1.4261,1.4249,1.4235,1.4535,1.4242,1.4131,1.4072,1.4035,1.4009,1.3988,1.3972,1.3957,1.3942,1.3927,1.3911,1.3893,1.387,1.3841
    ssrl_125_hi 1.5129,1.4855,1.4753,1.4699,1.4664,1.464,1.4621,1.4606,1.4593,1.4582,1.4571,1.4562,1.4554,1.4545,1.4537,1.5023,1.4648,1.4504,1.4426,1.4377,1.4343,1.4317,1.4297,1.428,1.4266,1.4253,1.4242,1.4231,1.4221,1.421
    ffrh_m40_lo 724.59m,73.852m,722.64m,722.04m,73.392m,73.34m,73.303m,720.33m,719.95m,719.56m,719.16m,73.202m,73.189m,717.81m,717.28m,695.35m,71.833m,692.07m,691.9m,70.776m,70.619m,70.5m,691.93m,691.87m,691.75m,691.54m,70.184m,70.149m,690.21m,689.44m
}
# sky130 cp_current:
#   At -40 C, supply 10 % low: the bias reference's low state (bias_startup). At ff and ssrl,
#   125 C: Icp above 22.4 uA, the constant-gm current rising with temperature and with low R
#   (the opposite-R/C analysis of spec/spec.tcl spec(pvt,process)).
expect_failing sky130 cp_current {
    tt_m40_lo 12.926uA,647.73nA
    ff_125_lo 23.493uA,22.945uA
    ff_125_nom 24.134uA,23.67uA
    ff_125_hi 24.7uA,24.299uA
    sf_m40_lo 2.8737uA,2.7811uA
    fs_m40_lo 1.524uA,1.4364uA
    ssrl_125_nom 22.908uA,22.355uA
    ssrl_125_hi 23.369uA,22.875uA
}
# sky130 cp_dac_monotonic:
#   At -40 C, supply 10 % low: the bias reference's low state (bias_startup).
expect_failing sky130 cp_dac_monotonic {
    tt_m40_lo 0
    ff_m40_lo 0
    sf_m40_lo 0
    fs_m40_lo 0
    ffrh_m40_lo 0
}
# sky130 duty:
#   Since issue 35's corrector (kits/sky130.tcl) at three points: 52.1 % at ff 125 C, 10 % low supply,
#   and 47.2 / 47.9 % with fs devices at -40 / 27 C, 10 % low supply (the output divider's outputs
#   and the corrected clock at 1 GHz). Before it 22 points failed (46.0..53.2 %). Not analysed yet.
expect_failing sky130 duty {
    ff_125_lo 49.679%,52.094%
    fs_m40_lo 47.167%,52.115%
    fs_27_lo 47.921%,51.953%
}
# sky130 mismatch:
#   At -40 C, supply 10 % low: the bias reference's low state (bias_startup).
expect_failing sky130 mismatch {
    tt_m40_lo 179.9%
    ss_m40_lo 177.7%
    ff_m40_lo 177.99%
    sf_m40_lo 131.54%
    fs_m40_lo 183.5%
    ffrh_m40_lo 151.45%
}
# sky130 pfd_dead_zone:
#   The PFD at the hot or cold skewed end (fs 125 C and 27 C at +10 %, sf -40 C at -10 %):
#   not analysed yet.
expect_failing sky130 pfd_dead_zone {
    sf_m40_lo 326.11m
    fs_27_hi 423.77m
    fs_125_hi -8.7258m
}
# sky130 pfd_transfer:
#   The PFD's transfer at 125 C, +10 % supply with fast nMOS (ff, fs): not analysed yet.
expect_failing sky130 pfd_transfer {
    ff_125_hi 950.3m
    fs_125_hi 700.59m
}
# sky130 trim_cover:
#   At -40 C, supply 10 % low: the bias reference's low state; at -40 C and 27 C with slow or
#   skewed devices the trim range covers 0.79..0.98 of the Monte Carlo's 3-sigma spread.
expect_failing sky130 trim_cover {
    tt_m40_lo 4.3754m
    tt_m40_nom 921.93m
    ss_m40_lo 5.0545m
    ss_m40_nom 786.97m
    ss_m40_hi 866.28m
    ss_27_lo 907.1m
    ff_m40_lo 5.5461m
    sf_m40_lo 29.427m
    sf_m40_nom 967.03m
    fs_m40_lo 5.1665m
    fs_m40_nom 893.7m
    fs_m40_hi 976.01m
    ffrh_m40_lo 19.886m
}
# sky130 vco_oscillates:
#   No full period in the second half of a bottom step (250 or 150 ns) at -40 C with slow nMOS:
#   the ring stops at the bottom of the control range or runs below the bench's floor (16 MHz).
expect_failing sky130 vco_oscillates {
    tt_m40_lo 0
    ss_m40_lo 0
    sf_m40_lo 0
    sf_m40_nom 0
}
# sky130 vco_power:
#   Since issue 35's corrector at four hot points with the supply 10 % high (4.01..4.07 mW at
#   1 GHz against 4 mW; tt, ff, sf, fs at 125 C): the VCO path's power grows with the square of the
#   supply; before it 17 points at every +10 % point failed (4.27..4.77 mW).
expect_failing sky130 vco_power {
    tt_125_hi 4.0228mW
    ff_125_hi 4.074mW
    sf_125_hi 4.0282mW
    fs_125_hi 4.0084mW
}
# sky130 vic_linearity:
#   Fails at the three corners too (entries above): the VIC's slope near 100 MHz.
expect_failing sky130 vic_linearity {
    tt_m40_lo 481.23m,1.2506
    tt_m40_nom 428.98m,1.3146
    tt_m40_hi 236.39m,1.4687
    tt_27_lo 440.5m,1.2774
    tt_27_nom 334.65m,1.3827
    tt_27_hi 217.54m,1.4649
    tt_125_lo 334.48m,1.3789
    tt_125_nom 312.44m,1.4086
    tt_125_hi 330.21m,1.3951
    ss_m40_lo 543.31m,1.2757
    ss_m40_nom 391.75m,1.3174
    ss_m40_hi 440.14m,1.3104
    ss_27_lo 437.26m,1.2663
    ss_27_nom 502.32m,1.2565
    ss_27_hi 237.19m,1.4308
    ss_125_lo 414.01m,1.2976
    ss_125_nom 309.75m,1.3821
    ss_125_hi 306.33m,1.4139
    ff_m40_lo 372.84m,1.3289
    ff_m40_nom 451.72m,1.2961
    ff_m40_hi 145.98m,1.6106
    ff_27_lo 456.59m,1.3019
    ff_27_nom 235.62m,1.5059
    ff_27_hi 207.59m,1.5453
    ff_125_lo 305.28m,1.4594
    ff_125_nom 321.71m,1.453
    ff_125_hi 230.76m,1.5237
    sf_m40_nom 451.1m,1.3027
    sf_m40_hi 483.77m,1.2949
    sf_27_lo 434.18m,1.2971
    sf_27_nom 476.23m,1.2849
    sf_27_hi 339.58m,1.39
    sf_125_lo 474.29m,1.2839
    sf_125_nom 333.05m,1.3922
    sf_125_hi 298.82m,1.4037
    fs_m40_lo 439.11m,1.4945
    fs_m40_nom 165.38m,1.5173
    fs_m40_hi 96.616m,1.6275
    fs_27_lo 282.53m,1.4019
    fs_27_nom 202.27m,1.478
    fs_27_hi 220.2m,1.4884
    fs_125_lo 303.36m,1.3875
    fs_125_nom 262.4m,1.4405
    fs_125_hi 147.05m,1.5937
    ssrl_125_lo 347.07m,1.3931
    ssrl_125_nom 303.03m,1.4254
    ssrl_125_hi 319.52m,1.41
    ffrh_m40_lo 405.07m,1.2593
    ffrh_m40_nom 422.55m,1.2969
    ffrh_m40_hi 200.71m,1.4187
}

# ---- the PVT matrix: items not measured at points of the matrix (no result), by reason
foreach {kit rows points why} {
    sg13g2 {duty divider vco_power} {
        sf_m40_lo ss_27_lo ss_m40_lo
    } {no 1 GHz point: bench/duty.spice takes the control voltages of 100 MHz, 500 MHz and 1 GHz from the point's own tuning curve, which stops below 1 GHz here (vco_range failing at this point), and its measurement finds no edge}
    sg13g2 {duty divider vco_power} {
        ss_27_hi
    } {no operating point: ngspice 'Transient op failed, timestep too small' in bench/duty.spice at this point (-40 C or 27 C, slow or skewed devices)}
    sg13g2 {vco_monotonic vic_linearity} {
        sf_m40_lo ss_27_lo ss_m40_lo
    } {no locking window: bench/vic_iv.spice needs the tuning curve's 100 MHz and 1 GHz crossings, which the VCO does not reach here (vco_range or vco_oscillates failing at this point)}
    sg13g2 {pfd_dead_zone} {
        fs_27_nom fs_m40_hi fs_m40_lo fs_m40_nom ss_m40_nom
    } {no operating point: ngspice 'Transient op failed, timestep too small' in bench/cp_deadzone.spice at this point (-40 C or 27 C, slow or skewed devices)}
    sg13g2 {pfd_transfer} {
        fs_m40_hi fs_m40_lo ss_m40_nom
    } {no operating point: ngspice 'Transient op failed, timestep too small' in bench/pfd.spice at this point (-40 C or 27 C, slow or skewed devices)}
    sg13g2 {pfd_transfer} {
        fs_27_lo fs_m40_nom
    } {a measurement of bench/pfd.spice found no edge (out of interval) at this point: not analysed yet}
} { foreach r $rows { foreach p $points { expect $kit $p schematic $r -why $why } } }
# ==== end: the PVT matrix
