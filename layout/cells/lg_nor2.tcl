# lg_nor2 (netlist/cells/lg_nor2.sp): two-input NOR of the divider logic, a logic-row cell. Drawn by the row-cell engine of layout/common.tcl
# (lay_rowcell); shared by both kits: layout/<kit>/lg_nor2.tcl sources this after lay_begin.
lay_rowcell lg_nor2 -group logic -right {y}
