# lg_inv2 (netlist/cells/lg_inv2.sp): double-width inverter of the output divider, a logic-row cell. Drawn by the row-cell engine of layout/common.tcl
# (lay_rowcell); shared by both kits: layout/<kit>/lg_inv2.tcl sources this after lay_begin.
lay_rowcell lg_inv2 -group logic -right {y}
