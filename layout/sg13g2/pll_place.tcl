# Placement table of the tiler (layout/tiler.tcl) for sg13g2: per composite cell, its rows of items
# (row 0 under the routing channel, row 1 over it), left to right. An item is an instance of
# the cell's subcircuit, or {abut <name> {<slices>}} (analog slices side by side at their
# abutment pitch, every other one mirrored), or {mim <instance> <columns>} (an m=N mim_unit
# instance as an array of units); boundary 1: the cell is the finished tile (its bounding box
# is written as the kit's boundary layer).
set tile(pfd) {rows {
    {XFU XNR XRD1 XRD2 XRD3 XRD4 XRD5 XRD6}
    {XFD XRB XBU1 XBU2 XBU3 XBD1 XBD2 XBD3}}}
# div_out: its clock input on the right (the chain drawn right to left), where the duty
# corrector stands in the PLL (issue 14)
set tile(div_out) {right {clk} rows {
    {Xs2 Xs1 Xs0 Xt5 Xt4 Xt3 Xt2 Xt1 Xb2 Xb1}
    {Xo2 Xo1 Xy Xin1 Xin0 Xn1 Xn0 Xi45 Xi23 Xi01 Xm45 Xm23 Xm01}}}
# div_fb: the five registers side by side under the channel, clocked by the tff beside them; over
# them the multiplexers and inverters that form the next states (the feedback xnor and the escape
# NAND beside the multiplexers they feed, the terminal-count decode over its register), so that
# every net of the counting loop spans neighbours only; the output stage over the clock input,
# beside the output port; the static decode of the code (its ports on the right edge) at the
# right end, so that its nets stay out of the channel over the counting loop (issue 35: there
# the extracted wiring, about 0.8 fF per um of channel track, made the loop too slow at SG13G2
# ss); its clock and terminal-count nets on spaced tracks (their coupling to the neighbouring
# tracks was most of it).
set tile(div_fb) {right {m3 m2 m1 m0} spaced {c2 tc tcb} rows {
    {Xb1 Xb2 Xt Xr3 Xr2 Xr1 Xr0 Xrt Xk4 Xk3 Xk1 Xk2 Xi0 Xi1 Xi2 Xi3 Xs20 Xs21 Xs22 Xs23 Xs2}
    {Xo Xo1 Xo2 Xx3 Xy3 Xx2 Xy2 Xw1 Xx1 Xy1 Xe0 Xx0 Xy0 Xh1 Xh2 Xd Xs31 Xs30 Xs32 Xs3 Xs10 Xs11 Xs1 Xs00 Xs01 Xs0}}}
# vco: the VIC, then the ring group (layout/tiler.tcl tile_ring, issue 14): stages, amplifiers
# and output buffers abutted, folded in two rows so that every ring net joins neighbours (the
# second row upside down over the first: d3 over d2, d4 over d1; each amplifier beside the
# stage driving its pair, the buffers beside the amplifier of the pair they load), the nets on
# short lanes over the cells; its outputs leave on the right, where the duty corrector stands
# in the PLL.
set tile(vco) {right {outp outn} rows {
    {Xvic {ring ring {Xd2 Xx2 Xd1 Xx1 XBA XBB} {outp outn} {Xx3 Xd3 Xx4 Xd4} {Xd3 Xd2}}}}}
set tile(cp) {rows {
    {{abut core {XU0 XU1 XU2 XU3}}}
    {XT XD}}}
set tile(lf) {rows {
    {{mim XC1 12} XR2 XR1 {mim XC2 2}}}}
# pll: the duty corrector between the two dividers it drives (the output divider with its
# clock input on the right), each clock a direct join in the gap (equal loads for the duty;
# the corrected clock's port clk a pin on its join, beside its driver: local); the VCO under
# it across the channel, its two outputs in equal runs; all of them over the channel next to
# the bias, CP and loop filter; the PFD beside the VCO (issue 14: the VCO-rate nets had
# crossed the whole PLL, 57..171 fF).
# (SG13G2: the bias first over the channel, so that the corrector stands over the VCO's right
# end, as the PFD before the VCO does for SKY130)
set tile(pll) {boundary 1 local {clk} rows {
    {XP XV}
    {XB XO XR XD XC XF}}}
