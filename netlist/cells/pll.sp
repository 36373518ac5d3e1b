* pll: the whole clock multiplier. ref: 50 MHz reference; c3..c0: CP-current code; t2..t0:
* DN-leg trim; m3..m0: feedback /M (VCO = 2*M*fref); s2..s0: output divider select
* (/1../32). clk: corrected VCO clock (RS-FF), clkout: divided output, fb: feedback clock.
.subckt pll ref c0 c1 c2 c3 t0 t1 t2 m0 m1 m2 m3 s0 s1 s2 clkout clk fb vctl vdd vss
XB c0 c1 c2 c3 vbn vbp vbnc vbpc ivco vdd vss bias
XP ref fb up upb dn dnb vdd vss pfd
XC up upb dn dnb t0 t1 t2 vbn vbp vbnc vbpc vcp vdd vss cp
XF vcp vctl vss lf
XV vctl ivco outp outn vdd vss vco
XR outp outn clk clkb vdd vss rsff_duty
* div_fb on clkb, div_out on clk: each RS-FF output carries one divider, as in the duty
* bench, so both outputs see the same load and the corrected duty holds.
XD clkb m3 m2 m1 m0 fb vdd vss div_fb
XO clk s2 s1 s0 clkout vdd vss div_out
.ends pll
