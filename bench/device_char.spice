* device_char: threshold (constant-current, 100 nA*W/L) and overdrive figures of the kit's
* core devices, W/L = 2/0.5 um, |Vds| = vdd/2. Inputs to the hand analysis (analysis/pll.tcl).
*@ repeatability 1e-3
.include corner.inc
.param wd=2 ld=0.5
Vdd vdd 0 {vdd}
Vgn gn 0 0
Vdn dn 0 {vdd/2}
Mn1 dn gn 0 0 nmos w=2 l=0.5
Vgp gp 0 {vdd}
Vdp dp 0 {vdd/2}
Mp1 dp gp vdd vdd pmos w=2 l=0.5
.control
* Results of one analysis are written before the next: meas vectors live in their own plot.
dc vgn 0 $&p_vdd 2m
let idn = -i(vdn)
meas dc vtn find v(gn) when idn=4e-7
meas dc vgs10 find v(gn) when idn=1e-5
echo "vtn $&vtn" > out.meas
echo "vgs_n_10u $&vgs10" >> out.meas
dc vgp $&p_vdd 0 -2m
let idp = i(vdp)
meas dc vtp find v(gp) when idp=4e-7
meas dc vsg10 find v(gp) when idp=1e-5
let vtp_abs = p_vdd - vtp
let vsg10_abs = p_vdd - vsg10
echo "vtp $&vtp_abs" >> out.meas
echo "vsg_p_10u $&vsg10_abs" >> out.meas
.endc
.end
