* div_fb: feedback divider N = 2*M, M = 1..10 (code m3..m0): a tff (/2) whose buffered output c2
* clocks a 4-bit shift register with xnor feedback (b3 b2 b1 b0 -> b2 b1 b0 (b3 xnor b2)) and a
* register of its terminal count. The counter it replaces (a synchronous down-counter, whose
* borrow chain ran through five gates) did not count at 1.2 GHz once laid out (docs/porting.md,
* issue 35): here every next state is one transmission gate of feedback, one of the multiplexer
* and one inverter away from the registers.
* Counting: the register sequence ends in T = 0001. Its predecessor 0000 is decoded and
* registered, so tc is high while the state is T; on that clock the multiplexers load the seed
* (the state M-1 steps before T, from a static decode of the code) instead of the shifted state,
* so tc comes once every M clocks. The seeds, b3 b2 b1 b0 for M = 2..10: 0000 1000 0100 1010
* 0101 0010 1001 1100 0110 (M = 1 loads T itself: tc never comes, and a multiplexer passes the
* /2 clock instead).
* Start-up (the dynamic registers power up in any state): the shift register's lock-up state 1111
* is left because b1's next state is b0 and not b1 (equal to b0 in every state the count uses,
* which never holds b1 = b0 = 1); the decode is gated by not tc, so a start with tc high over
* the state 0000 (at M = 2 it would reload 0000 with tc held) ends after one clock. From any of
* the 32 register states the count reaches its cycle of M clocks.
.subckt div_fb clk m3 m2 m1 m0 out vdd vss
* clock input: a 2x inverter (the output divider's clock input is the same, so the duty
* corrector's clk and clkb carry equal loads), a 4x inverter for the tff's clock; the tff's 6x
* output is c2. With a unit inverter first (issue 35), the extracted SG13G2 divider fed the
* corrector's clock at the top of the range (1.78 GHz, 0..1.095 V, 210 ps edges) left ckb
* between 0.40 and 1.20 V and a 161 ps high pulse at the tff, which stopped; with the 2x one
* ckb swings 0.03..1.22 V, the pulse is 257 ps and every ratio counts (scratch runs of
* bench/divider.spice on the extracted div_fb).
Xb1 clk ckb vdd vss lg_inv2
Xb2 ckb ck vdd vss lg_inv4
Xt ck c2 c2b vdd vss tff_fb
* state registers and the terminal-count register (q = not tc)
Xr3 n3 c2 b3 bb3 vdd vss dff_fb
Xr2 n2 c2 b2 bb2 vdd vss dff_fb
Xr1 n1 c2 b1 bb1 vdd vss dff_fb
Xr0 n0 c2 b0 bb0 vdd vss dff_fb
Xrt db c2 tcb tc vdd vss dff_fb
* terminal count: db = not (state = 0000 and not tc)
Xh1 b3 b2 h1 vdd vss lg_nor2
Xh2 b1 b0 h2 vdd vss lg_nor2
Xd h1 h2 tcb db vdd vss lg_nand3
* complements of the shifted state: v0 = b3 xor b2, v1 = not (b0 and not b1), bb1, bb2
Xe0 b3 bb3 bb2 b2 v0 vdd vss lg_xnor3
Xw1 b0 bb1 v1 vdd vss lg_nand2
* next state = tc ? seed : shifted, formed inverted and restored by an inverter
Xx3 bb2 sb3 tc tcb y3 vdd vss lg_tgmux3
Xx2 bb1 sb2 tc tcb y2 vdd vss lg_tgmux3
Xx1 v1 sb1 tc tcb y1 vdd vss lg_tgmux3
Xx0 v0 sb0 tc tcb y0 vdd vss lg_tgmux3
Xy3 y3 n3 vdd vss lg_inv3
Xy2 y2 n2 vdd vss lg_inv3
Xy1 y1 n1 vdd vss lg_inv3
Xy0 y0 n0 vdd vss lg_inv3
* output: tc, or the /2 clock itself when M = 1; a 3x inverter drives the feedback wire to the PFD
Xo tc c2 one oneb o vdd vss lg_tgmux2
Xo1 o ob vdd vss lg_inv
Xo2 ob out vdd vss lg_inv3
* static decode of the code: complements, M = 1, and the seed complements sb3..sb0
Xi0 m0 mb0 vdd vss lg_inv
Xi1 m1 mb1 vdd vss lg_inv
Xi2 m2 mb2 vdd vss lg_inv
Xi3 m3 mb3 vdd vss lg_inv
Xk1 m3 m2 k32 vdd vss lg_nor2
Xk2 m1 mb0 k10 vdd vss lg_nor2
Xk3 k32 k10 oneb vdd vss lg_nand2
Xk4 oneb one vdd vss lg_inv
* sb3 = mb3 mb0 + m3 m1 + m2 m1
Xs31 m3 m1 r31 vdd vss lg_nand2
Xs30 mb3 mb0 r30 vdd vss lg_nand2
Xs32 m2 m1 r21 vdd vss lg_nand2
Xs3 r30 r31 r21 sb3 vdd vss lg_nand3
* sb2 = not (m3 (m1 + m0) + m2 mb0)
Xs20 mb1 mb0 x10 vdd vss lg_nand2
Xs21 m3 x10 p2 vdd vss lg_nand2
Xs22 m2 mb0 q2 vdd vss lg_nand2
Xs23 p2 q2 s2 vdd vss lg_nand2
Xs2 s2 sb2 vdd vss lg_inv
* sb1 = not (m3 m1 + m2 m0)
Xs10 m2 m0 r20 vdd vss lg_nand2
Xs11 r31 r20 s1 vdd vss lg_nand2
Xs1 s1 sb1 vdd vss lg_inv
* sb0 = mb3 mb1 + mb2 m1 + m0
Xs00 mb3 mb1 t31 vdd vss lg_nand2
Xs01 mb2 m1 t21 vdd vss lg_nand2
Xs0 t31 t21 mb0 sb0 vdd vss lg_nand3
.ends div_fb
