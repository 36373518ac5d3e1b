# vco_xamp (netlist/cells/vco_xamp.sp): cross-coupled amplifier on a ring node pair, a ring-row
# cell, drawn compact by layout/common.tcl lay_ringxamp (issue 14: the pair stacked, each node
# one straight wire, the pins over the cell for the tiler's ring group); shared by both kits:
# layout/<kit>/vco_xamp.tcl sources this after lay_begin.
lay_ringxamp
