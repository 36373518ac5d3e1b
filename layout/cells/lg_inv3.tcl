# lg_inv3 (netlist/cells/lg_inv3.sp): three-width inverter of the feedback divider's next state, a logic-row cell. Drawn by the row-cell engine of layout/common.tcl
# (lay_rowcell); shared by both kits: layout/<kit>/lg_inv3.tcl sources this after lay_begin.
lay_rowcell lg_inv3 -group logic -right {y}
