* lg_inv: static inverter of the divider logic.
.subckt lg_inv a y vdd vss
MP y a vdd vdd pmos w=@lg_p_w l=@l
MN y a vss vss nmos w=@lg_n_w l=@l
.ends lg_inv
