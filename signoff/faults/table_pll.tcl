# Planted layout faults on the WHOLE PLL (`make faults-pll-layout`: signoff/faults/layout.tcl
# -table signoff/faults/table_pll.tcl; line format as in table.tcl). Each faulty PLL pll_<name> is
# made by signoff/faults/pll.tcl from the good tiled layout (copies of the cells on an instance
# path of netlist/cells/*.sp, the last one changed; nothing drawn by hand), then the whole-PLL
# checker must fail on it: lvs: signoff/lvs.tcl <kit> pll_<name> -ref pll; drc: the kit's
# KLayout deck on pll_<name>; the guard-ring check on pll_<name>.

# control: the copying alone (the deepest path: through the cp's slice group, every slice)
# must pass the whole-PLL LVS, so that each fault below is caught for what it plants
fault pll none  {} lvs "control: pll copied down to the CP slices (XC/XU*), nothing planted" -name control -make {tclsh signoff/faults/pll.tcl %KIT% %CELL% control none XC/XU*} -pass 1
# loop filter: R1 open at its vctl end, as the netlist fault r1_open (bench/faults); the faulty
# PLL is extracted too (build/<kit>/pex/pll_r1open.spice) for a post-layout lock bench
fault pll open  {} lvs "loop filter R1 (XF/XR1) open at its vctl end: its escape wire cut beside the resistor" -name r1open -make {tclsh signoff/faults/pll.tcl %KIT% %CELL% r1open open XF XR1 vctl -pex}
# VCO: outputs of two neighbouring ring stages (Xd1 -> a2, Xd2 -> a3) bridged, as dly_short
fault pll short {} lvs "VCO (XV): outputs a2/a3 of the adjacent ring stages Xd1/Xd2 bridged on routing metal" -name ringshort -make {tclsh signoff/faults/pll.tcl %KIT% %CELL% ringshort short XV a2 a3}
# loop filter C1 array: the kit's deck must report the MIM spacing rule among its errors:
# capm.2a (SKY130), MIM.b (SG13G2) (Magic's own DRC count is left out: the deck is the checker)
fault pll space {} {tclsh signoff/drc.tcl %KIT% %FCELL% -magic 0} "loop filter C1 array (XF/XC1): unit U1 moved to half the MIM-to-MIM spacing from U0" -name capspace -make {tclsh signoff/faults/pll.tcl %KIT% %CELL% capspace mimspace XF/XC1} -expect {klayout: (capm\.2a|MIM\.b) }
# charge pump: one slice of four (its neighbours keep theirs) without its guard rings
fault pll guard {} {tclsh signoff/guard_ring_check.tcl %KIT% %FCELL%} "CP slice XC/XU0: the guard rings around its mirrors removed (taps erased)" -name cpnoring -make {tclsh signoff/faults/pll.tcl %KIT% %CELL% cpnoring noring XC/XU0} -expect {GUARD \S+ \S+ FAIL}
# charge pump: the DN output mirror MN2 10 % too wide (every finger in all four slices)
fault pll size  {} lvs "CP DN output mirror MN2 (XC/XU*) 10 % too wide: property error" -name cpwide -make {tclsh signoff/faults/pll.tcl %KIT% %CELL% cpwide size XC/XU* MN2 w 1.1} -expect property
# density: a copy of the tile with a metal3 plate over its whole bounding box
# (signoff/faults/density.tcl) must fail the kit's density deck with its metal3 maximum-density
# rule, kit(drc,density_rule): m3.pd.1d (SKY130), M3.k (SG13G2)
fault pll density {} {tclsh signoff/drc.tcl %KIT% %CELL% -deck density -tile %FCELL% -magic 0} "whole tile under a metal3 plate: the density deck's maximum metal3 density" -name denfault -make {tclsh signoff/faults/density.tcl %KIT% %CELL% denfault} -expect {klayout: (m3\.pd\.1d|M3\.k) }
