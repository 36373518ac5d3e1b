# vco_buf (netlist/cells/vco_buf.sp): VCO output buffer (two inverters), a ring-row cell. Drawn by the row-cell engine of layout/common.tcl
# (lay_rowcell); shared by both kits: layout/<kit>/vco_buf.tcl sources this after lay_begin.
# Pins over the cell (-pins over): beside the ring node it loads, in the tiler's ring group
# (issue 14).
lay_rowcell vco_buf -group ring -right {y} -pins over
