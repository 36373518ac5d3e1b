# Planted layout faults of `make faults-layout` (signoff/faults/layout.tcl): one `fault` line
# each, kit-independent (cells, ports and devices are named as in netlist/cells/*.sp). Each
# faulty cell is made by a script from the good cell (never by hand) and its checker must fail.
#
#   fault <cell> <kind> <args> <checker> <what> ?-name N? ?-make CMD? ?-expect RE? ?-pass 1?
#     kind     short | open | size | space | noport: made by signoff/faults/make.tcl <kit> <cell>
#              <kind> <args> into <cell>_<kind> (or <cell>_<N> with -name); guard (or any other
#              kind): give the command that makes it with -make (e.g. signoff/faults/netlist.tcl:
#              a damaged copy of the schematic netlist, build/<kit>/faults/<faulty>.spice, checked
#              by signoff/lvs.tcl <kit> <cell> -netlist <copy>).
#     checker  lvs: signoff/lvs.tcl <kit> <faulty> -ref <cell> must FAIL;
#              drc: signoff/drc.tcl <kit> <faulty> must FAIL;
#              anything else: a command that must exit non-zero.
#     -make / a checker command: %KIT% %CELL% %FCELL% (the faulty cell) %ARGS% are filled in.
#     -expect  regular expression one line of the checker's output must match (matched line by
#              line: ^ and $ at each line): the verdict the fault must trip, named (the mismatch,
#              the device with its property error, the port, the rule, the ring). Every line needs
#              one (signoff/faults/layout.tcl refuses the table otherwise); a control's is its
#              PASS line. A DRC fault (checker drc, or a command running signoff/drc.tcl or
#              signoff/faults/gallery.tcl) names the rule it must trip, and is caught only with a
#              DRC line that FAILs as well.
#     -pass 1  a control, not a fault: the cell made with nothing planted must PASS its checker
#              (proves that a fault is caught for what was planted, not for the making).
#   Example for the analog cells (append below):
#     fault cp_unit guard {} {tclsh signoff/guard_ring_check.tcl %KIT% %FCELL%} "CP mirror without its guard ring" -make {...}

# ---- logic and ring cells
# A short merges two port nets: one net fewer than the schematic, one of the two ports gone.
fault dff_latch       short {q qb}       lvs "PFD flip-flop: q bridged to qb on metal1" -expect {^LVS \S+ dff_latch_short FAIL .*Number of nets: \d+ \*\*Mismatch\*\*.*port of the schematic missing in the layout: [^;]*\m(q|qb)\M}
# An open splits the net: one net more, netgen names the net it could not match.
fault nor2            open  {y}          lvs "reset NOR: output track cut between the pmos and nmos drains" -expect {^LVS \S+ nor2_open FAIL .*Number of nets: \d+ \*\*Mismatch\*\*.*net mismatches \(layout\|schematic\): [^;]*\my\|y\M}
fault dff_latch       size  {MNS1 w 1.1} lvs "PFD flip-flop: set-stack nmos MNS1 10 % too wide (property error)" -expect {^LVS \S+ dff_latch_size FAIL .*property errors: [^;]*\mMNS1: w \S+ layout}
fault tgate           space {a}          drc "CP transmission gate: metal1 block at half the metal1 space beside input a" -expect {klayout: (m1\.2|M1\.b) }
fault vco_delay_stage short {outp outn m2}  lvs "ring stage: differential outputs bridged on metal2 (the compact cell's output pins)" -expect {^LVS \S+ vco_delay_stage_short FAIL .*Number of nets: \d+ \*\*Mismatch\*\*.*port of the schematic missing in the layout: [^;]*\m(outp|outn)\M}
fault tgate           size  {MN w 1.1}   lvs "CP transmission gate: nmos 10 % too wide (property error)" -expect {^LVS \S+ tgate_size FAIL .*property errors: [^;]*\mMN: w \S+ layout}

