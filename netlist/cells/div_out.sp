* div_out: output divider chain /1 /2 /4 /8 /16 /32 (the wide-band clock generator paper,
* section 2.4 and figure 13): five tff cells in a ripple chain after an input buffer, and a
* three-level transmission-gate multiplexer with an inverter after each level: a transmission
* gate drives only one small gate, so the edges stay sharp at 1 GHz (three gates in series
* gave slow edges whose crossing time moved with the inverter thresholds over the corners: up
* to 5 % of duty on the /1 path). Even inversion count from clk to out on every path; the /32
* input of the second level is d32b.
* Select code sel2 sel1 sel0: 000 /1, 001 /2, 010 /4, 011 /8, 100 /16, 101 (and 11x) /32.
.subckt div_out clk sel2 sel1 sel0 out vdd vss
* input inverter 2x, as the feedback divider's (equal loads on the duty corrector's clk and
* clkb; issue 35: that divider's unit input inverter could not follow the corrector's clock at
* the top of the range after extraction); the second one 2x as well: it drives the first tff's
* clock and the /1 mux input
Xb1 clk ckb vdd vss lg_inv2
Xb2 ckb ck vdd vss lg_inv2
Xt1 ck d2 d2b vdd vss tff
Xt2 d2 d4 d4b vdd vss tff
Xt3 d4 d8 d8b vdd vss tff
Xt4 d8 d16 d16b vdd vss tff
Xt5 d16 d32 d32b vdd vss tff
Xs0 sel0 s0b vdd vss lg_inv
Xs1 sel1 s1b vdd vss lg_inv
Xs2 sel2 s2b vdd vss lg_inv
Xm01 ck d2 sel0 s0b m01 vdd vss lg_tgmux2
Xm23 d4 d8 sel0 s0b m23 vdd vss lg_tgmux2
Xm45 d16 d32 sel0 s0b m45 vdd vss lg_tgmux2
Xi01 m01 m01b vdd vss lg_inv
Xi23 m23 m23b vdd vss lg_inv
Xi45 m45 m45b vdd vss lg_inv
Xn0 m01b m23b sel1 s1b n0 vdd vss lg_tgmux2
Xn1 m45b d32b sel1 s1b n1 vdd vss lg_tgmux2
Xin0 n0 n0b vdd vss lg_inv
Xin1 n1 n1b vdd vss lg_inv
Xy n0b n1b sel2 s2b y vdd vss lg_tgmux2
Xo1 y yb vdd vss lg_inv
Xo2 yb out vdd vss lg_inv2
.ends div_out
