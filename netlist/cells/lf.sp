* lf: 2-pole 1-zero loop filter (paper's figure 7, redrawn for a current-output CP): R2 + C1
* from the CP output vcp to ground (the zero), R1 from vcp to vctl and C2 at vctl (the pole).
* Values from analysis/pll.tcl; C1 and C2 are parallel MIM units of side mim_side.
.subckt lf vcp vctl vss
R2 vcp n1 vss res w=@lf_res_w l=@lf_r2_l
C1 n1 vss cap w=@mim_side l=@mim_side m=@lf_c1_n
R1 vcp vctl vss res w=@lf_res_w l=@lf_r1_l
C2 vctl vss cap w=@mim_side l=@mim_side m=@lf_c2_n
.ends lf
