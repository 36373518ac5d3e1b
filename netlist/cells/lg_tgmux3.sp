* lg_tgmux3: lg_tgmux2 at three times the transmission-gate width: the next-state multiplexers
* of the feedback divider, on its critical path (register, xnor, multiplexer, inverter).
* y = s ? b : a (sb = not s).
.subckt lg_tgmux3 a b s sb y vdd vss
MNA y sb a vss nmos w=3*@lg_tgn_w l=@l
MPA y s a vdd pmos w=3*@lg_tgp_w l=@l
MNB y s b vss nmos w=3*@lg_tgn_w l=@l
MPB y sb b vdd pmos w=3*@lg_tgp_w l=@l
.ends lg_tgmux3
