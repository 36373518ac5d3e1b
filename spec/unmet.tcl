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
           vco_monotonic divider vco_power spo_cb spo_mc lock_duty pull_in} {
    expect * * extracted $r -why "no extracted run of this row's benches (issue 14 covers vco_range, duty, ring_stage_pex)"
}
# The extracted tuning bench at SKY130 ff: its first operating point (the extraction, with the
# schematic's node sets) falls into ngspice's transient-op fallback and had given no point after
# 50 minutes (commit 423ac3d, make pex-tuning KIT=sky130 MODE=full); the other five kit-corners
# converge by gmin or source stepping (docs/porting.md).
foreach r {vco_range duty} {
    expect sky130 ff extracted $r -why "extracted operating point in the transient-op fallback at SKY130 ff (issue 14)"
}
# ---- measured and failing: the extracted clock's duty at SKY130 tt. The open-loop tuning
# bench of the extracted PLL takes the duty at its points nearest 100 MHz, 500 MHz and 1 GHz:
# 48.75 % (121 MHz), 48.76 % (454 MHz) and 47.97 % (903 MHz); the extracted SKY130 corrector sits
# 2..3 % under its schematic with the wiring loads (50.3..50.6 %), the cell's internal wiring
# in the schematic notwithstanding (docs/porting.md). Attempts on the whole PLL's extraction:
expect sky130 tt extracted duty -best 47.967%,48.761% \
    -attempt {54e6f89 "compact ring layout and floorplan, wiring loads in the schematic" "49.6 % to 462 MHz, top not run"} \
    -attempt {8c0f154 "corrector with direct pull-ups, sized with its internal wiring (short form)" "46.96 % at 1.26 GHz"} \
    -attempt {423ac3d "merged design, full form" 47.967%}

# ---- not measured: the pull-in row needs the closed loop's full form (from vctl = 0 V); the
# lock-from-a-discharged-filter bench of issue 16 replaces it
expect * * schematic pull_in -why "closed-loop full form not run (issue 16: lock from the rail)"

# ---- measured and failing: the static phase offset (issue 17 takes these on). Figures from the
# committed results (results/<kit>/<corner>/schematic/); attempts from the commits named.
# SG13G2 ff passed (18.18 ps) before issue 14's VCO and corrector changes moved the loop's lock
# point and load; issue 17 takes the SPO on at every corner.
expect sg13g2 ff schematic spo -best 24.01ps \
    -attempt {62aadad "the loop before issue 14" +18.18ps} \
    -attempt {423ac3d "the same bench after issue 14's VCO and corrector changes" +24.01ps}
expect sg13g2 tt schematic spo -best 20.36ps \
    -attempt {423ac3d "the same bench after issue 14's VCO and corrector changes (re-run)" +20.36ps} \
    -attempt {ab2c225 "short form 0.2 % pre-bias, 0.7 us (still settling)" +17.9ps} \
    -attempt {5d95a03 "three Kvco correction passes: the settled loop" +25.5ps} \
    -attempt {62aadad "the same bench re-run for the committed results" +25.48ps}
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

# ---- measured and failing: power at SKY130 (issue 14). The schematic now carries the laid-out
# wiring (dsn(cw,*)): the ring's nodes hold 5..10 fF of wiring against 2..3 fF of devices, and
# the ring's power at a given frequency grows with its node capacitance (current-starved
# pseudo-inverters: the load current flows whenever a switch is on); the duty corrector, sized
# to follow the VCO with its own internal wiring, draws more too. The closed loop at tt 1 GHz
# drew 2.59 mW before (no wiring in the schematic; commit c9fe3d95), the VCO path at ff 2.45 mW.
expect sky130 tt schematic power -best 4.1369mW \
    -attempt {423ac3d "wiring loads in the schematic, ring and duty corrector sized for the extracted PLL (VCO path 3.1 -> 3.6 mW at tt)" 4.1369mW}
expect sky130 ff schematic vco_power -best 4.4252mW \
    -attempt {423ac3d "the same design at ff (-40 C, 1.98 V)" 4.4252mW}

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
expect sky130 tt schematic vic_linearity -best 336.55m,1.3517
expect sky130 ss schematic vic_linearity -best 414.01m,1.2976
expect sky130 ff schematic vic_linearity -best 145.98m,1.6106
expect sg13g2 tt schematic vic_linearity -best 460.78m,1.3647
expect sg13g2 ss schematic vic_linearity -best 443.69m,1.4619
expect sg13g2 ff schematic vic_linearity -best 450.25m,1.2839

# ---- the planted fault 'half of one CP DN cell (SPO past its limit)': since issue 25 a fault
# counts as caught only while its control, the intact design, passes the same row. The halved
# DN unit moves the closed loop's SPO to 112 ps (SKY130 tt), but the intact loop already fails
# the spo row (28.5 ps SKY130, 25.5 ps SG13G2: the entries above), so the loop case proves
# nothing yet; the charge-balance and Monte Carlo cases are caught with passing controls.
# SKY130: since issue 14's re-run the intact loop passes the spo row at tt (19.64 ps), so the
# loop case has its passing control there.
foreach k {sg13g2} {
    expect $k - fault cp_dn_half -best 2/3-caught(dn_half_loop:failing) \
        -why "the intact loop fails the spo row at tt (issue 17), so the halved DN unit's loop case has no passing control"
}


# ---- not measured: the closed loop at SKY130 ss and ff. Its first operating point (the first
# pre-bias pass) fails gmin and source stepping and falls into ngspice's transient-op fallback,
# where it made no progress in 17 CPU minutes (twice, commits 19b83c9 and 62aadad; a third
# time at the spec's R/C corners, commit 8e6bd59: 19 CPU minutes each); issue 16 gives the
# closed loop node sets or a saved operating point.
foreach c {ss ff} {
    foreach r {supply reference power lock spo lock_duty} {
        expect sky130 $c schematic $r -why "closed loop's operating point stuck in the transient-op fallback (issue 16)"
    }
}
# the request's bench 'a short lock from a pre-biased control voltage' is measured at SKY130 tt
# only, for the same reason
expect sky130 - bench short_lock -why "SKY130 ss/ff closed loop not measured (issue 16)"
