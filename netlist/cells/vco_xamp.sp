* vco_xamp: cross-coupled amplifier on one differential ring node pair (a, b): an NMOS pair,
* each gate on the other side's drain, a = not b. It holds a and b at 180 degrees and removes
* the common-mode latch of the ring: four pseudo-inverter pairs make an even single-ended loop
* that could otherwise rest with the pairs alternately both high and both low.
*   both high: each amplifier device, wider than a stage switch, sinks the load current at a
*   gate voltage where the next stage's switches cannot, so the next pair cannot stay low and
*   that pattern has no rest point;
*   normal edge: the falling side is pulled down by its stage switch while its own amplifier
*   device is off (gate on the low side); its fall turns off the device holding the other side,
*   which then rises on its load current, so the rising edge stays current-controlled.
.subckt vco_xamp a b vss
MNA  a b vss vss nmos w=@xa_n_w l=@l nf=@xa_n_nf
MNB  b a vss vss nmos w=@xa_n_w l=@l nf=@xa_n_nf
.ends vco_xamp
