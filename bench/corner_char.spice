* corner_char: what a corner's model sections load, with temperature and supply taken out:
* MOS drive (W/L = 2/0.5 um, |Vgs| = |Vds| = the kit's nominal supply), the resistance of a
* 10 um long resistor and the capacitance of a 10 x 10 um MIM capacitor, all at 27 C and the
* nominal supply whatever the corner's own. tests/corner_cases.tcl holds each corner's figures
* against tt's in the directions the spec's corner table names (spec(corner,*) in spec/spec.tcl).
*@ repeatability 1e-3
.include corner.inc
* after corner.inc, so the corner's own temperature is taken out (the last .temp holds)
.temp 27
Vdn dn 0 {vdd_nom}
Mn1 dn dn 0 0 nmos w=2 l=0.5
Vsp sp 0 {vdd_nom}
Mp1 0 0 sp sp pmos w=2 l=0.5
Vr r 0 0.1
R1 r 0 0 res w=1 l=10
Vc c 0 dc 0 ac 1
C1 c 0 cap w=10 l=10
.control
op
let idn = -i(vdn)
let idp = -i(vsp)
let r = -0.1/i(vr)
echo "idn $&idn" > out.meas
echo "idp $&idp" >> out.meas
echo "r $&r" >> out.meas
ac lin 1 1e6 1e6
let c = abs(imag(i(vc)))/(2*pi*1e6)
echo "c $&c" >> out.meas
.endc
.end
