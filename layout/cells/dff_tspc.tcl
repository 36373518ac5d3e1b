# dff_tspc (netlist/cells/dff_tspc.sp): TSPC D flip-flop (feedback-counter register), a logic-row cell. Drawn by the row-cell engine of layout/common.tcl
# (lay_rowcell); shared by both kits: layout/<kit>/dff_tspc.tcl sources this after lay_begin.
lay_rowcell dff_tspc -group logic -right {q qb}
