* lg_nand3: static three-input NAND of the divider logic (a three-high nmos stack at three
* times the unit width).
.subckt lg_nand3 a b c y vdd vss
MPA y a vdd vdd pmos w=@lg_p_w l=@l
MPB y b vdd vdd pmos w=@lg_p_w l=@l
MPC y c vdd vdd pmos w=@lg_p_w l=@l
MNA y a n1 vss nmos w=3*@lg_n_w l=@l
MNB n1 b n2 vss nmos w=3*@lg_n_w l=@l
MNC n2 c vss vss nmos w=3*@lg_n_w l=@l
.ends lg_nand3
