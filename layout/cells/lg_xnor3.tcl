# lg_xnor3 (netlist/cells/lg_xnor3.sp): three-width transmission-gate XNOR of the feedback divider, a logic-row
# cell. Drawn by the row-cell engine of layout/common.tcl (lay_rowcell); shared by both kits:
# layout/<kit>/lg_xnor3.tcl sources this after lay_begin.
# Device order: as lg_tgmux2 (complementary gate columns), a ring gap in the pmos row.
lay_rowcell lg_xnor3 -group logic -right {y} -n {MN1 MN2} -p {MP1 | MP2}
