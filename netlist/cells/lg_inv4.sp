* lg_inv4: static inverter of four times the logic width (two double-width devices in parallel
* per type): the feedback divider's clock buffer, driven by a unit inverter and driving the
* clock of its tff.
.subckt lg_inv4 a y vdd vss
MPA y a vdd vdd pmos w=2*@lg_p_w l=@l
MPB y a vdd vdd pmos w=2*@lg_p_w l=@l
MNA y a vss vss nmos w=2*@lg_n_w l=@l
MNB y a vss vss nmos w=2*@lg_n_w l=@l
.ends lg_inv4
