# vco_xamp (netlist/cells/vco_xamp.sp): cross-coupled amplifier on a ring node pair, a ring-row cell. Drawn by the row-cell engine of layout/common.tcl
# (lay_rowcell); shared by both kits: layout/<kit>/vco_xamp.tcl sources this after lay_begin.
lay_rowcell vco_xamp -group ring -right {}
