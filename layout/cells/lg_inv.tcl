# lg_inv (netlist/cells/lg_inv.sp): static inverter of the divider logic, a logic-row cell. Drawn by the row-cell engine of layout/common.tcl
# (lay_rowcell); shared by both kits: layout/<kit>/lg_inv.tcl sources this after lay_begin.
lay_rowcell lg_inv -group logic -right {y}
