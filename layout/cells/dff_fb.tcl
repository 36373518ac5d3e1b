# dff_fb (netlist/cells/dff_fb.sp): TSPC D flip-flop of the feedback divider's shift register, a logic-row cell. Drawn by the row-cell engine of layout/common.tcl
# (lay_rowcell); shared by both kits: layout/<kit>/dff_fb.tcl sources this after lay_begin.
lay_rowcell dff_fb -group logic -right {q qb}
