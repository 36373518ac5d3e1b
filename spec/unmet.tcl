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

# ---- not built yet: the extracted view of every row (issue 14 builds the extracted benches
# of the whole PLL; the RC-extracted netlist exists, no bench reads it yet)
expect * * extracted * -why "no bench runs the extracted PLL yet (issue 14)"

# ---- not measured: the pull-in row needs the closed loop's full form (from vctl = 0 V); the
# lock-from-a-discharged-filter bench of issue 16 replaces it
expect * * schematic pull_in -why "closed-loop full form not run (issue 16: lock from the rail)"
