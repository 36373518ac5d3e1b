# dff_latch (netlist/cells/dff_latch.sp): differential-latch DFF of the PFD, a logic-row cell. Drawn by the row-cell engine of layout/common.tcl
# (lay_rowcell); shared by both kits: layout/<kit>/dff_latch.tcl sources this after lay_begin.
lay_rowcell dff_latch -group logic -right {q qb}
