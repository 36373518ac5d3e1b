* lg_nor2: static two-input NOR of the divider logic.
.subckt lg_nor2 a b y vdd vss
MPA n a vdd vdd pmos w=@lg_p2_w l=@l
MPB y b n vdd pmos w=@lg_p2_w l=@l
MNA y a vss vss nmos w=@lg_n_w l=@l
MNB y b vss vss nmos w=@lg_n_w l=@l
.ends lg_nor2
