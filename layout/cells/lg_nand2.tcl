# lg_nand2 (netlist/cells/lg_nand2.sp): two-input NAND of the divider logic, a logic-row cell. Drawn by the row-cell engine of layout/common.tcl
# (lay_rowcell); shared by both kits: layout/<kit>/lg_nand2.tcl sources this after lay_begin.
lay_rowcell lg_nand2 -group logic -right {y}
