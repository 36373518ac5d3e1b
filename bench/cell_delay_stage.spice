* cell_delay_stage: the ring-stage cell (vco_delay_stage) in a four-stage ring as in the VCO
* (crossed wires at the end, a cross-coupled NMOS pair on every output pair), the loads biased
* from a diode copy of the stage load at a fixed current. Only vco_delay_stage is taken from the
* cell netlist (by name): everything else is drawn here, so
*   tclsh bench/run.tcl <kit> tt cell_delay_stage -netlist build/<kit>/pex/vco_delay_stage.spice
* runs the same ring on the extracted cell. Writes the ring frequency, the stage delay
* tstage = 1/(8 f) and the ring's supply current (the bias diode's current taken off).
* The cell's own wiring (issue 14): the extracted cell alone was 62 % slower than the bare
* schematic ring (docs/porting.md), because a ring node's device capacitance is only a few fF
* and the cell's own output and gate wiring adds half as much again. The kit table's
* dsn(cw,vco_delay_stage) {outp C outn C inp C inn C} is that wiring, measured on the cell's
* extraction (signoff/netload.tcl <kit> vco_delay_stage outp outn inp inn -mode rc): each ring
* node is one stage's output and the next stage's input, and carries both. The schematic ring
* carries it (cw_* parameters, 0 on the extracted cell, which has it in its own netlist).
* Beside it a reference ring drawn here from the stage's devices at the topology's sizes
* (netlist/cells/vco_delay_stage.sp) carries the same wiring in every view (cwd_* parameters):
* fring_rel = fring / fring_ref. On the schematic it holds the bench's reference against the
* topology's stage (1 when they agree); on the extracted cell it is the ring stage's extracted
* frequency against the schematic's with its wiring load, the row ring_stage_pex (within 30 %).
*@ repeatability 1e-3
.include corner.inc
.param ib=20u
.csparam ibias={ib}
Vdd vdd 0 {vdd}
Ib vbp 0 {ib}
MPD vbp vbp vdd vdd pmos w=@dly_ps_w l=@dly_s_l nf=@dly_ps_nf
Xd1 a1 b1 a2 b2 vbp vdd 0 vco_delay_stage
Xd2 a2 b2 a3 b3 vbp vdd 0 vco_delay_stage
Xd3 a3 b3 a4 b4 vbp vdd 0 vco_delay_stage
Xd4 a4 b4 b1 a1 vbp vdd 0 vco_delay_stage
MXA1 a1 b1 0 0 nmos w=@xa_n_w l=@l nf=@xa_n_nf
MXB1 b1 a1 0 0 nmos w=@xa_n_w l=@l nf=@xa_n_nf
MXA2 a2 b2 0 0 nmos w=@xa_n_w l=@l nf=@xa_n_nf
MXB2 b2 a2 0 0 nmos w=@xa_n_w l=@l nf=@xa_n_nf
MXA3 a3 b3 0 0 nmos w=@xa_n_w l=@l nf=@xa_n_nf
MXB3 b3 a3 0 0 nmos w=@xa_n_w l=@l nf=@xa_n_nf
MXA4 a4 b4 0 0 nmos w=@xa_n_w l=@l nf=@xa_n_nf
MXB4 b4 a4 0 0 nmos w=@xa_n_w l=@l nf=@xa_n_nf
* the cell's own wiring on the ring nodes (a1/b1: the last stage's crossed outputs)
.param cwo={(cw_vco_delay_stage_outp+cw_vco_delay_stage_outn)/2}
.param cwi={(cw_vco_delay_stage_inp+cw_vco_delay_stage_inn)/2}
Cwa1 a1 0 {cwo+cwi}
Cwb1 b1 0 {cwo+cwi}
Cwa2 a2 0 {cwo+cwi}
Cwb2 b2 0 {cwo+cwi}
Cwa3 a3 0 {cwo+cwi}
Cwb3 b3 0 {cwo+cwi}
Cwa4 a4 0 {cwo+cwi}
Cwb4 b4 0 {cwo+cwi}
* the reference ring: the stage's devices as netlist/cells/vco_delay_stage.sp draws them, its own
* bias diode and amplifiers, the cell's wiring in every view
.param cwr={(cwd_vco_delay_stage_outp+cwd_vco_delay_stage_outn+cwd_vco_delay_stage_inp+cwd_vco_delay_stage_inn)/2}
Vddr vddr 0 {vdd}
Ibr vbpr 0 {ib}
MPDR vbpr vbpr vddr vddr pmos w=@dly_ps_w l=@dly_s_l nf=@dly_ps_nf
MRPA1 rb2 vbpr vddr vddr pmos w=@dly_ps_w l=@dly_s_l nf=@dly_ps_nf
MRNA1 rb2 ra1 0 0 nmos w=@dly_n_w l=@l nf=@dly_n_nf
MRPB1 ra2 vbpr vddr vddr pmos w=@dly_ps_w l=@dly_s_l nf=@dly_ps_nf
MRNB1 ra2 rb1 0 0 nmos w=@dly_n_w l=@l nf=@dly_n_nf
MRPA2 rb3 vbpr vddr vddr pmos w=@dly_ps_w l=@dly_s_l nf=@dly_ps_nf
MRNA2 rb3 ra2 0 0 nmos w=@dly_n_w l=@l nf=@dly_n_nf
MRPB2 ra3 vbpr vddr vddr pmos w=@dly_ps_w l=@dly_s_l nf=@dly_ps_nf
MRNB2 ra3 rb2 0 0 nmos w=@dly_n_w l=@l nf=@dly_n_nf
MRPA3 rb4 vbpr vddr vddr pmos w=@dly_ps_w l=@dly_s_l nf=@dly_ps_nf
MRNA3 rb4 ra3 0 0 nmos w=@dly_n_w l=@l nf=@dly_n_nf
MRPB3 ra4 vbpr vddr vddr pmos w=@dly_ps_w l=@dly_s_l nf=@dly_ps_nf
MRNB3 ra4 rb3 0 0 nmos w=@dly_n_w l=@l nf=@dly_n_nf
* the last stage's outputs crossed: outp (not inn) onto rb1, outn (not inp) onto ra1
MRPA4 ra1 vbpr vddr vddr pmos w=@dly_ps_w l=@dly_s_l nf=@dly_ps_nf
MRNA4 ra1 ra4 0 0 nmos w=@dly_n_w l=@l nf=@dly_n_nf
MRPB4 rb1 vbpr vddr vddr pmos w=@dly_ps_w l=@dly_s_l nf=@dly_ps_nf
MRNB4 rb1 rb4 0 0 nmos w=@dly_n_w l=@l nf=@dly_n_nf
MRXA1 ra1 rb1 0 0 nmos w=@xa_n_w l=@l nf=@xa_n_nf
MRXB1 rb1 ra1 0 0 nmos w=@xa_n_w l=@l nf=@xa_n_nf
MRXA2 ra2 rb2 0 0 nmos w=@xa_n_w l=@l nf=@xa_n_nf
MRXB2 rb2 ra2 0 0 nmos w=@xa_n_w l=@l nf=@xa_n_nf
MRXA3 ra3 rb3 0 0 nmos w=@xa_n_w l=@l nf=@xa_n_nf
MRXB3 rb3 ra3 0 0 nmos w=@xa_n_w l=@l nf=@xa_n_nf
MRXA4 ra4 rb4 0 0 nmos w=@xa_n_w l=@l nf=@xa_n_nf
MRXB4 rb4 ra4 0 0 nmos w=@xa_n_w l=@l nf=@xa_n_nf
Cra1 ra1 0 {cwr}
Crb1 rb1 0 {cwr}
Cra2 ra2 0 {cwr}
Crb2 rb2 0 {cwr}
Cra3 ra3 0 {cwr}
Crb3 rb3 0 {cwr}
Cra4 ra4 0 {cwr}
Crb4 rb4 0 {cwr}
.ic v(a1)={vdd} v(b1)=0 v(ra1)={vdd} v(rb1)=0
.control
tran 2p 60n
let vh = p_vdd/2
meas tran per trig v(a1) val=$&vh rise=2 targ v(a1) val=$&vh rise=4
let f = 2/per
let tstage = per/16
meas tran t1 when v(a1)=$&vh rise=2
meas tran t2 when v(a1)=$&vh rise=4
meas tran iavg avg i(vdd) from=$&t1 to=$&t2
let iring = -iavg - ibias
echo "fring $&f" > out.meas
echo "tstage $&tstage" >> out.meas
echo "iring $&iring" >> out.meas
meas tran perr trig v(ra1) val=$&vh rise=2 targ v(ra1) val=$&vh rise=4
let fref = 2/perr
let frel = f/fref
echo "fring_ref $&fref" >> out.meas
echo "fring_rel $&frel" >> out.meas
.endc
.end
