# nor2 (netlist/cells/nor2.sp): reset NOR of the PFD, a logic-row cell. Drawn by the row-cell engine of layout/common.tcl
# (lay_rowcell); shared by both kits: layout/<kit>/nor2.tcl sources this after lay_begin.
lay_rowcell nor2 -group logic -right {y}
