* lf: 2-pole 1-zero loop filter (the wide-band clock generator paper, section 2.2 and figure 7,
* redrawn for a current-output CP): R2 + C1
* from the CP output vcp to ground (the zero), R1 from vcp to vctl and C2 at vctl (the pole).
* Built from the layout's unit cells: C1 and C2 are parallel mim_unit cells, R1/R2 one cell each.
.subckt lf vcp vctl vss
XR2 vcp n1 vss res_r2
XC1 n1 vss mim_unit m=@lf_c1_n
XR1 vcp vctl vss res_r1
XC2 vctl vss mim_unit m=@lf_c2_n
.ends lf
