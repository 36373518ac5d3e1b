# tgate (netlist/cells/tgate.sp): CP transmission gate, a logic-row cell. Drawn by the row-cell engine of layout/common.tcl
# (lay_rowcell); shared by both kits: layout/<kit>/tgate.tcl sources this after lay_begin.
lay_rowcell tgate -group logic -right {b}
