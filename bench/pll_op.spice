* pll_op: the DC operating point of the whole PLL as the open-loop tuning bench holds it
* (bench/pll_tuning.spice: control node vctl held by a source, here at the bottom of the
* corner's usable control range; CP code 0, N = 20, output divider /1, the reference held low,
* the ring held apart by the same kick), on the SCHEMATIC netlist only, written
* for pll_tuning to read back as node sets (issue 14). The RC-extracted PLL's operating point
* does not converge directly from scratch: ngspice falls back to gmin and source stepping (54 to
* 530 s a point in the issue's runs; SKY130 ff failed every method). Its nets carry the
* schematic's names (signoff/pex.tcl), and at DC the extraction's wiring R and C change nothing,
* so the schematic's operating point is the extracted one's at every named net.
* Written: every node voltage inside the PLL (ngspice wrnodev: '.ic v(node) = value' lines,
* pll_op.ic) turned into '.nodeset' lines in pll_op.nodeset, WITHOUT the VCO's nodes (xpll.xv.*
* and its nets outp, outn, ivco): those move with the control voltage, and node sets taken at
* the middle of the range steered the extracted SKY130 operating point at the bottom of the range
* into gmin stepping, where the other nodes alone let Newton converge directly. The states the
* node sets fix (bias, charge pump, PFD, dividers, duty corrector) do not move with the control
* voltage. Their measured effect per kit and corner (operating point time and method, with and
* without them): docs/porting.md.
* pll_tuning includes ../pll_op.run/pll_op.nodeset: this bench runs first in the same output
* folder ('*@ uses pll_op' there; in the extracted view's folder it runs on the schematic
* netlist too, stamped view=schematic: the figures are the schematic's by construction). The
* figures below (bias nodes and the supply current) record which operating point it was.
* The text tools: ngspice's own 'shell' runs sed (its 'w' flag writes the file: ngspice takes a
* '>' on a shell line as its own redirection).
*@ repeatability 1e-3
.include corner.inc
* 1 Gohm node shunts (the dividers' TSPC nodes float at DC), as in pll_tuning and the loop
* benches: with 1 Tohm the SG13G2 ff operating point of the PLL with the shift-register divider
* failed every DC method and the transient one (make KIT=sg13g2 MODE=full CORNERS=ff pex-tuning
* at c53e571); a copy at 1 Gohm converged directly (issue 35).
.option rshunt=1e9
Vdd vdd 0 {vdd}
Vref ref 0 0
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
* N = 20: M = 10 (m3..m0 = 1010)
Vm0 m0 0 0
Vm1 m1 0 {vdd}
Vm2 m2 0 0
Vm3 m3 0 {vdd}
Vs s 0 0
* The control voltage at the bottom of the range: at the middle the SKY130 ff operating point
* failed every DC method and the transient-op fallback, with the ring running near 1 GHz, took
* over 30 minutes; at the bottom the fallback finishes in 24 s. (10 Gohm shunts instead made the
* DC method converge, but to a non-physical point: the CP output at -0.94 V with the control
* node at 0.9 V, which put pll_tuning's SKY130 tt bottom point at 3.8 mW instead of 0.18 mW.)
* The node sets leave the VCO's nodes out, so the point they are taken at does not matter to it.
Vctl vctl 0 {vc_lo}
Xpll ref c0 c1 c2 c3 t0 t1 t2 m0 m1 m2 m3 s s s clkout clk fb vctl vdd 0 pll
* the ring kick of pll_tuning (one stage output pair held apart): the outputs, the duty
* corrector and the dividers take defined logic levels
.ic v(xpll.xv.a1)=0 v(xpll.xv.b1)={vdd}
.control
* Where Newton, gmin and source stepping all fail, ngspice's transient operating point: 1 us in
* 10 ns steps instead of its default 10 us in 100 ns (as bench/pll_tuning.spice). With the issue-35
* duty corrector (its keeper half the output inverters) the SKY130 ff point failed every DC
* method and the default took 1240..1300 s; this setting took 120 s (scratch runs of bench/run.tcl
* sky130 ff pll_op). The first three flags keep the DC methods first, as by default.
optran 1 1 1 10n 1u 0
op
wrnodev pll_op.ic
shell sed -n -e /xpll[.]xv[.]/d -e /xpll[.]outp[^a-z0-9_]/d -e /xpll[.]outn[^a-z0-9_]/d -e /xpll[.]ivco[^a-z0-9_]/d -e /v.xpll[.]/s/^[.]ic/.nodeset/wpll_op.nodeset pll_op.ic
let ia = -i(vdd)
let vbn = v(xpll.vbn)
let vbp = v(xpll.vbp)
let vbnc = v(xpll.vbnc)
let vbpc = v(xpll.vbpc)
let vi = v(xpll.ivco)
echo "vctl $&p_vc_lo" > out.meas
echo "idd_op $&ia" >> out.meas
echo "v_vbn $&vbn" >> out.meas
echo "v_vbp $&vbp" >> out.meas
echo "v_vbnc $&vbnc" >> out.meas
echo "v_vbpc $&vbpc" >> out.meas
echo "v_ivco $&vi" >> out.meas
.endc
.end
