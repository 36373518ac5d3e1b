# tff_fb (netlist/cells/tff_fb.sp): TSPC T flip-flop with the feedback divider's clock driver, a logic-row cell. Drawn by the row-cell engine of layout/common.tcl
# (lay_rowcell); shared by both kits: layout/<kit>/tff_fb.tcl sources this after lay_begin.
lay_rowcell tff_fb -group logic -right {q qb}