# ---- analog cells (layout/analog.tcl): the faults are made by signoff/faults/analog.tcl
# (guard-ring verdicts: without rings every nmos and pmos is named unenclosed; a cut through
# the nmos ptap ring names the nmos it leaves open)
fault cp_unit  guard {} {tclsh signoff/guard_ring_check.tcl %KIT% %FCELL%} "CP slice without its guard rings (tap rings and tap bars erased)" -name noring -make {tclsh signoff/faults/analog.tcl %KIT% %CELL% noring} -expect {^GUARD \S+ cp_unit_noring FAIL nmos 0/\d+ \(not enclosed by a closed ptap ring: \d+.* pmos 0/\d+ \(not enclosed by a closed ntap ring: \d+}
fault cp_unit  guard {} {tclsh signoff/guard_ring_check.tcl %KIT% %FCELL%} "CP slice with a 1 um gap cut through its ring" -name ringgap -make {tclsh signoff/faults/analog.tcl %KIT% %CELL% ringgap} -expect {^GUARD \S+ cp_unit_ringgap FAIL nmos \d+/\d+ \(not enclosed by a closed ptap ring: [1-9]}
fault bias     guard {} {tclsh signoff/guard_ring_check.tcl %KIT% %FCELL%} "bias mirrors without their guard rings" -name noring -make {tclsh signoff/faults/analog.tcl %KIT% %CELL% noring} -expect {^GUARD \S+ bias_noring FAIL nmos 0/\d+ \(not enclosed by a closed ptap ring: \d+.* pmos 0/\d+ \(not enclosed by a closed ntap ring: \d+}
# the MIM spacing rule must be among the errors: capm.2a (SKY130), MIM.b (SG13G2)
fault mim_unit space {} drc "MIM unit: a second unit at half the MIM-to-MIM spacing" -name mimspace -make {tclsh signoff/faults/analog.tcl %KIT% %CELL% mimspace} -expect {klayout: (capm\.2a|MIM\.b) }
# trim legs: one finger of the unit leg MN0 regenerated 10 % wider (its fingers are instances <dev>_<k>)
fault cp_trim  size  {MN0_0 w 1.1} lvs "CP trim: unit leg MN0 10 % too wide (property error)" -expect {^LVS \S+ cp_trim_size FAIL .*property errors: [^;]*\mMN0: w \S+ layout}
# VIC: MOS and the poly resistor RV without their tap rings (SKY130 also reports the resistor)
fault vic      guard {} {tclsh signoff/guard_ring_check.tcl %KIT% %FCELL%} "VIC without its guard rings (tap rings and tap bars erased)" -name noring -make {tclsh signoff/faults/analog.tcl %KIT% %CELL% noring} -expect {^GUARD \S+ vic_noring FAIL nmos 0/\d+ \(not enclosed by a closed ptap ring: \d+.* pmos 0/\d+ \(not enclosed by a closed ntap ring: \d+}

# ---- just past each limit (issue 13): the smallest step of the drawing grid past the rule,
# beside a control just inside it that must pass (proving the fault is caught for the step)
fault tgate    space {a s under} drc "CP transmission gate: metal1 block one grid step (5 nm) under the metal1 space below input a" -name spacegrid -expect {klayout: (m1\.2|M1\.b) }
fault tgate    space {a s at}    drc "control: the same block at exactly the metal1 space" -name spaceat -pass 1 -expect {DRC \S+ \S+ klayout=0 magic=0 PASS }
# one poly rule and the MIM spacing rule, each one manufacturing grid step (kit(lay,grid)) past,
# beside a control at the rule: the poly spacing (kit(drc,poly_space) of kits/<kit>_drc.tcl:
# SKY130 poly.2 0.21 um, SG13G2 Gat.b 0.18 um) between two poly blocks beside the cell; the MIM
# spacing (kit(ana,mim_space): SKY130 capm.2a 0.84 um, SG13G2 MIM.b 0.6 um) between the unit's
# MIM and a MIM plate on its bottom plate (signoff/faults/analog.tcl says why a plate). The
# faulty cell must fail with that rule; the control, made the same way, must pass.
fault tgate    polyspace {under} drc "CP transmission gate: two poly blocks one grid step (5 nm) under the poly spacing" -name polygrid -expect {klayout: (poly\.2|Gat\.b) }
fault tgate    polyspace {at}    drc "control: the same poly blocks at exactly the poly spacing" -name polyat -pass 1 -expect {DRC \S+ \S+ klayout=0 magic=0 PASS }
fault mim_unit space {} drc "MIM unit: a MIM plate one grid step (5 nm) under the MIM spacing from the unit's MIM" -name mimgrid -make {tclsh signoff/faults/analog.tcl %KIT% %CELL% mimgrid} -expect {klayout: (capm\.2a|MIM\.b) }
fault mim_unit space {} drc "control: the same MIM plate at exactly the MIM spacing" -name mimat -make {tclsh signoff/faults/analog.tcl %KIT% %CELL% mimat} -pass 1 -expect {DRC \S+ \S+ klayout=0 magic=0 PASS }
fault tgate    size  {MP w over}   lvs "CP transmission gate: pmos one generator grid step (10 nm) wider than the LVS tool's tolerance allows (kit(lvs,mos_tol): SKY130 netgen 1 %, SG13G2 KLayout exact)" -name sizeover -expect {^LVS \S+ tgate_sizeover FAIL .*property errors: [^;]*\mMP: w \S+ layout}
fault tgate    size  {MP w inside} lvs "control: pmos wider by the largest generator grid step within the tolerance (none where it is exact)" -name sizein -pass 1 -expect {^LVS \S+ tgate_sizein PASS }
fault cp_unit  guard {} {tclsh signoff/guard_ring_check.tcl %KIT% %FCELL%} "CP slice with a one-grid-step (5 nm) slit through its ring: the smallest opening" -name ringslit -make {tclsh signoff/faults/analog.tcl %KIT% %CELL% ringslit} -expect {^GUARD \S+ cp_unit_ringslit FAIL nmos \d+/\d+ \(not enclosed by a closed ptap ring: [1-9]}
fault cp_unit  guard {} {tclsh signoff/guard_ring_check.tcl %KIT% %FCELL%} "control: the same slit stopped one grid step short of the ring's inner edge: the ring stays closed" -name ringnotch -make {tclsh signoff/faults/analog.tcl %KIT% %CELL% ringnotch} -pass 1 -expect {^GUARD \S+ cp_unit_ringnotch PASS }

# ---- LVS on one leaf cell, the bias block, just past the setup's tolerance on each side of W
# and L and beside a control just inside each (issue 25; kit(lvs,mos_tol): SKY130 netgen 1 %,
# SG13G2 KLayout exact, with netgen's 1 % beside it): W on MD0 (one finger, w 1.6), L on MNA (one
# finger, l 2 SKY130, 4 SG13G2): the generator grid (10 nm) is finer than 1 % of both, so the
# SKY130 controls change the device too. The verdict must name the device and its parameter.
fault bias size {MD0_0 w over}         lvs "bias: MD0 wider by the smallest generator step past the LVS tolerance" -name wover -expect {^LVS \S+ bias_wover FAIL .*property errors: [^;]*\mMD0: w \S+ layout}
fault bias size {MD0_0 w inside}       lvs "control: MD0 wider by the largest step within the tolerance (none where it is exact)" -name win -pass 1 -expect {^LVS \S+ bias_win PASS }
fault bias size {MD0_0 w under}        lvs "bias: MD0 narrower by the smallest generator step past the LVS tolerance" -name wunder -expect {^LVS \S+ bias_wunder FAIL .*property errors: [^;]*\mMD0: w \S+ layout}
fault bias size {MD0_0 w inside_under} lvs "control: MD0 narrower by the largest step within the tolerance" -name winunder -pass 1 -expect {^LVS \S+ bias_winunder PASS }
fault bias size {MNA_0 l over}         lvs "bias: MNA longer by the smallest generator step past the LVS tolerance" -name lover -expect {^LVS \S+ bias_lover FAIL .*property errors: [^;]*\mMNA: l \S+ layout}
fault bias size {MNA_0 l inside}       lvs "control: MNA longer by the largest step within the tolerance" -name lin -pass 1 -expect {^LVS \S+ bias_lin PASS }
fault bias size {MNA_0 l under}        lvs "bias: MNA shorter by the smallest generator step past the LVS tolerance" -name lunder -expect {^LVS \S+ bias_lunder FAIL .*property errors: [^;]*\mMNA: l \S+ layout}
fault bias size {MNA_0 l inside_under} lvs "control: MNA shorter by the largest step within the tolerance" -name linunder -pass 1 -expect {^LVS \S+ bias_linunder PASS }
# Ports of the bias block: both LVS tools pair pins by name, the port compare of signoff/lvs.tcl
# holds names and order. A port missing on the layout side (its label erased) and on the
# schematic side (dropped from the .subckt line of a netlist copy), two ports swapped in the
# .subckt line of a copy (the names still pair: only the order tells), beside an unchanged copy.
fault bias noport {vbpc} lvs "bias: the port label vbpc erased in the layout" -name noport -expect {^LVS \S+ bias_noport FAIL .*ports: [^;]*port of the schematic missing in the layout: [^;]*\mvbpc\M}
fault bias portswap {} {tclsh signoff/lvs.tcl %KIT% %CELL% -netlist build/%KIT%/faults/%FCELL%.spice} "bias: ports vbn and vbp swapped in the .subckt line of a netlist copy" -name portswap -make {tclsh signoff/faults/netlist.tcl %KIT% %FCELL% swap bias vbn vbp} -expect {^LVS \S+ bias FAIL .*ports: port order differs from the schematic at position 5: schematic vbp, layout vbn; position 6: schematic vbn, layout vbp}
fault bias portdrop {} {tclsh signoff/lvs.tcl %KIT% %CELL% -netlist build/%KIT%/faults/%FCELL%.spice} "bias: port vbpc dropped from the .subckt line of a netlist copy" -name portdrop -make {tclsh signoff/faults/netlist.tcl %KIT% %FCELL% drop bias vbpc} -expect {^LVS \S+ bias FAIL .*ports: [^;]*port of the layout missing in the schematic: [^;]*\mvbpc\M}
fault bias netcopy {} {tclsh signoff/lvs.tcl %KIT% %CELL% -netlist build/%KIT%/faults/%FCELL%.spice} "control: an unchanged copy of the netlist" -name netcopy -make {tclsh signoff/faults/netlist.tcl %KIT% %FCELL% none} -pass 1 -expect {^LVS \S+ bias PASS }

# ---- the gallery DRC of signoff-cells (signoff/gallery.tcl): one KLayout run on many cells;
# each fault must be attributed to the faulty cell alone and fail its DRC (signoff/drc.tcl
# -klayout gallery_fault) with its one rule, the good cells around it staying clean: the
# metal1 spacing at half the rule, and the poly and MIM spacing one grid step past; the
# controls at the rule made above (tgate_polyat, mim_unit_mimat, tgate_spaceat) stand among
# the good cells of the gallery, so they are held clean in the same KLayout run
fault nor2 space {a} {tclsh signoff/faults/gallery.tcl %KIT% %FCELL% inv tgate dff_latch lg_nand2 mim_unit vco_buf} "gallery DRC: metal1 block at half the metal1 space beside input a of the reset NOR, among good cells" -expect {GALLERY-FAULT \S+ \S+ caught: \d+ item\(s\) \((m1\.2|M1\.b) \d+x\) attributed}
fault tgate polyspace {under} {tclsh signoff/faults/gallery.tcl %KIT% %FCELL% inv tgate_polyat dff_latch mim_unit_mimat nor2 tgate_spaceat} "gallery DRC: the poly blocks one grid step under the poly spacing, among good cells and the controls at the rule" -name polygal -expect {GALLERY-FAULT \S+ \S+ caught: \d+ item\(s\) \((poly\.2|Gat\.b) \d+x\) attributed}
fault mim_unit space {} {tclsh signoff/faults/gallery.tcl %KIT% %FCELL% inv tgate_polyat dff_latch mim_unit_mimat nor2 tgate_spaceat} "gallery DRC: the MIM plate one grid step under the MIM spacing, among good cells and the controls at the rule" -name mimgal -make {tclsh signoff/faults/analog.tcl %KIT% %CELL% mimgrid -as %FCELL%} -expect {GALLERY-FAULT \S+ \S+ caught: \d+ item\(s\) \((capm\.2a|MIM\.b) \d+x\) attributed}
