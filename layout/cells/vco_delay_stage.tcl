# vco_delay_stage (netlist/cells/vco_delay_stage.sp): differential ring stage, a ring-row cell. Drawn by the row-cell engine of layout/common.tcl
# (lay_rowcell); shared by both kits: layout/<kit>/vco_delay_stage.tcl sources this after lay_begin.
lay_rowcell vco_delay_stage -group ring -right {outp outn}
