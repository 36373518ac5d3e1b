* cell_cp_unit: one charge-pump slice (cp_unit) with its output held at vc_lo, vc_mid, vc_hi:
* DC UP current (UP on, DN off) and DN current (DN on, UP off), and the charge delivered by a
* 2 ns UP pulse and a 2 ns DN pulse at vc_mid. Only cp_unit is taken from the cell netlist
* (by name): everything else is drawn here, so
*   tclsh bench/run.tcl <kit> tt cell_cp_unit -netlist build/<kit>/pex/cp_unit.spice
* runs the same bench on the extracted slice (signoff/pex.tcl).
* Bias: the CP-bias legs of netlist/cells/bias.sp (vbn diode, vbp, vbpc and vbnc diodes, same
* generic sizes) fed by an ideal code current: 16 uA = DAC code 8 of the 2 uA step, i.e. one
* slice carries 4 uA. The DN trim legs (cp_trim) are not attached: the slice's DN path is the
* (1 - trim_nom*step) main leg alone, so DN is below UP by that fraction by design.
*@ repeatability 1e-3
.include corner.inc
Vdd vdd 0 {vdd}
Vout out 0 {vc_mid}
Iref vdd vbn 16u
MBN vbn vbn 0 0 nmos w=@cp_sn_w l=@cp_sn_l nf=@cp_sn_nf*4
MBN2 vbp vbn 0 0 nmos w=@cp_sn_w l=@cp_sn_l nf=@cp_sn_nf*4
MBP vbp vbp vdd vdd pmos w=@cp_sp_w l=@cp_sp_l nf=@cp_sp_nf*4
MBN3 vbpc vbn 0 0 nmos w=@cp_sn_w l=@cp_sn_l nf=@cp_sn_nf*4
MBPC vbpc vbpc vdd vdd pmos w=@cp_pc_w/@casc_ratio l=@cp_c_l
MBP2 vbnc vbp vdd vdd pmos w=@cp_sp_w l=@cp_sp_l nf=@cp_sp_nf*4
MBNC vbnc vbnc 0 0 nmos w=@cp_nc_w/@casc_ratio l=@cp_c_l
* the MOS decoupling of the cascode biases as in netlist/cells/cp.sp
MDP vdd vbpc vdd vdd pmos w=@cp_dec_w l=@cp_dec_l nf=@cp_dec_nf
MDN 0 vbnc 0 0 nmos w=@cp_dec_w l=@cp_dec_l nf=@cp_dec_nf
* the switch drives: DC levels for the operating points, pulses for the transient
Vup up 0 dc 0 pulse(0 {vdd} 5n 50p 50p 2n 1)
Vupb upb 0 dc {vdd} pulse({vdd} 0 5n 50p 50p 2n 1)
Vdn dn 0 dc 0 pulse(0 {vdd} 25n 50p 50p 2n 1)
Vdnb dnb 0 dc {vdd} pulse({vdd} 0 25n 50p 50p 2n 1)
Xdut up upb dn dnb vbn vbp vbnc vbpc pg ng nd out vdd 0 cp_unit
.control
echo "vc_mid $&p_vc_mid" > out.meas
* ---- DC: UP on, then DN on, at three output voltages
alter vout dc = p_vc_lo
alter vup dc = p_vdd
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = p_vdd
op
let iup = i(vout)
echo "i_up_lo $&iup" >> out.meas
alter vup dc = 0
alter vupb dc = p_vdd
alter vdn dc = p_vdd
alter vdnb dc = 0
op
let idn = -i(vout)
echo "i_dn_lo $&idn" >> out.meas
alter vout dc = p_vc_mid
alter vup dc = p_vdd
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = p_vdd
op
let iup = i(vout)
echo "i_up_mid $&iup" >> out.meas
alter vup dc = 0
alter vupb dc = p_vdd
alter vdn dc = p_vdd
alter vdnb dc = 0
op
let idn = -i(vout)
echo "i_dn_mid $&idn" >> out.meas
alter vout dc = p_vc_hi
alter vup dc = p_vdd
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = p_vdd
op
let iup = i(vout)
echo "i_up_hi $&iup" >> out.meas
alter vup dc = 0
alter vupb dc = p_vdd
alter vdn dc = p_vdd
alter vdnb dc = 0
op
let idn = -i(vout)
echo "i_dn_hi $&idn" >> out.meas
* ---- transient: a 2 ns UP pulse at 5 ns, a 2 ns DN pulse at 25 ns, output at vc_mid
alter vout dc = p_vc_mid
alter vup dc = 0
alter vupb dc = p_vdd
alter vdn dc = 0
alter vdnb dc = p_vdd
tran 5p 45n
* charge into out beyond the standby level: integrate i(vout) minus its value before the pulse
meas tran i0 avg i(vout) from=3n to=4.9n
let iq = i(vout) - i0
meas tran q_up integ iq from=4.9n to=20n
meas tran q_dn integ iq from=24.9n to=40n
let qdn = -q_dn
echo "q_up $&q_up" >> out.meas
echo "q_dn $&qdn" >> out.meas
.endc
.end
