* lg_inv2: static inverter of twice the logic width (output divider input and output).
.subckt lg_inv2 a y vdd vss
MP y a vdd vdd pmos w=@do_p_w l=@l nf=@do_p_nf
MN y a vss vss nmos w=@do_n_w l=@l nf=@do_n_nf
.ends lg_inv2
