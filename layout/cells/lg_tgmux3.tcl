# lg_tgmux3 (netlist/cells/lg_tgmux3.sp): three-width transmission-gate multiplexer of the feedback divider, a logic-row
# cell. Drawn by the row-cell engine of layout/common.tcl (lay_rowcell); shared by both kits:
# layout/<kit>/lg_tgmux3.tcl sources this after lay_begin.
# Device order: the gate columns of the two halves carry complementary selects (s over sb in one
# half, sb over s in the other), which no track order satisfies with the rows aligned; a ring gap
# in the pmos row shifts its second device by one column pitch.
lay_rowcell lg_tgmux3 -group logic -right {y} -n {MNA MNB} -p {MPA | MPB} -flip {MNA}
