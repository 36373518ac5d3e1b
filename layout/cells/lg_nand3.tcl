# lg_nand3 (netlist/cells/lg_nand3.sp): three-input NAND of the divider logic, a logic-row cell. Drawn by the row-cell engine of layout/common.tcl
# (lay_rowcell); shared by both kits: layout/<kit>/lg_nand3.tcl sources this after lay_begin.
lay_rowcell lg_nand3 -group logic -right {y}
