* lg_xnor2: static XNOR from complementary inputs (transmission-gate form), y = a xnor b.
* Needs a, ab (= not a), b, bb.
.subckt lg_xnor2 a ab b bb y vdd vss
* y = b when a = 1, y = bb when a = 0
MN1 y a b vss nmos w=@lg_tgn_w l=@l
MP1 y ab b vdd pmos w=@lg_tgp_w l=@l
MN2 y ab bb vss nmos w=@lg_tgn_w l=@l
MP2 y a bb vdd pmos w=@lg_tgp_w l=@l
.ends lg_xnor2
