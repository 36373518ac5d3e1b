* cell_delay_stage: the ring-stage cell (vco_delay_stage) in a four-stage ring as in the VCO
* (crossed wires at the end, a cross-coupled NMOS pair on every output pair), the loads biased
* from a diode copy of the stage load at a fixed current. Only vco_delay_stage is taken from the
* cell netlist (by name): everything else is drawn here, so
*   tclsh bench/run.tcl <kit> tt cell_delay_stage -netlist build/<kit>/pex/vco_delay_stage.spice
* runs the same ring on the extracted cell. Writes the ring frequency, the stage delay
* tstage = 1/(8 f) and the ring's supply current (the bias diode's current taken off).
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
.ic v(a1)={vdd} v(b1)=0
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
.endc
.end
