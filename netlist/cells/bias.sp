* bias: constant-gm (beta-multiplier) reference with start-up, a 4-bit CP-current DAC
* (Icp = code * Iref/5) and the CP bias voltages: vbn/vbp for the base sources, vbnc/vbpc for
* the low-voltage cascodes (diodes of 1/casc_ratio the cascode W/L carrying the same code current), and a
* fixed reference current sourced into the VCO (ivco).
.subckt bias c0 c1 c2 c3 vbn vbp vbnc vbpc ivco vdd vss
* core: MNA diode, MNB K=4x with source resistor, PMOS mirror MPA/MPB (diode)
MPA n1 pgc vdd vdd pmos w=@bp_w l=@bp_l nf=@bp_nf
MPB pgc pgc vdd vdd pmos w=@bp_w l=@bp_l nf=@bp_nf
MNA n1 n1 vss vss nmos w=@bn_w l=@bn_l nf=@bn_nf
MNB pgc n1 rs vss nmos w=@bn_w*4 l=@bn_l nf=@bn_nf*4
RS rs vss vss res w=@bias_rs_w l=@bias_rs_l
* start-up: st is pulled up weakly while the core is off and injects current pgc -> n1
MST1 st vss vdd vdd pmos w=@st_wp l=@st_lp
MST2 st n1 vss vss nmos w=@st_wn l=@l
MST3 pgc st n1 vss nmos w=@st_w3 l=@l
* code complements for the PMOS DAC switches
XI0 c0 cb0 vdd vss inv
XI1 c1 cb1 vdd vss inv
XI2 c2 cb2 vdd vss inv
XI3 c3 cb3 vdd vss inv
* DAC: binary legs of Iref/5 into the vbn diode (same W/L as the CP base sinks)
MD0 d0 pgc vdd vdd pmos w=@bp_w/5 l=@bp_l m=1
MS0 vbn cb0 d0 vdd pmos w=@dac_sw_w l=@l m=1
MD1 d1 pgc vdd vdd pmos w=@bp_w/5 l=@bp_l m=2
MS1 vbn cb1 d1 vdd pmos w=@dac_sw_w l=@l m=2
MD2 d2 pgc vdd vdd pmos w=@bp_w/5 l=@bp_l m=4
MS2 vbn cb2 d2 vdd pmos w=@dac_sw_w l=@l m=4
MD3 d3 pgc vdd vdd pmos w=@bp_w/5 l=@bp_l m=8
MS3 vbn cb3 d3 vdd pmos w=@dac_sw_w l=@l m=8
MBN vbn vbn vss vss nmos w=@cp_sn_w l=@cp_sn_l nf=@cp_sn_nf*4
* vbp: the code current pulled through a PMOS diode matched to the CP base sources
MBN2 vbp vbn vss vss nmos w=@cp_sn_w l=@cp_sn_l nf=@cp_sn_nf*4
MBP vbp vbp vdd vdd pmos w=@cp_sp_w l=@cp_sp_l nf=@cp_sp_nf*4
* cascode biases
MBN3 vbpc vbn vss vss nmos w=@cp_sn_w l=@cp_sn_l nf=@cp_sn_nf*4
MBPC vbpc vbpc vdd vdd pmos w=@cp_pc_w/@casc_ratio l=@cp_c_l
MBP2 vbnc vbp vdd vdd pmos w=@cp_sp_w l=@cp_sp_l nf=@cp_sp_nf*4
MBNC vbnc vbnc vss vss nmos w=@cp_nc_w/@casc_ratio l=@cp_c_l
* VCO reference current
MVC ivco pgc vdd vdd pmos w=@bp_w l=@bp_l nf=@bp_nf
.ends bias
