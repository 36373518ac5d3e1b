# lg_inv4 (netlist/cells/lg_inv4.sp): four-width clock buffer of the feedback divider, a logic-row cell. Drawn by the row-cell engine of layout/common.tcl
# (lay_rowcell); shared by both kits: layout/<kit>/lg_inv4.tcl sources this after lay_begin.
lay_rowcell lg_inv4 -group logic -right {y}
