* lg_nand2: static two-input NAND of the divider logic.
.subckt lg_nand2 a b y vdd vss
MPA y a vdd vdd pmos w=@lg_p_w l=@l
MPB y b vdd vdd pmos w=@lg_p_w l=@l
MNA y a n vss nmos w=@lg_n2_w l=@l
MNB n b vss vss nmos w=@lg_n2_w l=@l
.ends lg_nand2
