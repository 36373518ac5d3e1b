# vco_buf (netlist/cells/vco_buf.sp): VCO output buffer (two inverters), a ring-row cell, drawn
# compact by layout/common.tcl lay_ringbuf (issue 14: little wiring on the ring node it loads,
# the pins over the cell for the tiler's ring group); shared by both kits:
# layout/<kit>/vco_buf.tcl sources this after lay_begin.
lay_ringbuf
