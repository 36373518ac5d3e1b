# tff (netlist/cells/tff.sp): TSPC T flip-flop of the dividers, a logic-row cell. Drawn by the row-cell engine of layout/common.tcl
# (lay_rowcell); shared by both kits: layout/<kit>/tff.tcl sources this after lay_begin.
lay_rowcell tff -group logic -right {q qb}
