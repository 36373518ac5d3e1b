* lg_xnor3: lg_xnor2 at three times the transmission-gate width: the feedback divider's
* shift-register feedback, on its critical path. y = a xnor b (needs ab = not a, bb = not b).
.subckt lg_xnor3 a ab b bb y vdd vss
MN1 y a b vss nmos w=3*@lg_tgn_w l=@l
MP1 y ab b vdd pmos w=3*@lg_tgp_w l=@l
MN2 y ab bb vss nmos w=3*@lg_tgn_w l=@l
MP2 y a bb vdd pmos w=3*@lg_tgp_w l=@l
.ends lg_xnor3
