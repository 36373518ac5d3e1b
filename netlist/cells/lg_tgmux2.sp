* lg_tgmux2: two-input transmission-gate multiplexer, y = s ? b : a (sb = not s). Both clock
* edges pass through the same pair of complementary devices, which keeps the duty cycle.
.subckt lg_tgmux2 a b s sb y vdd vss
MNA y sb a vss nmos w=@lg_tgn_w l=@l
MPA y s a vdd pmos w=@lg_tgp_w l=@l
MNB y s b vss nmos w=@lg_tgn_w l=@l
MPB y sb b vdd pmos w=@lg_tgp_w l=@l
.ends lg_tgmux2
