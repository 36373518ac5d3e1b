* div_out: output divider chain /1 /2 /4 /8 /16 /32 (paper's figure 13): five tff cells in a
* ripple chain after an input buffer, and a three-level transmission-gate multiplexer.
* Select code sel2 sel1 sel0: 000 /1, 001 /2, 010 /4, 011 /8, 100 /16, 101 (and 11x) /32.
.subckt div_out clk sel2 sel1 sel0 out vdd vss
Xb1 clk ckb vdd vss lg_inv
Xb2 ckb ck vdd vss lg_inv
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
Xn0 m01 m23 sel1 s1b n0 vdd vss lg_tgmux2
Xn1 m45 d32 sel1 s1b n1 vdd vss lg_tgmux2
Xy n0 n1 sel2 s2b y vdd vss lg_tgmux2
Xo1 y yb vdd vss lg_inv
MPO out yb vdd vdd pmos w=@do_p_w l=@l nf=@do_p_nf
MNO out yb vss vss nmos w=@do_n_w l=@l nf=@do_n_nf
.ends div_out
