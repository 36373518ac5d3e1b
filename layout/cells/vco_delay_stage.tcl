# vco_delay_stage (netlist/cells/vco_delay_stage.sp): differential ring stage, a ring-row cell,
# drawn compact by layout/common.tcl lay_ringstage (issue 14: each output one metal1 wire from
# drain to drain, the pins over the cell for the tiler's ring group); shared by both kits:
# layout/<kit>/vco_delay_stage.tcl sources this after lay_begin.
lay_ringstage
