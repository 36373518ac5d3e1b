# inv_buf (netlist/cells/inv_buf.sp): inverter driving the CP transmission gates, a logic-row cell. Drawn by the row-cell engine of layout/common.tcl
# (lay_rowcell); shared by both kits: layout/<kit>/inv_buf.tcl sources this after lay_begin.
lay_rowcell inv_buf -group logic -right {y}
