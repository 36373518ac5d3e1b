* vco: VIC, a ring of four differential current-starved stages closed with crossed wires,
* a cross-coupled amplifier on every stage output pair, and a two-inverter output buffer per
* side (vco_buf). Pins: vctl control voltage, ib 10 uA bias current in (sunk by the VIC's
* diode), outp/outn full-swing outputs 180 degrees apart.
.subckt vco vctl ib outp outn vdd vss
Xvic vctl ib vbp vdd vss vic
Xd1 a1 b1 a2 b2 vbp vdd vss vco_delay_stage
Xd2 a2 b2 a3 b3 vbp vdd vss vco_delay_stage
Xd3 a3 b3 a4 b4 vbp vdd vss vco_delay_stage
Xd4 a4 b4 b1 a1 vbp vdd vss vco_delay_stage
Xx1 a1 b1 vss vco_xamp
Xx2 a2 b2 vss vco_xamp
Xx3 a3 b3 vss vco_xamp
Xx4 a4 b4 vss vco_xamp
* output buffers: outp follows b1, outn follows a1
XBA b1 outp vdd vss vco_buf
XBB a1 outn vdd vss vco_buf
.ends vco
