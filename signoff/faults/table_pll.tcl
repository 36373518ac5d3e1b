# Planted layout faults on the WHOLE PLL (`make faults-pll-layout`: signoff/faults/layout.tcl
# -table signoff/faults/table_pll.tcl; line format as in table.tcl). Each faulty PLL pll_<name> is
# made by signoff/faults/pll.tcl from the good tiled layout (copies of the cells on an instance
# path of netlist/cells/*.sp, the last one changed; nothing drawn by hand), then the whole-PLL
# checker must fail on it: lvs: signoff/lvs.tcl <kit> pll_<name> -ref pll; drc: the kit's
# KLayout deck on pll_<name>; the guard-ring check on pll_<name>; a damaged copy of the
# schematic netlist (signoff/faults/netlist.tcl): signoff/lvs.tcl <kit> pll -netlist <copy>.
# Every LVS and guard-ring line names the verdict it must trip (-expect, matched line by line).

# control: the copying alone (the deepest path: through the cp's slice group, every slice)
# must pass the whole-PLL LVS, so that each fault below is caught for what it plants
fault pll none  {} lvs "control: pll copied down to the CP slices (XC/XU*), nothing planted" -name control -make {tclsh signoff/faults/pll.tcl %KIT% %CELL% control none XC/XU*} -pass 1 -expect {^LVS \S+ pll_control PASS }
# loop filter: R1 open at its vctl end, as the netlist fault r1_open (bench/faults); the faulty
# PLL is extracted too (build/<kit>/pex/pll_r1open.spice) for a post-layout lock bench
fault pll open  {} lvs "loop filter R1 (XF/XR1) open at its vctl end: its escape wire cut beside the resistor" -name r1open -make {tclsh signoff/faults/pll.tcl %KIT% %CELL% r1open open XF XR1 vctl -pex} -expect {^LVS \S+ pll_r1open FAIL .*Number of nets: \d+ \*\*Mismatch\*\*.*net mismatches \(layout\|schematic\): [^;]*\mvctl\|vctl\M}
# VCO: outputs of two neighbouring ring stages (Xd1 -> a2, Xd2 -> a3) bridged, as dly_short;
# the ring's nets run on the lanes of the tiler's ring group (subcell 'ring' of the vco, issue 14)
fault pll short {} lvs "VCO (XV): outputs a2/a3 of the adjacent ring stages Xd1/Xd2 bridged on routing metal" -name ringshort -make {tclsh signoff/faults/pll.tcl %KIT% %CELL% ringshort short XV/ring a2 a3} -expect {^LVS \S+ pll_ringshort FAIL .*Number of nets: \d+ \*\*Mismatch\*\*.*net mismatches \(layout\|schematic\): [^;]*\mvco:V/a[23]\M}
# loop filter C1 array: the kit's deck must report the MIM spacing rule among its errors:
# capm.2a (SKY130), MIM.b (SG13G2) (Magic's own DRC count is left out: the deck is the checker)
fault pll space {} {tclsh signoff/drc.tcl %KIT% %FCELL% -magic 0} "loop filter C1 array (XF/XC1): unit U1 moved to half the MIM-to-MIM spacing from U0" -name capspace -make {tclsh signoff/faults/pll.tcl %KIT% %CELL% capspace mimspace XF/XC1} -expect {klayout: (capm\.2a|MIM\.b) }
# charge pump: one slice of four (its neighbours keep theirs) without its guard rings
fault pll guard {} {tclsh signoff/guard_ring_check.tcl %KIT% %FCELL%} "CP slice XC/XU0: the guard rings around its mirrors removed (taps erased)" -name cpnoring -make {tclsh signoff/faults/pll.tcl %KIT% %CELL% cpnoring noring XC/XU0} -expect {^GUARD \S+ pll_cpnoring FAIL nmos \d+/\d+ \(not enclosed by a closed ptap ring: [1-9]\d*.* pmos \d+/\d+ \(not enclosed by a closed ntap ring: [1-9]}
# charge pump: the DN output mirror MN2 10 % too wide (every finger in all four slices)
fault pll size  {} lvs "CP DN output mirror MN2 (XC/XU*) 10 % too wide: property error" -name cpwide -make {tclsh signoff/faults/pll.tcl %KIT% %CELL% cpwide size XC/XU* MN2 w 1.1} -expect {^LVS \S+ pll_cpwide FAIL .*property errors: [^;]*MN2: w \S+ layout}
# density: a copy of the tile with a metal3 plate over its whole bounding box
# (signoff/faults/density.tcl) must fail the kit's density deck with its metal3 maximum-density
# rule, kit(drc,density_rule): m3.pd.1d (SKY130), M3.k (SG13G2)
fault pll density {} {tclsh signoff/drc.tcl %KIT% %CELL% -deck density -tile %FCELL% -magic 0} "whole tile under a metal3 plate: the density deck's maximum metal3 density" -name denfault -make {tclsh signoff/faults/density.tcl %KIT% %CELL% denfault} -expect {klayout: (m3\.pd\.1d|M3\.k) }
# ---- LVS just past the setup's tolerance on each side (issue 25), on the whole PLL: two devices
# of the bias block (XB) in each copy, one W and one L, on opposite sides, each named by the
# verdict: two faults for one whole-PLL run (about 15 s of SG13G2 LVS a run; the leaf cell bias
# carries each change alone beside its own control, signoff/faults/table.tcl). The controls are
# the same devices moved by the largest steps inside (SG13G2: none, KLayout is exact).
fault pll size {} lvs "bias XB: MD0 wider and MNA shorter, each by the smallest generator step past the LVS tolerance" -name wlpast1 -make {tclsh signoff/faults/pll.tcl %KIT% %CELL% wlpast1 size XB MD0 w over MNA l under} -expect {^LVS \S+ pll_wlpast1 FAIL (?=.*property errors: [^;]*MD0: w \S+ layout)(?=.*property errors: [^;]*MNA: l \S+ layout)}
fault pll size {} lvs "bias XB: MD0 narrower and MNA longer, each by the smallest generator step past the LVS tolerance" -name wlpast2 -make {tclsh signoff/faults/pll.tcl %KIT% %CELL% wlpast2 size XB MD0 w under MNA l over} -expect {^LVS \S+ pll_wlpast2 FAIL (?=.*property errors: [^;]*MD0: w \S+ layout)(?=.*property errors: [^;]*MNA: l \S+ layout)}
fault pll size {} lvs "control: MD0 wider and MNA shorter by the largest steps within the tolerance" -name wlin1 -make {tclsh signoff/faults/pll.tcl %KIT% %CELL% wlin1 size XB MD0 w inside MNA l inside_under} -pass 1 -expect {^LVS \S+ pll_wlin1 PASS }
fault pll size {} lvs "control: MD0 narrower and MNA longer by the largest steps within the tolerance" -name wlin2 -make {tclsh signoff/faults/pll.tcl %KIT% %CELL% wlin2 size XB MD0 w inside_under MNA l inside} -pass 1 -expect {^LVS \S+ pll_wlin2 PASS }
# ---- ports of the whole PLL, on copies of the schematic netlist (signoff/faults/netlist.tcl):
# the port order is part of the macro's interface (benches and any netlist that instantiates it
# connect by position) while both LVS tools pair pins by name; the good layout against:
#   clkout and clk swapped in the pll .subckt line: only the port compare can tell;
#   clkout dropped from it (KLayout passed this; netgen fails on pin matching);
#   vbn and vbp swapped in the .subckt line of the leaf cell bias: the PLL instantiates bias by
#   position, so its bias currents swap nets and the whole-PLL LVS must fail on the nets;
#   an unchanged copy: the control.
fault pll portswap {} {tclsh signoff/lvs.tcl %KIT% %CELL% -netlist build/%KIT%/faults/%FCELL%.spice} "pll: clkout and clk swapped in its .subckt line (netlist copy)" -name portswap -make {tclsh signoff/faults/netlist.tcl %KIT% %FCELL% swap pll clkout clk} -expect {^LVS \S+ pll FAIL .*ports: port order differs from the schematic at position 16: schematic clk, layout clkout; position 17: schematic clkout, layout clk}
fault pll portdrop {} {tclsh signoff/lvs.tcl %KIT% %CELL% -netlist build/%KIT%/faults/%FCELL%.spice} "pll: clkout dropped from its .subckt line (netlist copy)" -name portdrop -make {tclsh signoff/faults/netlist.tcl %KIT% %FCELL% drop pll clkout} -expect {^LVS \S+ pll FAIL (?=.*netgen: FAIL Top level cell failed pin matching)(?=.*ports: [^;]*port of the layout missing in the schematic: [^;]*\mclkout\M)}
fault pll leafswap {} {tclsh signoff/lvs.tcl %KIT% %CELL% -netlist build/%KIT%/faults/%FCELL%.spice} "leaf cell bias: vbn and vbp swapped in its .subckt line (netlist copy), the PLL instantiating it by position" -name leafswap -make {tclsh signoff/faults/netlist.tcl %KIT% %FCELL% swap bias vbn vbp} -expect {^LVS \S+ pll FAIL .*netgen: FAIL [^;]*; net mismatches \(layout\|schematic\): [^;]*\mXC/vbn\|vbp\M}
fault pll netcopy {} {tclsh signoff/lvs.tcl %KIT% %CELL% -netlist build/%KIT%/faults/%FCELL%.spice} "control: an unchanged copy of the netlist" -name netcopy -make {tclsh signoff/faults/netlist.tcl %KIT% %FCELL% none} -pass 1 -expect {^LVS \S+ pll PASS }
