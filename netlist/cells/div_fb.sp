* div_fb: feedback divider N = 2*M, M = 1..10 (code m3..m0): a tff (/2), then a synchronous
* 4-bit down-counter on dff_tspc registers clocked at f/2: it counts M, M-1, .. 1 and reloads
* M on the clock after 1 (terminal count tc), so tc comes once every M clocks; a register on
* tc gives the output pulse train at f/(2M). For M = 1 the counter output would stay high:
* a multiplexer then passes the /2 clock itself.
.subckt div_fb clk m3 m2 m1 m0 out vdd vss
Xb1 clk ckb vdd vss lg_inv
Xb2 ckb ck vdd vss lg_inv
Xt ck c2 c2b vdd vss tff
* complements of the code
Xi0 m0 mb0 vdd vss lg_inv
Xi1 m1 mb1 vdd vss lg_inv
Xi2 m2 mb2 vdd vss lg_inv
Xi3 m3 mb3 vdd vss lg_inv
* state registers
Xr0 n0 c2 b0 bb0 vdd vss dff_tspc
Xr1 n1 c2 b1 bb1 vdd vss dff_tspc
Xr2 n2 c2 b2 bb2 vdd vss dff_tspc
Xr3 n3 c2 b3 bb3 vdd vss dff_tspc
* terminal count tc = (state == 1)
Xc1 b3 b2 h32 vdd vss lg_nor2
Xc2 b1 bb0 h10 vdd vss lg_nor2
Xc3 h32 h10 tcb vdd vss lg_nand2
Xc4 tcb tc vdd vss lg_inv
* complement of state - 1: e0 = b0, e1 = b1 xor b0, e2 = b2 xnor z1, e3 = b3 xnor z2,
* with z1 = not(b1 or b0), z2 = z1 and not b2
Xz1 b1 b0 z1 vdd vss lg_nor2
Xz1i z1 z1b vdd vss lg_inv
Xz2 z1b b2 z2 vdd vss lg_nor2
Xz2i z2 z2b vdd vss lg_inv
Xe1 b1 bb1 bb0 b0 e1 vdd vss lg_xnor2
Xe2 b2 bb2 z1 z1b e2 vdd vss lg_xnor2
Xe3 b3 bb3 z2 z2b e3 vdd vss lg_xnor2
* next state = tc ? m : state - 1, formed inverted and restored by an inverter
Xx0 b0 mb0 tc tcb y0 vdd vss lg_tgmux2
Xx1 e1 mb1 tc tcb y1 vdd vss lg_tgmux2
Xx2 e2 mb2 tc tcb y2 vdd vss lg_tgmux2
Xx3 e3 mb3 tc tcb y3 vdd vss lg_tgmux2
Xy0 y0 n0 vdd vss lg_inv
Xy1 y1 n1 vdd vss lg_inv
Xy2 y2 n2 vdd vss lg_inv
Xy3 y3 n3 vdd vss lg_inv
* output register and the M = 1 bypass
Xro tc c2 pl plb vdd vss dff_tspc
Xk1 m3 m2 k32 vdd vss lg_nor2
Xk2 m1 mb0 k10 vdd vss lg_nor2
Xk3 k32 k10 oneb vdd vss lg_nand2
Xk4 oneb one vdd vss lg_inv
Xo pl c2 one oneb o vdd vss lg_tgmux2
Xo1 o ob vdd vss lg_inv
Xo2 ob out vdd vss lg_inv
.ends div_fb
